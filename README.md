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

This is the first cut: every block exists as a hand-written schematic and has
its bench. Nothing is drawn yet, and several rows of the specification are not
met or not yet shown; `signoff/pending` lists each of them with its reason.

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

Every figure below comes from the schematic (no layout exists yet). The
table is taken from the CI sign-off run of this design (`make check` on a clean
clone, `signoff run signoff/leycal.toml`, spec/values.csv of that run), at the
corners tt, ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V,
85 C). The logic and flow rows have no corner.

| row | figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| bias_startup | bias.start_us | <= 20 us | 0 | 0 | 0 | 0 |
| csa_phase_margin | csa_loop.pm_deg | >= 60 deg | 86.8 | 86.9 | 85.8 | 86.8 |
| csa_cm_phase_margin | csa_loop.cm_pm_deg | >= 45 deg | 79.5 | 80.0 | 80.1 | 78.9 |
| pga_phase_margin | pga_loop.pm_deg | >= 60 deg | 77.2 | 78.6 | 77.0 | 75.6 |
| pga_cm_phase_margin | pga_loop.cm_pm_deg | >= 45 deg | 74.1 | 73.4 | 73.7 | 74.9 |
| noise (estimate) | noise.in_af_rthz | <= 0.5 aF/rtHz | 0.287 | 0.256 | 0.319 | 0.311 |
| logic_bench | logic.failures | 0 | 0 | | | |
| logic_reset | logic.unknown_outputs | 0 | 0 | | | |
| flow_setup | flow.setup_slack_ns, worst of slow and fast | >= 0 ns | 229.36 | | | |
| flow_hold | flow.hold_slack_ns, worst of slow and fast | >= 0 ns | 0.192 | | | |
| flow_route | flow.route_violations | 0 | 0 | | | |
| flow_drc | flow.drc_errors | 0 | 0 | | | |

The noise figure is an estimate from .noise folded with CDS plus every kT/C
term and the reset leak, because ngspice has no periodic noise analysis and
its devices are silent in transient. The rows of the DECC (step, range, DNL),
nonlinearity, settling, trim residual, the whole-channel function and the
analog current are not measured yet: every bench that holds the
transistor-level DECC string and tree either stops with "timestep too small"
or does not finish in its budget (section 5). They stand in `signoff/pending`
with their reasons, as do the model and the drawn core.

The output noise density behind the noise figure is plotted below, before
and after the CDS weight 4 sin^2(pi f T) with T = 3.75 us, from the noise bench
of the CI run at tt. The plot is written by `scripts/plot_noise.py`, which needs
matplotlib (not installed by `make setup`).

![Output noise density at gain code 31, tt, schematic](doc/noise_psd.png)

The project's own benches gave the figures below at tt (schematic), each from
`signoff sim signoff/leycal.toml BENCH --corner tt` except where named.

| bench | figure | value |
|---|---|---|
| comparator | cmp_delay_ns, cmp_errors at +-1 and +-20 mV | 1.36 ns, 0 |
| comparator | offset sigma from six mismatch seeds (staircase sweep) | about 3.9 mV |
| ls_up | ls_up_delay_ns (200 fF load), tt and ss_cold | 2.3, 2.8 ns |
| logic | noisy_over_one_step_pct (2,000 seeded searches, 0.3 step rms noise, 0.125 step offset) | 0.30 % |
| noise | gain_mv_per_ff at gain code 31 (known dC) | 159.0 mV/fF |

## 3. Set-up and use

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`.
The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

Two commands do all the set-up on a fresh machine:

    make sim      # the whole channel at tt, printing its figures
    make check    # the tests and the whole sign-off, as CI runs them

Note that `make sim` stops today at the chain bench's 10 min limit without a
figure, because the whole-channel run with the transistor-level DECC needs
hours (section 5). `make bench BENCH=settle CORNER=ss_hot` runs one bench at
one corner, and
`make logic-bench` runs the trim logic's self-checking bench. The Python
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

The run times below were measured on this machine (8 cores, one ngspice thread
a run). The whole-channel figure is the one that decides what CI can show.

| run | what was measured | result |
|---|---|---|
| whole channel, transistor-level DECC | supply ramp, first 12 us | 700 s of CPU (58 s per us), 65 ms a Newton iteration |
| whole channel, DECC string replaced by a four-resistor stand-in | full 172 us chain deck with the real logic | 15 min of CPU (5.2 s per us), 66,000 points, 195,000 iterations |
| whole channel, transistor-level DECC | full 172 us, estimated from the two lines above | about 3.5 h of CPU (budget 10 min) |
| linearity, transistor-level DECC | tt | stops with "timestep too small" at 32.25 us after about 15 min |
| decc, transistor-level DECC | tt | stops with "timestep too small" at 44.5 us |
| settle, transistor-level DECC | tt | not finished after 30 min (budget 3 min) |
| bias | tt | about 5 s |
| csa_loop | tt | 12 to 14 s |
| pga_loop | tt | 18 s |
| noise | tt | about 10 s |
| comparator | tt | 49 s |
| ls_up | tt | 3.5 s |
| logic (make logic-bench) | 30 searches noise-free, 2,000 noisy | 9.6 s |
| flow (bash flow/run_flow.sh) | synthesis to routed GDS, timing at slow and fast, DRC | about 4.6 min on 4 cores |
| CI (.ci/run on a clean clone, 8 cores, empty HOME) | wall time, SIGNOFF OPEN | 1419 s |

The time goes into the DECC: its 3,072 devices make each Newton iteration 13
times dearer, and each phase edge of the channel costs 170 to 290 time points
at a median step of 25 ps. The benches that carry the DECC are held to the
planned budgets (10 min for the whole channel, 3 min for a block bench), so
they fail in CI and stand in `signoff/pending`. The failures and what was tried
are recorded in `doc/design_notes.md`, and the plan's review findings with
their coverage in `doc/design_review.rst`.

The measurement code (`leycal/`) is tested by `pytest` on synthetic signals
with known answers, and two planted faults are `[[fault]]` entries of the
sign-off: a start-up device whose gate is tied to its source (the bias start-up
row fails), and an inverted final retest in the trim logic (the logic bench
fails). Test inputs that the project writes are in `tests/cases/`.
