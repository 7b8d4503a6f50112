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

Every block exists as a hand-written schematic with its bench, and the CSA
core (the CSA's OTA, its feedback network and the DECC's storage pair) is
drawn in KLayout and simulated from its extracted layout in every bench
that holds it (section 2.5). In the last whole CI run (section 5) the whole
channel with its logic trimmed a 20 fF mismatch at the four corners and in
six mismatch samples on the drawn core, and 23 of the 24 locked rows were
met, the model's agreement with the transistors among them (section 2.6).
The trim residual, judged at the mean plus 3 sigma of its six samples,
misses its limit (1.11 steps against one), and it and every other figure
not yet met stand in `signoff/pending`, each with its reason. The datasheet
is `doc/datasheet.md`.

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
| csa_ota | `netlist/csa_ota.sp`, drawn by `layout/csa_ota.py` | AVDD VSS INP INN OUTP OUTN VOCM IBN PH1 PH1B PH2 PH2B |
| csa_fb | `netlist/csa_fb.sp`, drawn by `layout/csa_fb.py` | INP INN OUTP OUTN PMB PH1A PH1AB AVDD VSS |
| decc_sw | `netlist/decc_sw.sp`, drawn by `layout/decc_sw.py` | INP INN TAP VREF VREF1 SRCH SRCHB PH1D PH1DB PH2 PH2B AVDD VSS |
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

### 2.1 Rows

The table below is taken from the last whole sign-off run of this design,
`.ci/run` on a clean clone of main at commit 473f0fe (`signoff run
signoff/leycal.toml`, its `spec/values.csv`), and written by
`scripts/results_table.py --short`. It gives each row's worst figure over
the corners tt, ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_hot
(3.6 V, 85 C), or over the six mismatch samples at tt for the rows with
samples, and the worst figure's distance from the limit as a share of the
limit. The datasheet (`doc/datasheet.md`, section 4) gives every row at
every corner and in every sample, from the same run and by
`scripts/datasheet.py`. The run ended SIGNOFF OPEN with 23 of 24 rows met:
the trim residual, judged at the mean plus 3 sigma of its six samples,
gives 1.11 steps against one step (pending, R32). The benches that hold the
CSA core (chain, decc, linearity, settle, noise, csa_loop, tap and model)
simulate csa_ota, csa_fb and decc_sw from their extracted layouts and the
rest of the channel from its schematics; signoff's own row lines call these
figures "met on the schematic", because part of each netlist is schematic,
and the source column says which. The logic and flow rows have no corner.

| row | limit | worst | where | margin | source |
|---|---|---|---|---|---|
| function_tt | <= 0.5 fF | 0.0102 | tt | 98 % | drawn core extracted, rest schematic |
| function | <= 0.5 fF | 0.0667 | ss_cold | 87 % | drawn core extracted, rest schematic |
| current | <= 360 uA | 164.8 | tt | 54 % | drawn core extracted, rest schematic |
| trim_residual | <= 1 steps | 1.11 | tt, 3sigma of 6 samples | -11 % | drawn core extracted, rest schematic |
| decc_step | 0.2 to 0.5 fF | 0.23 | ff_hot | 15 % | drawn core extracted, rest schematic |
| decc_range | >= 100 fF | 117.4 | ff_hot | 17 % | drawn core extracted, rest schematic |
| decc_dnl | <= 0.5 LSB | 2.9e-05 | ff_hot | 100 % | schematic |
| decc_dnl_mismatch | <= 0.5 LSB | 0.0342 | tt sample 4 | 93 % | schematic |
| nonlinearity | <= 0.2 % | 0.0709 | ss_hot | 65 % | drawn core extracted, rest schematic |
| csa_settling | <= 4 us | 1.27 | ss_hot | 68 % | drawn core extracted, rest schematic |
| noise | <= 0.5 aF/rtHz | 0.319 | ss_hot | 36 % | drawn core extracted, rest schematic |
| dynamic_range (stretch) | >= 66 dB | 72.5 | ss_hot | 10 % | model, against a transient with the drawn core extracted |
| decc_inl (stretch) | <= 1 LSB | 0.0089 | ff_hot | 99 % | model, against a transient with the drawn core extracted |
| csa_phase_margin | >= 60 deg | 85.9 | ss_hot | 43 % | drawn core extracted, rest schematic |
| csa_cm_phase_margin | >= 45 deg | 80.5 | ff_hot | 79 % | drawn core extracted, rest schematic |
| pga_phase_margin | >= 60 deg | 75.6 | ff_hot | 26 % | schematic |
| pga_cm_phase_margin | >= 45 deg | 73.4 | ss_cold | 63 % | schematic |
| bias_startup | <= 20 us | 0 | tt | 100 % | schematic |
| model_agreement | <= 3 % | 0.537 | ff_hot | 82 % | model, against a transient with the drawn core extracted |
| logic_bench | <= 0  | 0 | tt |  | RTL |
| logic_reset | <= 0  | 0 | tt |  | RTL |
| flow_setup | >= 0 ns | 229.4 | tt |  | routed logic |
| flow_hold | >= 0 ns | 0.192 | tt |  | routed logic |
| flow_route | <= 0  | 0 | tt |  | routed logic |
| flow_drc | <= 0  | 0 | tt |  | routed logic |
| decc_tap_settling | <= 3.2 us | 3.15 | ss_cold | 1 % | drawn core extracted, rest schematic |

