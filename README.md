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

Every figure below comes from the schematic (no layout exists yet) and names
the run that made it. RESULTS_TABLE

## 3. Set-up and use

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`.
The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

Two commands do all the set-up on a fresh machine:

    make sim      # the whole channel at tt, printing its figures
    make check    # the tests and the whole sign-off, as CI runs them

`make bench BENCH=settle CORNER=ss_hot` runs one bench at one corner, and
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

VERIFICATION
