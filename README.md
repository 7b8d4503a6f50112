# Leycal capacitive accelerometer readout channel

Leycal is hard IP for a sensor-hub MCU on IHP SG13G2. It reads a capacitive
MEMS accelerometer bonded beside the MCU: a fully differential charge amplifier
(CSA) with correlated double sampling, a DECC that cancels sensor and bond-pad
mismatch in 0.25 fF steps (a 1024-unit rppd string, a binary tree decoder and
a 2 x 128 fF MIM storage pair), a switched-capacitor PGA of 1 to 8 V/V in 32
steps, a StrongARM comparator, a constant-gm bias cell, and SystemVerilog logic
that makes the CDS phases and runs the power-up trim search. Every analog
device is an sg13_hv transistor or a kit passive at AVDD = 3.0 to 3.6 V over
-40 to 85 C.

Every block exists as a hand-written schematic with its bench, and the DECC
benches (decc, settle, linearity) carry the transistor-level string and tree.
At tt the decc, settle and linearity benches meet their rows. Nothing is drawn yet. The
whole channel with its logic costs hours of CPU at tt, which CI cannot give
it, and it stops in the supply ramp at ss_cold, so its rows stand in
`signoff/pending` with the other rows not yet met or not yet built, each with
its reason.

## 1. Block diagram

The channel and the bench around it are shown below.

```
   VEXC 2.5 V (bench)                         4 MHz clock, rst_n, gain pin (bench)
       |                                                   |
  exc_drv x2 (PM, PMB)    decc_dac: 1024 rppd + tree  leycal_ctrl (SystemVerilog)
       |        |               | TAP VREF VREF1     phases, search, gain
  MEMS |   Ccc 1 pF x2     decc_sw 2 x 128 fF        ls_up x22 | ls_dn ^
  E1, E2 --> csa: csa_ota + csa_fb (Cf 125 fF) --> pga: pga_ota + pga_sw --> comparator
             bias: constant-gm cell with start-up, VOCM divider
```

The transfer is Vod = G(kg) * VEXC * (dC + Ceq(k)) / Cf with
Ceq(k) = 0.25 fF * (512 - k) and G(kg) = 1 + 7 kg / 31, about 20 mV/fF at the
CSA. The leaves and their ports are listed in the table below.

| leaf | file | ports |
|---|---|---|
| bias | `netlist/bias.sp` | AVDD VSS IBN_CSA IBN_PGA VOCM |
| csa_ota | `netlist/csa_ota.sp` | AVDD VSS INP INN OUTP OUTN VOCM IBN PH1 PH1B PH2 PH2B |
| csa_fb | `netlist/csa_fb.sp` | INP INN OUTP OUTN PMB PH1A PH1AB AVDD VSS |
| decc_sw | `netlist/decc_sw.sp` | INP INN TAP VREF VREF1 SRCH SRCHB PH1D PH1DB PH2 PH2B AVDD VSS |
| decc_dac | `netlist/decc_dac.sp` (from `scripts/gen_decc_dac.py`) | VEXC VSS TAP VREF VREF1 D9..D0 DB9..DB0 AVDD |
| pga_ota | `netlist/pga_ota.sp` | AVDD VSS INP INN OUTP OUTN VOCM IBN PH1 PH1B PH2 PH2B |
| pga_sw | `netlist/pga_sw.sp` | VIP VIN SUMP SUMN OUTP OUTN VOCM PH1 PH1B PH2 PH2B G4..G0 GB4..GB0 AVDD VSS |
| comparator | `netlist/comparator.sp` | AVDD VSS INP INN STB Q QB |
| exc_drv | `netlist/exc_drv.sp` | VEXC VSS AVDD IN OUT |
| ls_up | `netlist/ls_up.sp` | DVDD AVDD VSS A Y YB |
| ls_dn | `netlist/ls_dn.sp` | AVDD DVDD VSS A Y |

The parents `netlist/csa.sp`, `netlist/pga.sp` and `netlist/leycal_afe.sp`
only instantiate leaves. The logic is `rtl/leycal_ctrl.sv`; in ngspice it runs
in Icarus through d_cosim (`tb/leycal_ctrl_cosim.sv`).