Five met rows keep less than the 30 % margin aimed for. The DECC step and
range follow the MIM corner (the storage pair is 10 % larger at ss_cold and
ss_hot and 10 % smaller at ff_hot), and the pair stays 2 x 128 fF so that
the step stays 0.25 fF (design review, C6). The PGA's phase margin is least
at ff_hot. The tap settles from code 0 into 513 in 3.15 us at ss_cold
against 3.2 us (design notes, entry 8.8). The dynamic range, a stretch row,
is 72.5 dB at ss_hot against 66 dB. The six samples' residuals are 0.164,
0.482, 0.744, 0.437, 0.050 and 0.360 steps, each worse at gain code 0,
whose read carries an offset that appears after the gain pin leaves code
31 (design review, R32 and R33). On the schematic core (CI run at 813a0c7,
README at 4643c7b, section 2.1) no row moved by more than its spread over
the corners: the settling time rose by 0.05 to 0.08 us with the extracted
wiring, the CSA's common-mode margin by 1.2 to 1.6 deg, and the DECC step
and range follow the storage pair, drawn at 9.16 um instead of 9.185 um.

### 2.2 Definitions

The residual is the PGA output after the power-up trim of a 20 fF mismatch,
referred to the input through a 1 fF step. `residual_ff` is read at gain code
31. `residual_steps` is the worse of the residuals at gain codes 31 and 0,
each over its own 1 fF step, divided by the DECC step that the search's own
reads give (two reads one code apart, both with the half-step shift). The
decc figures are read from every string node mapped to its code through the
tree as the channel wires it, scaled by the charge measured at codes 0, 511,
512, 513 and 1023. Their fit residual is 0.091 step at tt, and no code is
misrouted. The DNL rows come from one DC operating point of decc_dac as the
channel wires it, every string node mapped through the traced tree (1,024
codes). The settling time is the later of two cases, gain 8 with 10 fF and
gain 1 with 60 fF, at code 1023 with both far plates swinging, taken over the
whole 8 us hold. The tap figure is the later of two code changes into 513,
from 1023 and from 0, to 1/8 LSB. The noise figure is an estimate from
.noise folded with CDS plus every kT/C term and the reset leak, because
ngspice has no periodic noise analysis and its devices are silent in
transient.

The output noise density behind the noise figure is plotted below, before
and after the CDS weight 4 sin^2(pi f T) with T = 3.75 us, from the noise bench
of the CI run at 473f0fe at tt (drawn core extracted). The plot is written by
`scripts/plot_noise.py`, which needs matplotlib (not installed by `make
setup`, and not used by CI); the datasheet's other plots are written the
same way from the same run.

![Output noise density at gain code 31, noise bench of the CI run at 473f0fe, tt](doc/noise_cds.png)

### 2.3 Other figures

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
| chain | gain_g0_mv_per_ff, the 1 fF step at gain code 0 (CI run above, drawn core) | 20.00 mV/fF |

### 2.4 Corner crossings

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
| decc_dnl | dnl.dnl_lsb | <= 0.5 LSB | 0.00002 | 0.000003 | 0.000003 | 0.00003 |

The DECC's crossing is its DC bench (dnl), which `make crossings` runs with
the others. These crossings were run on the schematic core, before it was drawn;
the csa_loop and noise benches now hold the extracted core and were not
rerun at the crossings.

### 2.5 Drawn core

The CSA core is drawn in KLayout by one script a leaf (`layout/csa_ota.py`,
`layout/csa_fb.py`, `layout/decc_sw.py`), which places the kit's device
PCells (library SG13_dev) one at a time and draws the wiring as boxes, with
a few shared helpers in `layout/kit.py`. `make layout` writes the GDS to
`build/gds/`. Each leaf is signed off in its own configuration of kind
analog (`signoff/csa_ota.toml`, `signoff/csa_fb.toml`,
`signoff/decc_sw.toml`): DRC with the kit's KLayout deck, LVS by Magic and
netgen against `netlist/*.sp`, extraction of the wiring capacitance, and one
bench on the block alone at the four corners on the extracted netlist. The
channel's configuration names the same GDS with `parasitics = "c"`, so
every bench that holds one of these leaves simulates their extracted
netlists. The string and tree (decc_dac), the PGA, the comparator, the bias
cell and the level shifters stay schematic. The leaves are listed below.

