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
6. **The trim command bench failed at once in the first CI run** with
   "unknown subckt: bias". Its `cell` key named only decc_dac, and signoff
   writes only the listed cells into `$SIGNOFF_NETLIST`. The key now lists
   every leaf.
7. **A 1 GF forcing capacitor ruined the AC solution** (its admittance swamps
   the matrix precision at MHz). 1 nF is used.

## 3. Run time of the whole channel

1. **The DECC string and tree dominate the cost of every Newton iteration.**
   With the 1024 rppd units and 2044 tree switches in the deck, one iteration
   of the whole channel takes about 65 ms (load 36 ms, factorisation 24 ms),
   against 5 ms with the string replaced by a four-resistor stand-in. The
   first 12 us (supply ramp) took 700 s of CPU with the DECC and 48 s without.
2. **Switching edges, not the clock, set the number of time points.** The whole
   channel with the stand-in string ran the real logic's search end to end
   (172 us, 66,000 time points, 195,000 iterations, 15 min of CPU). Each phase
   edge costs 170 to 290 points at a median step of 25 ps, and a quarter of all
   steps are rejected. A sine clock in place of the 2 ns pulse clock, a 20 pF
   decoupling capacitor on AVDD and trtol = 30 changed nothing; chgtol = 1e-13
   with abstol = 1e-11 halved the points; abstol = 1e-10 or reltol = 1e-3 stop
   the supply ramp with "timestep too small".
3. **The whole-channel run therefore does not fit its budget.** At 65 ms an
   iteration the search needs an estimated 3.5 h of CPU at tt against the
   10 min budget, so the chain and trim benches time out and their rows are
   pending. Fixing this needs either fewer edge points (the level shifters and
   the comparator switch in picoseconds) or a DECC whose transistor count the
   simulator can carry; both change the plan and are left open.
4. **The logic clock generated inside the cosimulation** (no analog clock) cut
   the points by two thirds, but ngspice then stopped with "timestep too
   small, cause unrecorded" at the first phase edge, at the time of the
   cosimulator's output event. With the default output delay it reported
   "time reversal" in the Icarus shim instead. The analog clock through an
   adc_bridge, as the bench conventions give it, runs cleanly and is kept.
5. **A DC sweep of all 1024 codes through the tree** took 6 to 15 s a code
   (Newton falls back to gmin stepping on the floating tree nodes), about
   3 h in all. The decc bench instead reads every string node at the end of
   its transient and maps each code to its node by a switch-level trace of the
   tree netlist (`leycal/decoder.py`), which a swapped pair of decoder bits
   fails.
6. **With the transistor-level DECC in the deck, the CSA, DECC and PGA
   transient stops with "timestep too small" at node avdd** on the PH2 edge
   of period 1 (32.25 us, linearity bench, tt), and with mismatch already
   during the supply ramp. The same deck with the string replaced by a
   stand-in runs to the end once `rshunt = 1e12` is set. Neither a looser
   rshunt (1e10) nor chgtol = 1e-13 with abstol = 1e-11 moved the failure.
   With the tree's TAP disconnected from decc_sw (the DECC then loads only
   VEXC and the code lines) the linearity deck still stops at the same edge,
   so the trouble comes with the DECC's presence on VEXC and the code lines,
   not with the tap path. PH2 is the edge where exc_drv swings PM and PMB from
   VEXC, which also holds the wells of the PMOS tree half. The cause is not
   found yet; the decc, linearity and settle rows stay pending.

