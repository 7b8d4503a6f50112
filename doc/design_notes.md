# Leycal design notes

Each entry is a failure met while building the first cut, with its cause and
the fix that was made. Figures are schematic, typical corner, unless stated.

## 1. Blocks

1. **CSA open-loop gain was 78 dB in the first cut**, so A0 times beta was 182
   against the 230 that linearity needs. The PMOS sources had only 0.34 V and
   the NMOS sinks 0.37 V across them, and the NMOS cascodes were 1 um long.
   Both cascode-bias diodes were lengthened (0.54 V and 0.48 V of headroom) and
   the NMOS cascodes made 8u/2u. A0 is now 88 dB (`csa_loop.a0_db`).
2. **The CSA output common mode settled slowly after power-up** with 50 fF
   refresh capacitors in the switched-capacitor CMFB: only a third of the
   error went each period. With 100 fF half goes each period.
3. **The comparator showed about 10 mV of hysteresis.** A NAND latch hung
   directly on the StrongARM outputs, and its input capacitance follows its
   state. Equal inverters now buffer both StrongARM outputs into a NOR latch.
4. **The comparator offset sigma was about 5.6 mV** (six mismatch seeds) with
   an 8u/1u pair. A 16u/1u pair and 4u/0.45u latch devices give about 3.9 mV.
5. **The comparator tail floats while STB is low**, held only by subthreshold
   current. In the assembled channel this stopped ngspice with "timestep too
   small" at the PH2 edge. The system benches add `rshunt = 1e12` (1 pA/V on
   every node), which also holds the floating nodes between off switches of the
   DECC tree.

## 2. Benches and models

1. **The MEMS model stopped ngspice** with "timestep too small" at the first
   PH1A edge. It used `ddt()` of C(t)*v in a behavioural source. The
   charge-conserving part is now taken from a 1 fF capacitor driven by the
   charge scaled to volts and copied across the electrode by a CCCS; a step
   test gives the expected charge to 0.1 %.
2. **The trim logic counted extra clock edges in ngspice.** The adc_bridge
   reads a level between in_low and in_high as X, and Verilog counts 0 to X
   and X to 1 as two rising edges. The bridges now use equal thresholds at
   DVDD/2.
3. **A reset check in the logic bench reported unknown outputs that were not
   there.** `$isunknown` inside a function returned a stale result in Icarus;
   an XOR reduction compared with `1'bx` is used instead.
4. **A common-mode margin read -272 deg** in one load case, because the
   unwrapped phase started one turn off at 1 Hz. The crossing phase is now
   folded before the margin is taken.
5. **Several `.op` runs of the loop benches stalled** with many test cells in
   one deck, and comparator latches settled metastable at DC. The PGA loop
   bench runs three cells and steps its phases and gain codes by `alter`, and
   a 10 kOhm pull-down on Q is used in that bench only.
6. **A 1 GF forcing capacitor ruined the AC solution** (its admittance swamps
   the matrix precision at MHz). 1 nF is used.

## 3. Run time of the whole channel

1. **The DECC string and tree dominate the run time.** With the 1024 rppd
   units and 2044 tree switches in the deck, one Newton iteration takes about
   65 ms, against 5 ms for the rest of the channel, and the transient advances
   at roughly 50 s of CPU per simulated microsecond during the supply ramp.
   Without the DECC the same ramp takes 4 s/us.
2. **The 4 MHz clock as an analog waveform tripled the time points.** Every
   clock edge is a breakpoint after which ngspice restarts from a small step;
   with the analog clock source the first 12 us took 3,653 points, without it
   1,222.
3. **ngspice with relative tolerance 1e-4** takes 1.8 times the points of
   1e-3, but at 1e-3 the supply ramp of the assembled channel stops with
   "timestep too small", so 1e-4 is kept.