| leaf | area | extracted wiring | arrangement |
|---|---|---|---|
| csa_ota | 6,092 um^2 (about 61 x 100 um) | 271 fF | input pair as a cross-quad with dummies at both row ends, mirror pairs side by side about the cell's axis, paired nets on mirrored Metal4 trunks, VSS shields beside the input tracks |
| csa_fb | 2,461 um^2 (55.7 x 44.2 um) | 56 fF | mirror-symmetric about its axis: the two 1 pF cancel capacitors in one row with their bottom plates (PMB) joined on the axis, the two Cf below them in the same orientation, reset switches outside |
| decc_sw | 654 um^2 | 61 fF | the storage pair side by side in the same orientation, its FARP and FARN switch groups mirrored below it (TAP switches nearest the axis), gate steering between them |

Each leaf's own rows are given below, from the leaf configurations of the CI
run of section 5.2 (extracted, every corner). Their limits come from the
design. The OTA's A0 must reach 10,120 (80.1 dB), because the CSA's
linearity needs A0 times beta of at least 230 with beta = 1/44. The
capacitor bands are the kit's MIM spread of +-10 % around the design values
(125 fF and 128 fF). Wiring that does not follow the MIM corner is added to
each capacitor, so these rows keep under 1 fF of margin at the MIM corners
whatever the layout.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| csa_ota_a0 | >= 80.1 dB | 87.66 | 87.01 | 85.91 | 88.12 |
| cf_p, cf_n | 112 to 138 fF | 124.90 | 137.02 | 137.08 | 112.78 |
| cf_mismatch | <= 0.2 % | 0 | 0 | 0 | 0 |
| storage_p, storage_n | 115 to 141 fF | 127.99 | 140.54 | 140.60 | 115.43 |
| storage_match | <= 0.2 % | 8e-8 | 9e-8 | 2.4e-7 | 4.1e-7 |

The mismatch rows hold the systematic mismatch that the drawing leaves,
which the mirrored halves make negligible. The random mismatch of the kit's
MIM model was run once at tt in 30 samples (`signoff sim signoff/csa_fb.toml
cap --corner tt --samples 30`, and likewise `pair` of decc_sw). The Cf pair
differs by 0.017 to 0.41 % and the storage pair by 0.002 to 0.44 %. Both are
static, so the search trims the offset that they make, and the chain's six
mismatch samples carry them.

Drawing changed the schematics in three places, each listed below. The
estimated wire loads of the three leaves were removed, since extraction now
gives them.

| leaf | change | reason |
|---|---|---|
| csa_fb | Cf drawn and simulated at 9.00 um instead of 9.08 um | its top plate and tabs add about 2 fF, so 9.08 um read 139.5 fF at ss_hot (design notes, entry 10.1) |
| decc_sw | storage pair at 9.16 um instead of 9.185 um | 9.185 um read 141.4 fF at ss_hot (entry 10.1) |
| csa_ota | tail XM0 in two 8 um fingers, PMOS sources XMP1 and XMP2 in three | every row of the cell keeps its 8 um height; A0 went from 87.92 to 87.66 dB at tt (entry 10.5) |

On the drawn core the whole channel first stopped with "timestep too
small" in one or more of its ten chain runs in every CI run, at the supply
ramp's bias start and at the edges where STB rises or falls, wherever those
were left unmarked. The chain now marks the bias start and both STB edges
(section 5.1), and all ten runs reach the end. The figures of section 2.1
that hold the core are its extracted figures, with the schematic's in
brackets.

The planted layout fault (`tests/faults/decc_sw_storage_open.patch`) leaves
out the Via4 that joins the bottom plate of XCP to its FARP riser. The LVS
check of `signoff/decc_sw.toml` fails on it, which its faults group checks
in every run. The leaves are shown below, as written by `make layout-png`.

![csa_ota](doc/layout_csa_ota.png)

![csa_fb](doc/layout_csa_fb.png)

![decc_sw](doc/layout_decc_sw.png)

### 2.6 Model of errors and noise