## 2. Results

Every figure below comes from the schematic (no layout exists yet). The table
is taken from a whole sign-off run of this design (`.ci/run` on a clone of
main at commit 8359ac6, `signoff run signoff/leycal.toml`, the logs of its
runs), at the corners tt, ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and
ff_hot (3.6 V, 85 C). The run ended SIGNOFF OPEN with 21 of 23 rows met.
The logic and flow rows have no corner.

| row | figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| function_tt, function | chain.residual_ff | <= 0.5 fF | 0.0038 | 0.044 | 0.036 | 0.016 |
| current | chain.i_analog_ua | <= 360 uA (tt only) | 164.3 | 126.1 | 160.0 | 216.0 |
| bias_startup | bias.start_us | <= 20 us | 0 | 0 | 0 | 0 |
| csa_phase_margin | csa_loop.pm_deg | >= 60 deg | 86.8 | 86.9 | 85.8 | 86.8 |
| csa_cm_phase_margin | csa_loop.cm_pm_deg | >= 45 deg | 79.5 | 80.0 | 80.1 | 78.9 |
| pga_phase_margin | pga_loop.pm_deg | >= 60 deg | 77.2 | 78.6 | 77.0 | 75.6 |
| pga_cm_phase_margin | pga_loop.cm_pm_deg | >= 45 deg | 74.1 | 73.4 | 73.7 | 74.9 |
| noise (estimate) | noise.in_af_rthz | <= 0.5 aF/rtHz | 0.287 | 0.257 | 0.319 | 0.311 |
| decc_step | decc.step_ff | 0.2 to 0.5 fF | 0.250 | 0.270 | 0.270 | 0.230 |
| decc_range | decc.range_ff | >= 100 fF | 127.8 | 137.9 | 137.9 | 117.4 |
| decc_dnl | decc.dnl_lsb | <= 0.5 LSB | 0.0003 | 0.0003 | 0.0003 | 0.0002 |
| decc_dnl_mismatch | decc.dnl_lsb, worst of six samples at tt | <= 0.5 LSB | 0.034 | | | |
| csa_settling | settle.t_us | <= 4 us | 0.93 | 1.17 | 1.22 | 0.70 |
| nonlinearity | linearity.nl_pct_fs | <= 0.2 % FS | 0.043 | 0.031 | 0.065 | 0.054 |
| logic_bench | logic.failures | 0 | 0 | | | |
| logic_reset | logic.unknown_outputs | 0 | 0 | | | |
| flow_setup | flow.setup_slack_ns, worst of slow and fast | >= 0 ns | 229.36 | | | |
| flow_hold | flow.hold_slack_ns, worst of slow and fast | >= 0 ns | 0.192 | | | |
| flow_route | flow.route_violations | 0 | 0 | | | |
| flow_drc | flow.drc_errors | 0 | 0 | | | |

The residual is the PGA output after the power-up trim of a 20 fF mismatch,
referred to the input through a 1 fF step at gain code 31. The decc figures
are read from every string node mapped to its code through the tree as the
channel wires it, scaled by the charge measured at codes 0, 511, 512, 513 and
1023. Their fit residual is 0.095 step at tt, and no code is misrouted. The
DECC step follows the MIM corner (the storage pair is 10 % larger at ss_cold
and ss_hot and 10 % smaller at ff_hot). The settling time is the later of two
cases, gain 8 with 10 fF and gain 1 with 60 fF, at code 1023 with both far
plates swinging, taken over the whole 8 us hold. At the read instant the
error is 0.009 % at tt. The noise figure is an estimate from .noise folded
with CDS plus every kT/C term and the reset leak, because ngspice has no
periodic noise analysis and its devices are silent in transient.

The chain's search ends at code 592 at tt (586, 586 and 599 at ss_cold,
ss_hot and ff_hot). The decc and linearity benches run at reltol = 1e-3 with
their code edges marked, and reproduce their figures at 1e-4 (design notes,
section 7); all six decc mismatch samples run to the end. The trim bench's
six searches are cut in CI. That row, the model and the drawn core stand in
`signoff/pending`.