`leycal/model.py` writes the channel as its equations: the transfer
Vod = G(kg) ((VEXC - dVcm) dC + VEXC Ceq(k)) / Cf, with Ceq(k) from the
string's tap voltages through the tree as the channel wires it and the
storage pair, G(kg) from the PGA's capacitors, and dVcm the step of the
inputs' common mode where the cancel capacitors (MIM, following the MIM
corner) differ from the sensor (design notes, entry 11.2); the noise as the
root sum of the kT/C of every sampled capacitor, the CSA and PGA OTA noise
from `.noise` folded with CDS, the reset leak and the comparator's noise;
and the power-up search as the logic runs it (three settle periods, one bit
a period, the vote of three on bit 0 and the retest of a bound), over
10,000 seeded mismatches across the DECC's range with the compare noise and
the comparator's offset. The command bench `model` (`leycal/model_bench.py`)
runs it at each corner: it reads Cf, the storage pair and the cancel
capacitors from the extracted netlists and the PGA's capacitors from
pga_sw, and simulates the DC operating point of decc_dac, the channel's
`.noise` in the transfer phase and a 6.4-period transient of the transfer,
whose slopes it compares with the model's. The CI run at 473f0fe gave the
figures below.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| slope error, worst of the three (row model_agreement, <= 3 %) | 0.41 % | 0.37 % | 0.32 % | 0.54 % |
| gain code 31, model / transistors (mV/fF) | 159.95 / 159.29 | 148.13 / 147.69 | 148.08 / 147.60 | 174.23 / 173.30 |
| gain code 0, model / transistors (mV/fF) | 20.04 / 19.96 | 18.59 / 18.53 | 18.58 / 18.52 | 21.79 / 21.68 |
| code 511 to 513, model / transistors (mV per code) | 39.95 / 39.83 | 39.93 / 39.78 | 39.93 / 39.80 | 39.97 / 39.86 |
| noise (aF/rtHz) | 0.287 | 0.257 | 0.319 | 0.309 |
| dynamic range, 1 kHz, +-60 fF (stretch, >= 66 dB) | 73.4 dB | 74.4 dB | 72.5 dB | 72.7 dB |
| INL (stretch, <= 1 LSB) | 0.0008 | 0.0008 | 0.0049 | 0.0089 |
| searches more than one step off | 0.12 % | 0.02 % | 0.13 % | 0.39 % |
| residual, 99th percentile (steps) | 0.86 | 0.78 | 0.86 | 0.91 |
| transient: iterations, CPU (min) | 19,907, 11.5 | 19,930, 11.2 | 18,890, 11.2 | 19,308, 10.7 |

The model's population runs at gain code 31 and does not carry the offset
that appears at gain code 0 after the gain pin leaves code 31 (R32, R33),
which sets the chain's trim residual; the next change of the channel adds
it. The planted string fault moves the model's figures as listed in the
design notes (entry 11.4, `make model-fault`). The datasheet gives the
noise budget term by term, the DECC transfer and the residual distribution.

## 3. Set-up and use

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice, Icarus Verilog, KLayout's Python module, Magic,
netgen and the IHP SG13G2 kit under `$PDK_ROOT`. The last line that
`signoff run` prints is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

    make sim      # the whole channel at tt, printing its figures
    make check    # the tests and the whole sign-off, as CI runs them

`make check` runs the tests, draws the three leaves, and runs `signoff run`
on each configuration in `signoff/`: the leaves' own (`csa_ota.toml`,
`csa_fb.toml`, `decc_sw.toml`) first, in seconds, and the channel's
(`leycal.toml`) last. It fails if any of them fails. The KLayout scripts run
under `$PYTHON_EXE` (by default `/opt/eda/bin/python3`, which has the
klayout module).

The design targets below run through `build/sim.toml`, a configuration
written by the Makefile that includes `signoff/leycal.toml` and multiplies
every time-out by `PATIENCE` (80 by default), so a loaded machine never cuts
a run by hand. They are listed in the table below.

| target | what it runs |
|---|---|
| `make layout` | the GDS of the drawn leaves, in `build/gds/` |
| `make layout-png` | their pictures in `doc/` |
| `make bench BENCH=settle CORNER=ss_hot` | one bench at one corner, no mismatch samples |
| `make model-fault` | the model bench at tt on a copy of the tree with the planted string fault applied (section 2.6) |
| `make trim-negative` | the whole channel at -20 fF of mismatch |
| `make trim-beyond` | the whole channel at +150 fF, beyond the DECC's range |
| `make logic-bench` | the trim logic's self-checking bench in Icarus |
| `make crossings` | the short benches at the corner crossings (section 2.4) |

`make crossings` writes `build/crossings.toml`, which includes
`signoff/leycal.toml` and the crossing corners of `tb/crossings.toml`, runs
the short benches there with `CROSSINGS_JOBS` ngspice runs at once (2 by
default), and writes their figures to `build/crossings/table.md`. It fails on
a missing or unreadable figure and on a missed row. The Python packages come
from `requirements.txt` (numpy, scipy, pytest).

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
rises 17 periods after reset. A search whose vote keeps bit 0 at code 1023 has
no bound above to test, so there `done` rises after 14 periods.

The self-checking bench (`tb/logic/leycal_ctrl_tb.sv`) checks the phase table,
30 noise-free searches over the range and the cases listed below, and checks
for unknown outputs at every falling clock edge. It also runs 2,000 seeded
searches with 0.3 step rms of compare noise and 0.125 step of offset, whose
share of results more than one step off (0.30 %) is a recorded figure.

| case | count | checked |
|---|---|---|
| reset asserted in the settle periods, the bit decisions, the vote, the check and after done, some within 1 ns of a decision edge, some as 5 to 10 ns glitches | 14 | outputs at reset (code 512, srch high, done low, gain 31), 512 held for three periods, the finish time and the final code |
| mismatch beyond the range, +-511.6 to +-20,000 steps, four with noise | 12 | every code change moves toward the end the code clamps at, so nothing wraps |
| gain pin moved after done, six moves a search, some between clock edges | 4 | gain follows the pin while the code, srch and done stay put |

## 5. Verification

### 5.1 Cost of the whole channel

The whole channel is budgeted in time points and Newton iterations, because
seconds vary with the machine and its load. It runs on trap at reltol 1e-3,
with the supply ramp marked every 25 ns and every 10 ns from 3 to 7 us
(where the bias cell starts), every code edge marked every 0.2 ns for 4 ns,
and both STB edges marked every 0.25 ns, for 8 ns from the rise and 5 ns
from the fall (design notes, sections 8 and 10). The counts below come from
the chain runs' own counters in the CI run of section 2 at 473f0fe
(`run.log` of each run, the counts at 12, 20, 68, 76 and 188 us), where
eight chain runs shared the 8 cores for their first 32 min (one thread a
run). The iterations and points equal those of the run at 5b75261; the
seconds are this run's.

| part of the chain | span | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| supply ramp, VEXC after AVDD | 0 to 12 us | 8,235 iterations, 3,753 points, 271 s | 8,540 iterations, 3,753 points, 275 s | 8,178 iterations, 3,758 points, 260 s | 7,970 iterations, 3,749 points, 263 s |
| reset hold | 12 to 20 us | 359 iterations, 174 points, 10 s | 369 iterations, 176 points, 12 s | 365 iterations, 171 points, 10 s | 355 iterations, 170 points, 11 s |
| search period 6 | 8 us | 2,449 iterations, 767 points, 61 s | 2,486 iterations, 764 points, 71 s | 2,423 iterations, 756 points, 66 s | 2,456 iterations, 765 points, 69 s |
| whole chain | 188 us | 57,495 iterations, 19,403 points, 1,887 s | 58,472 iterations, 19,492 points, 1,988 s | 58,000 iterations, 19,577 points, 1,923 s | 57,560 iterations, 19,490 points, 1,918 s |

The drawn core itself does not raise the cost of a period. With the marks
of the CI run at 813a0c7 (no strobe marks), period 6 at tt took 2,006
iterations and 570 points on the extracted core (design notes, run W4)
against 2,013 and 570 on the schematic in that CI run, 0.3 % fewer; with
xmu = 0.4 it took 2,004 (run W22). The strobe marks, which the drawn core
needed (design notes, entries 10.8 to 10.10), add about 445 iterations and
200 points a period (2,449 against 2,004), and the start marks about 3,300
iterations to the ramp (8,235 against 4,950 at 813a0c7). No schematic run of the chain
with the strobe marks was made. A search period thus costs 2,449 iterations
and 61 s at tt in CI at 473f0fe (25 ms an iteration with eight runs on the
machine; 93 s at 5b75261 on a machine slower per iteration),
against the aim of 40 s on one quiet thread, which stays in
`signoff/pending` after three recorded attempts (design notes, entry 8.4).
Where a period's points came from was measured in period 6 at tt on the
schematic core before the strobe marks, and is listed below (design notes,
runs V1 and V4); the strobe marks now add about 200 points to ticks 30 and
31.

| ticks | what happens | points (V1) | iterations (V4) |
|---|---|---|---|
| 23 idle ticks | a clock mark only | 5 each | 30 each |
| tick 2 | code lines switch, marked every 0.2 ns for 4 ns | 112 | 346 |
| ticks 0, 1, 9, 15, 16, 17 | phase edges through the level shifters | 27 to 42 each | 140 to 224 each |
| ticks 30 and 31 | STB rises and falls, the comparator decides | 34 each | 248 and 161 |

V4 stops at every tick, which adds 10 points to every tick, so only its
split between ticks carries over. The phase edges and the code tick hold
three quarters of a period's points. A level shifter alone needs about 30
points an edge however its latch and input stage are sized (V5), so the
edges set the period.

### 5.2 Ledger of the CI run

The CI run of section 2 (commit 473f0fe, on the drawn core) took 4,613 s
(77 min) for its test command on 8 cores, with nothing else running on the
machine (AMD EPYC at 2.45 GHz, 32 MB of last-level cache). Its ngspice runs
are listed below in the order they started, with their start and end in
minutes from the first ngspice run, as written by `scripts/ledger.py` from
the run's folders. The chain runs are 23.5 CDS periods each (20 us of ramp
and reset hold, then 21 periods), decc 10.4, settle and linearity 9.5, and
the model's transient 6.4. The tap bench carries the DECC for 6 us from an
operating point, and the dnl bench for one operating point. The CPU minutes
are ngspice's own total analysis time.