The output noise density behind the noise figure is plotted below, before
and after the CDS weight 4 sin^2(pi f T) with T = 3.75 us, from the noise bench
of the first cut's CI run at tt. The plot is written by `scripts/plot_noise.py`,
which needs matplotlib (not installed by `make setup`).

![Output noise density at gain code 31, tt, schematic](doc/noise_psd.png)

The project's own benches gave the figures below at tt (schematic), each from
`signoff sim signoff/leycal.toml BENCH --corner tt` except where named.

| bench | figure | value |
|---|---|---|
| comparator | cmp_delay_ns, cmp_errors at +-1 and +-20 mV (first cut) | 1.36 ns, 0 |
| comparator | offset sigma from six mismatch seeds, staircase sweep (first cut) | about 3.9 mV |
| ls_up | ls_up_delay_ns with the real D0 bank and 400 fF of wire, ss_cold, latch with its power-up state | 6.15 ns (5.31 ns before) |
| ls_up | 10-90 % edge of D0, ss_cold, latch with its power-up state | 7.8 ns |
| logic | noisy_over_one_step_pct (2,000 seeded searches, 0.3 step rms noise, 0.125 step offset) | 0.30 % |
| noise | gain_mv_per_ff at gain code 31 (known dC) | 159.0 mV/fF |

The shortest bench of each block was also run once, outside CI, at four
crossings of the specification's ranges that the sign-off corners leave out.
`make crossings` adds these corners (`tb/crossings.toml`) to the sign-off
configuration and runs every short bench at each of them. The crossings are
listed below.

| crossing | MOS | AVDD | temperature | rppd, MIM | DVDD |
|---|---|---|---|---|---|
| ff_hot_lowv | ff | 3.0 V | 85 C | bcs | 1.08 V |
| ff_cold_lowv | ff | 3.0 V | -40 C | bcs | 1.08 V |
| ss_cold_bcs | ss | 3.0 V | -40 C | bcs | 1.08 V |
| ff_hot_wcs | ff | 3.6 V | 85 C | wcs | 1.32 V |

Slow transistors are paired with low resistors at -40 C and the low supplies,
because the constant-gm cell then gives its largest currents where the
thresholds leave the least headroom, and the smaller MIM loads raise the
loops' unity-gain frequencies. The figures are given in the table below. Every
row is met at every crossing, the comparator decides every case (1, 5, 10 and
20 mV) correctly, and every shifter and driver delay stays far below one
250 ns tick and the 50 ns budget of the level shifters.

| row | figure | limit | ff_hot_lowv | ff_cold_lowv | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| bias_startup | bias.start_us | <= 20 us | 0 | 0 | 0 | 0 |
| csa_phase_margin | csa_loop.pm_deg | >= 60 deg | 86.2 | 87.2 | 86.7 | 87.0 |
| csa_cm_phase_margin | csa_loop.cm_pm_deg | >= 45 deg | 78.7 | 78.5 | 78.5 | 80.3 |
| pga_phase_margin | pga_loop.pm_deg | >= 60 deg | 75.0 | 76.7 | 76.3 | 78.1 |
| pga_cm_phase_margin | pga_loop.cm_pm_deg | >= 45 deg | 75.0 | 74.8 | 74.7 | 73.5 |
| noise (estimate) | noise.in_af_rthz | <= 0.5 aF/rtHz | 0.311 | 0.251 | 0.259 | 0.308 |
| | comparator.cmp_errors, all cases | | 0 | 0 | 0 | 0 |
| | comparator.cmp_delay_ns | | 1.54 | 1.15 | 1.49 | 1.31 |
| | comparator.cmp_i_ua | | 0.067 | 0.067 | 0.055 | 0.095 |
| | ls_up.ls_up_delay_ns, real D0 bank | < 250 ns | 6.33 | 4.82 | 5.95 | 5.52 |
| | ls_up.ls_up_edge_ns | | 7.10 | 5.45 | 7.37 | 6.36 |
| | ls_up.ls_dn_delay_ns | < 250 ns | 1.09 | 1.14 | 1.41 | 0.98 |
| | ls_up.exc_delay_ns | < 250 ns | 6.89 | 5.37 | 7.13 | 7.89 |

The DECC's crossing reads its DC bench (dnl) and stands in `signoff/pending`.