| bench | run | periods | start (min) | end (min) | wall (min) | CPU (min) | iterations | points |
|---|---|---|---|---|---|---|---|---|
| chain | ss_hot | 23.5 | 0.0 | 32.2 | 32.2 | 32.1 | 58,000 | 19,577 |
| chain | ff_hot | 23.5 | 0.0 | 32.1 | 32.1 | 32.0 | 57,560 | 19,490 |
| chain | tt_sample_2 | 23.5 | 0.0 | 34.5 | 34.5 | 34.4 | 58,115 | 19,459 |
| chain | tt_sample_3 | 23.5 | 0.0 | 32.5 | 32.5 | 32.4 | 58,027 | 19,469 |
| chain | tt_sample_4 | 23.5 | 0.0 | 32.4 | 32.4 | 32.3 | 57,904 | 19,459 |
| chain | tt | 23.5 | 0.0 | 31.5 | 31.5 | 31.5 | 57,495 | 19,403 |
| chain | tt_sample_1 | 23.5 | 0.0 | 34.2 | 34.2 | 34.1 | 58,336 | 19,496 |
| chain | ss_cold | 23.5 | 0.0 | 33.2 | 33.2 | 33.1 | 58,472 | 19,492 |
| chain | tt_sample_5 | 23.5 | 31.6 | 68.9 | 37.4 | 37.3 | 58,183 | 19,506 |
| chain | tt_sample_6 | 23.5 | 32.1 | 71.1 | 39.0 | 38.9 | 57,938 | 19,480 |
| decc | tt | 10.4 | 32.2 | 51.1 | 18.9 | 18.8 | 26,199 | 9,027 |
| decc | ss_cold | 10.4 | 32.4 | 49.4 | 17.1 | 16.9 | 25,991 | 8,951 |
| decc | ss_hot | 10.4 | 32.5 | 49.0 | 16.4 | 16.3 | 24,641 | 8,764 |
| decc | ff_hot | 10.4 | 33.2 | 50.1 | 16.8 | 16.7 | 25,267 | 8,928 |
| dnl | tt | 0 | 34.2 | 34.3 | 0.1 | 0.0 |  |  |
| dnl | ss_cold | 0 | 34.3 | 34.4 | 0.1 | 0.0 |  |  |
| dnl | ss_hot | 0 | 34.4 | 34.5 | 0.1 | 0.0 |  |  |
| dnl | ff_hot | 0 | 34.5 | 34.6 | 0.1 | 0.0 |  |  |
| dnl | tt_sample_1 | 0 | 34.6 | 34.7 | 0.1 | 0.0 |  |  |
| dnl | tt_sample_2 | 0 | 34.6 | 34.8 | 0.1 | 0.0 |  |  |
| dnl | tt_sample_3 | 0 | 34.7 | 34.8 | 0.1 | 0.0 |  |  |
| dnl | tt_sample_4 | 0 | 34.8 | 34.9 | 0.1 | 0.0 |  |  |
| dnl | tt_sample_5 | 0 | 34.8 | 34.9 | 0.1 | 0.0 |  |  |
| dnl | tt_sample_6 | 0 | 34.9 | 35.0 | 0.1 | 0.0 |  |  |
| linearity | tt | 9.5 | 35.0 | 51.3 | 16.4 | 16.2 | 24,956 | 8,355 |
| linearity | ss_cold | 9.5 | 35.0 | 51.3 | 16.3 | 16.2 | 24,101 | 8,169 |
| linearity | ss_hot | 9.5 | 49.0 | 63.6 | 14.6 | 14.5 | 22,974 | 8,080 |
| linearity | ff_hot | 9.5 | 49.5 | 65.1 | 15.6 | 15.5 | 23,782 | 8,228 |
| settle | tt | 9.5 | 50.1 | 64.1 | 14.1 | 14.0 | 21,149 | 6,712 |
| settle | ss_cold | 9.5 | 51.1 | 64.9 | 13.8 | 13.7 | 21,118 | 6,680 |
| settle | ss_hot | 9.5 | 51.3 | 64.2 | 12.9 | 12.8 | 19,867 | 6,380 |
| settle | ff_hot | 9.5 | 51.4 | 65.0 | 13.7 | 13.6 | 20,581 | 6,660 |
| noise | tt |  | 63.6 | 63.7 | 0.0 |  |  |  |
| noise | ss_cold |  | 63.7 | 63.8 | 0.1 |  |  |  |
| noise | ss_hot |  | 63.8 | 63.9 | 0.0 |  |  |  |
| noise | ff_hot |  | 63.9 | 64.0 | 0.0 |  |  |  |
| model | tt | 6.4 | 64.0 | 75.7 | 11.7 | 11.5 | 19,907 | 7,361 |
| model | ss_cold | 6.4 | 64.2 | 75.6 | 11.5 | 11.2 | 19,930 | 7,312 |
| model | ss_hot | 6.4 | 64.3 | 75.7 | 11.5 | 11.2 | 18,890 | 7,146 |
| model | ff_hot | 6.4 | 64.9 | 75.9 | 11.0 | 10.7 | 19,308 | 7,336 |
| csa_loop | tt |  | 65.1 | 65.2 | 0.1 |  |  |  |
| csa_loop | ss_cold |  | 65.1 | 65.2 | 0.1 |  |  |  |
| csa_loop | ss_hot |  | 65.2 | 65.3 | 0.1 |  |  |  |
| csa_loop | ff_hot |  | 65.2 | 65.3 | 0.1 |  |  |  |
| pga_loop | tt |  | 65.3 | 65.4 | 0.1 |  |  |  |
| pga_loop | ss_cold |  | 65.3 | 65.9 | 0.5 |  |  |  |
| pga_loop | ss_hot |  | 65.4 | 65.5 | 0.1 |  |  |  |
| pga_loop | ff_hot |  | 65.5 | 65.6 | 0.1 |  |  |  |
| bias | tt |  | 65.6 | 65.6 | 0.0 |  |  |  |
| bias | ss_cold |  | 65.6 | 65.7 | 0.0 |  |  |  |
| bias | ss_hot |  | 65.7 | 65.7 | 0.0 |  |  |  |
| bias | ff_hot |  | 65.7 | 65.7 | 0.0 |  |  |  |
| logic | tt |  | 65.7 | 65.8 | 0.1 |  |  |  |
| flow | tt |  | 65.8 | 68.8 | 3.0 |  |  |  |
| tap | tt | 0 | 65.9 | 70.4 | 4.6 | 4.5 | 3,718 | 1,459 |
| tap | ss_cold | 0 | 68.8 | 73.2 | 4.4 | 4.3 | 3,629 | 1,438 |
| tap | ss_hot | 0 | 68.9 | 73.3 | 4.4 | 4.3 | 3,621 | 1,425 |
| tap | ff_hot | 0 | 70.5 | 74.3 | 3.8 | 3.7 | 3,652 | 1,451 |

runs: 58, span 75.9 min, 594 core-minutes of wall time

signoff starts its runs in the order of the rows that need them, so the ten
chain runs start first and run in two waves, eight at once and then the last
two samples beside decc, linearity and settle. The ngspice runs add up to
594 core-minutes of wall time (the sum of each run's wall time, one thread
each): chain 339, decc 69, linearity 63, settle 55, model 46, tap 17, the
flow 3 and the short benches 2. The model bench's four runs
start at 64 min, when the rows that the specification lists before its
own have taken their slots, and the run ends at 75.9 min, 4.8 min after the
second wave of chains (71.1 min): CI's wall time is now set by the whole
work on 8 cores (594 / 8 = 74 min), not by the chains alone. The second
wave of chains ran 37 to 39 min against 31.5 to 34.5 min in the first,
and decc, linearity and settle 13 to 19 min against 10 to 13 min in the
run at 5b75261, because every core was busy until the end. The chains'
iteration counts are the same as in the run at 5b75261 (57,495 at tt),
whose machine was slower per iteration in the search (93 s a period at tt
there, 61 s here) and whose CI took 66 min without the model. The run thus
stays within CI's 120 min on this machine but above the architecture's ledger of
55 min and the specification's aim of 30 min, which `signoff/pending` lists
(`ci_wall_time`, `ci_two_cores`). On a slower machine of the same kind the
same runs would take about 137 min or more (design notes, entry 11.5).
A second clean-clone CI run, at e1a8a57 (docs, pending rows and the plot
scripts changed, no circuit or bench), took 4,901 s (82 min) on the same
machine, with the same iteration and point counts in every run: its first
wave of chains ran up to 40 min against 34.5, its span was 80.6 min and its
runs added up to 631 core-minutes, so the wall time of the same work moved
by about 6 % between two runs on one machine.

The decc, linearity, settle and model benches print their own counts
(`start_iter_per_us` and `start_points_per_us` from 0 to their first stored
point, then `iter_per_us`, `points_per_us` and `cpu_s_per_us`). The run gave
the figures below, per simulated microsecond after the first stored point
(decc and model from 20 us, linearity from 30 us, settle from 36 us). The
model's transient cost 539, 554, 530 and 518 iterations per microsecond
before 20 us (tt, ss_cold, ss_hot, ff_hot), in its supply ramp and first
period.