## 3. Set-up and use

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`.
The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

Two commands do all the set-up on a fresh machine:

    make sim      # the whole channel at tt, printing its figures
    make check    # the tests and the whole sign-off, as CI runs them

CI runs the whole channel (chain bench) at every corner, 50 to 53 min each
in the last run, and gives the trim bench 1 min, which its six whole-channel
searches never meet. `make sim`, `make bench` and `make trim-negative` run through
`build/sim.toml`, a configuration written by the Makefile that includes
`signoff/leycal.toml` and multiplies every time-out by `PATIENCE` (80 by
default), so they run the trim search to the end.
`make bench BENCH=settle CORNER=ss_hot` runs one bench at one corner,
`make trim-negative` runs the trim search at -20 fF, and `make logic-bench`
runs the trim logic's self-checking bench. `make crossings` writes
`build/crossings.toml`, which includes `signoff/leycal.toml` and the crossing
corners, runs the short benches there with `CROSSINGS_JOBS` ngspice runs at
once (2 by default), and writes their figures to `build/crossings/table.md`.
It fails on a missing or unreadable figure and on a missed row. The Python
packages come from `requirements.txt` (numpy, scipy, pytest).

## 4. Logic

The phases are registers decoded from a 5-bit tick counter on the 4 MHz clock,
so one CDS period is 32 ticks (8 us). The edges are listed below.

| tick | edge |
|---|---|
| 0 | PH2 falls |
| 1 | PH1A, PH1 and PH1D rise, EXC falls |
| 2 | the compare strobed in the previous period is taken and the next code set |
| 9 | PH1A falls |
| 15 | PH1 falls (PGA reference sample) |
| 16 | PH1D falls |
| 17 | PH2 and EXC rise |
| 30 | STB rises; it falls at tick 31 |

After reset the search holds code 512 for three periods, then decides one bit
a period from bit 9 down. Bit 0 takes a majority of three compares. The bound of
the result that a higher bit decided with one compare is then tested again by a
majority of three, and the code moves one step where that test fails. The
search runs at gain code 31 with srch set (the half-step shift), and `done`
rises 17 periods after reset.

## 5. Verification

The whole channel is budgeted in time points and Newton iterations, because
seconds vary with the machine and its load. The counts below come from the
chain bench's own counters (`chain.ramp_*`, `chain.hold_*`, `chain.period_*`,
printed by every chain run), in `signoff sim` runs of the chain at each corner,
with five to eight ngspice runs on the machine at once (8 cores, one thread a
run). They are runs S20 of the design notes, section 6.

| part of the chain | span | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| supply ramp, VEXC after AVDD | 0 to 12 us | 2,862 iterations, 1,115 points, 144 s | 3,024 iterations, 144 s | 2,901 iterations, 150 s | 2,803 iterations, 139 s |
| reset hold | 12 to 20 us | 365 iterations, 175 points, 18 s | 378 iterations | 372 iterations | 359 iterations |
| search period 6 | 8 us | 2,586 iterations, 717 points, 96 s | 2,604 iterations, 710 points, 106 s | 2,379 iterations, 680 points, 82 s | 2,652 iterations, 735 points, 108 s |
| whole chain | 172 us | 50,875 iterations, 14,307 points, 1,937 s | 48,734 iterations, 1,917 s | 45,871 iterations, 1,715 s | 50,969 iterations, 2,017 s |

A search period therefore costs about 2,600 iterations and 720 points, 96 s
of CPU at tt on the loaded machine in S20, within its budget of 100 s. In the
whole CI run at 8359ac6 the same 2,586 iterations took 157 s at tt (144 to
170 s at the four corners), with four chain runs and two settle runs on the
machine; the counts are the same to the iteration, and each iteration cost
about 62 ms against 38 ms in S20. Three changes
brought it there from 7,500 iterations and 700 s. The logic's clock is a
digital source whose rising edges a zero source marks, so the analog solver
no longer resolves 64 clock edges a period. At tt on gear it gives the codes
of every period, the residual and the current of an analog-clock run of the
same deck (design notes, section 8). No other corner has been compared yet.
The supply ramp is marked every 50 ns, which keeps the start-up events out of
long steps. The chain then runs
at reltol = 1e-3, which gives the codes, the residual and the current of a
run at 1e-4 (design notes, section 6). The level shifters' edges now set most
of a period's points. The 40 s aim, which would let CI fit a 2-core machine,
is not reached.

A whole sign-off run (`.ci/run` on a clone of main at commit 8359ac6, with
no other run on the machine) took 5,464 s of wall time for its test command
(91 min) and ended SIGNOFF OPEN. That is one minute over CI's budget of
90 min on 8 cores, which `signoff/pending` lists. Its ngspice runs add up to
about 542 core-minutes (the sum of each run's wall time, one thread each):
chain 208, decc 190, settle 73, linearity 67 and the short benches 3. The
flow adds about 4 min on 4 cores and the trim bench's six cut searches 3 min
each. signoff starts the chain's four runs last, 37 min in. They took 50 to
53 min with only the settle runs beside them, against 39 to 45 min under the
load of the run at fcde8df (106 min, 663 core-minutes). They made the same
iterations as then, at about 62 ms each against 38 ms in S20, so the chain
sets CI's wall time and its CPU time varies with the machine. The
DECC-carrying CDS periods of the run are listed below.

| bench | runs | periods a run | periods in the run |
|---|---|---|---|
| decc | 4 corners, 6 mismatch samples | 8 | 10 runs to the end (80) |
| settle | 4 corners | 7 (5 with edges, 2 holds) | 4 runs to the end (28) |
| linearity | 4 corners | 7 | 4 runs to the end (28) |
| chain | 4 corners | 21.5 | 4 runs to the end (86) |
| trim | 6 mismatch samples | about 20 | none, cut at 1 min |

Each DECC bench's `minutes` is about twice its slowest run there: decc 60
(18 to 21 min), linearity 50 (15 to 17 min), settle 40 (17 to 19 min) and
chain 110 (50 to 53 min). The run itself had chain 70 and settle 60, and
signoff's patience of three triples every limit. The trim limit (1 min) is kept
short on purpose, so that its six searches of about 35 min each stay out of
CI while its row stays pending. On a 2-core machine the same CI would need
about four and a half hours, beyond its 120-minute limit.

The decc, linearity and settle benches print their own counts
(`start_iter_per_us` and `start_points_per_us` from 0 to their first stored
point, then `iter_per_us`, `points_per_us` and `cpu_s_per_us`). The run gave
the figures below, per simulated microsecond after the first stored point
(decc from 20 us, linearity from 30 us, settle from 36 us).

| bench | reltol | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| decc | 1e-3, code edges marked | 283 iterations, 81 points | 271, 79 | 255, 76 | 274, 80 |
| linearity | 1e-3, code set at 12 us | 280 iterations, 72 points | 257, 69 | 243, 68 | 266, 71 |
| settle | 1e-4 | 271 iterations, 85 points | 262, 82 | 253, 80 | 272, 86 |

A decc run at tt took 21,087 iterations and 6,329 points, against 31,127 and
9,351 at reltol = 1e-4 in the run at fcde8df.

The run times of the short benches are listed below.

| run | what was measured | result |
|---|---|---|
| bias | tt | about 5 s |
| csa_loop | tt | 12 to 25 s |
| pga_loop | tt | about 20 s |
| noise | tt | about 10 s |
| comparator | tt | 49 s (first cut) |
| ls_up, with the real D0 bank | tt and ss_cold | 194 s and 224 s of CPU, 3,733 and 4,143 iterations |
| logic (make logic-bench) | 30 searches noise-free, 2,000 noisy | 9.6 s |
| flow (bash flow/run_flow.sh) | synthesis to routed GDS, timing at slow and fast, DRC | 6.6 min |

The failures met and what was tried are recorded in `doc/design_notes.md`,
and the review findings with their coverage in `doc/design_review.rst`. The
measurement code (`leycal/`) is tested by `pytest` on synthetic signals with
known answers, and two planted faults are `[[fault]]` entries of the
sign-off: a start-up device whose gate is tied to its source (the bias
start-up row fails), and an inverted final retest in the trim logic (the
logic bench fails). Test inputs that the project writes are in `tests/cases/`.