| bench | reltol | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| decc | 1e-3, code edges marked | 279 iterations, 82 points | 271, 80 | 256, 78 | 269, 80 |
| linearity | 1e-3, code set at 12 us | 278 iterations, 74 points | 257, 71 | 242, 69 | 262, 72 |
| settle | 1e-4 | 270 iterations, 85 points | 261, 83 | 252, 80 | 270, 86 |
| model | 1e-3, code and gain edges marked | 290 iterations, 88 points | 281, 87 | 263, 82 | 284, 88 |

The run times of the short benches are listed below.

| run | what was measured | result |
|---|---|---|
| bias | tt | about 5 s |
| csa_loop | tt | 12 to 25 s |
| pga_loop | tt | about 20 s |
| noise | tt | about 10 s |
| comparator | tt | 49 s (first cut) |
| ls_up, with the real D0 bank | tt and ss_cold | 194 s and 224 s of CPU, 3,733 and 4,143 iterations |
| dnl | every corner and six samples | 70 to 90 iterations, 1 to 4 s each |
| tap | every corner | 3,631 to 3,726 iterations, 143 to 193 s of CPU |
| logic (make logic-bench) | 30 searches noise-free, 30 edge cases, 2,000 noisy | about 6 s |
| flow (bash flow/run_flow.sh) | synthesis to routed GDS, timing at slow and fast, DRC | 6.6 min |

### 5.3 Solver settings judged on the search's codes

A looser solver setting can keep every read of the search and still flip a
comparator decision, so every setting of the chain is judged on the codes
of every period at every corner and in every sample. On the schematic core,
trap without strobe marks ended every one of the ten runs on gear's code,
but in three of them (tt, samples 3 and 6) it decided a +20 to +24 mV input
negative where gear decided it positive, and the search reached the same
code through its final retest (design notes, entry 8.5). Marking the STB
rise every 0.5 ns from 3 to 13 ns gave trap gear's decisions there.

The chain on the drawn core now marks both STB edges every 0.25 ns (8 ns
from the rise, 5 ns from the fall), because every stop on the drawn core
fell at one of them (design notes, entries 10.8 to 10.10). In the ten runs
of design notes run W23, which give the same codes as the CI run of
section 2, every code move of the binary search (periods 3 to 10) has the
sign of the read before it wherever that read is 5 mV or more, as
`scripts/search_codes.py` prints them; the smallest such read is 12.1 mV
(sample 4) and 13.1 mV (ff_hot). No gear run of the chain on the drawn core
was made, so the codes are not compared with gear's there.

### 5.4 Clock, edge cases and tests

The chain's logic clock is a digital source whose rising edges a zero source
marks. An analog-clock copy of the chain at tt, run by hand on gear, took the
same code in every period as the digital-clock chain on gear, with reads
within 0.11 mV from period 4 on and 0.0037 against 0.0038 fF (design notes,
section 9). The analog clock cost 4,438 iterations a period against 2,760.

The whole channel was also run by hand beyond the normal case, as listed
below (tt, the chain bench's deck).

| run | mismatch | result |
|---|---|---|
| `make trim-negative` | -20 fF | stopped with "timestep too small" at 4.587 us, in the supply ramp where the bias cell starts (design notes, entry 8.11) |
| `make trim-beyond` | +150 fF | to the end: the code clamps at 1023 and nothing wraps; the residual is 22.3 fF at gain code 0 (150 fF less the 127.8 fF range), 163.0 uA; at gain code 31 that residual drives the PGA into its rails (32.98 mV/fF for the 1 fF step against 159), so the gain-31 figure (90 fF) is no residual |

The failures met and what was tried are recorded in `doc/design_notes.md`,
and the review findings with their coverage in `doc/design_review.rst`. The
measurement code (`leycal/`) is tested by `pytest` on synthetic signals with
known answers. The planted faults are `[[fault]]` entries of the sign-off,
each a patch applied to a copy, and are listed below.

| patch | slip | row that fails |
|---|---|---|
| `bias_startup_dead.patch` | a start-up device whose gate is tied to its source | bias_startup (no start at ss_cold) |
| `decc_dac_unit_half_width.patch` | string unit XR700 generated at half width, about twice its resistance | decc_dnl (0.988 LSB at every corner, code 701) |
| `logic_retest_inverted.patch` | the final retest of the search inverted | logic_bench |
| `decc_sw_storage_open.patch` | the Via4 under the storage capacitor XCP left out | LVS of `signoff/decc_sw.toml` |

The string fault also moves the model's figures, as section 2.6 lists. The
model's search is compared with the RTL's by `tests/test_model_rtl.py`, which
runs 13 seeded cases (both clamps, four mismatches within 0.1 step of a
rounding boundary, and four with 0.3 step rms of compare noise) through
`leycal.model.run_search` and through the RTL in Icarus
(`tb/logic/search_cases_tb.sv`) and requires the same code and number of
compares in every case. Test inputs that the project writes are in
`tests/cases/`.
