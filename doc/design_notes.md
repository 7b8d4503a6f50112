# Leycal design notes

Each entry is a failure met while building the channel, with its cause and
the fix that was made. Sections 1 to 3 come from the first cut, sections 4 and
5 from the repairs that followed its review, section 6 from the run-time
work that brought the whole channel into CI at every corner, section 7
from the work on CI's wall time, section 8 from fitting the trim search
with mismatch, the DNL bench and the tap bench into CI, section 9 from
the corner crossings and a check of the chain's clock, and section 10 from
drawing the CSA core. Figures are schematic, typical corner, unless stated.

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
   VEXC, which also holds the wells of the PMOS tree half. Section 4 gives
   the causes found later (entries 4.6 and 4.7).

## 4. Run time and convergence, second pass

The runs named below were made by hand from the decks that `signoff sim`
writes, with the counters of the kit notes. Runs M are the chain deck with
decc_dac replaced by a measurement aid (a divider, a behavioural tap and the
tree's gate loads lumped into one NMOS and one PMOS per code line), which is
never a bench. Runs R carry the transistor-level DECC. All are at tt. The run
table is given below.

| run | deck | settings | result |
|---|---|---|---|
| M2 | aid chain | reltol 1e-4, trtol 1 (XSPICE default) | period 2: 5,551 iterations, 1,959 points |
| M3 | aid chain | reltol 1e-4, xtrtol 7 | period 2: 3,669 iterations, 1,247 points |
| M4 | aid chain | reltol 1e-3, xtrtol 7 | stops at 4.36 us, bias start-up |
| M5 | aid chain | as M3, bridge delays 1 ps | period 2: 3,668 iterations |
| M6 | aid chain | as M3, tanh clock without corners | Icarus reports time reversal |
| M8 | aid chain | as M3, KLU | period 2: 3,701 iterations, 150 s to 36 us against 222 s |
| M9 | aid chain | reltol 3e-4, xtrtol 7 | period 2: 2,731 iterations, 902 points |
| M10 | aid chain | reltol 1e-4, xtrtol 20 | stops in the supply ramp |
| R1 | chain | reltol 1e-4, xtrtol 7 | period 2: 3,624 iterations, 1,243 points, 79 ms an iteration with eight runs on the machine |
| R2, R3 | chain | reltol 3e-4, xtrtol 7, with and without rshunt | stop at 4.35 us, node avdd |
| R5, R6 | chain | as R3, with 20 pF on AVDD or with decoupled bias lines | stop at 4.35 us |
| K5 to K7 | chain | KLU, with and without rshunt or uic | none passes 0.125 us in several minutes |
| K8 | linearity | KLU | does not pass 2 us in four minutes |
| L1 | aid linearity | as committed before entry 4.6 | stops at 35.5 us (STB edge), node avdd |
| L2 | aid linearity | as L1 without rshunt | runs to the end |
| L3 | aid linearity | PGA of entry 4.7 | stops at 32.25 us (PH2 edge), node avdd |
| L4 | aid linearity | as L3, the sensor's dC at zero | runs to the end |
| L5 | aid linearity | as L3, vntol 1e-5 | runs to the end |
| L6 | aid linearity | as L3, abstol 1e-10, or the sensor model scaled to 1 pF | stops at 32.25 us |

1. **XSPICE lowered trtol from 7 to 1 for the whole channel.** ngspice does
   this whenever an A device is present ("Reducing trtol to 1 for xspice 'A'
   devices"), so every deck that carries the logic ran with a truncation
   tolerance seven times tighter than a plain deck. This is also why the
   first cut's trial with trtol = 30 changed nothing. The chain deck now sets
   the control variable `xtrtol` to 7, ngspice's own default. A period then
   takes 0.66 times the iterations and 0.64 times the points (M2 against M3).
   The aid predicts the transistor-level counts within 2 % (M3 against R1),
   so the DECC sets only the cost of an iteration. Larger values stop the
   supply ramp (M10).
2. **Half of a search period is the clock.** With xtrtol = 7 and a stop at
   every tick (see entry 8), a tick without a phase edge costs 56 iterations
   and 22.5 points (M3). Each clock edge
   takes about 11 points, because the pulse's corners and the bridge's event
   each force a breakpoint, after which ngspice restarts at first order with
   a tenth of the last step. The 32 ticks of a period therefore cost about
   1,800 of its 3,700 iterations. The phase edges take the rest, 400 to 770
   iterations each, and the code change at tick 2 is the dearest. Bridge
   delays of 1 ps change nothing (M5). A clock without corners makes Icarus
   report time reversals (M6), so the pulse clock stays.
3. **KLU does not carry the channel.** With the tree in the deck, KLU crawls
   from the first nanosecond, with or without rshunt and with or without an
   operating point (K5 to K8). It runs the aid chain with SPARSE's counts and
   at two thirds of its time (M8), and it runs decc_dac alone from a supply
   ramp, so the trouble needs the tree inside the channel. Its cause is not
   found, and every deck stays on SPARSE.
4. **A looser reltol breaks the supply ramp.** reltol = 3e-4 would save a
   quarter of a period (M9), but the transistor-level chain then stops at
   4.35 us, where the bias cell starts (R2, R3). Neither 20 pF of decoupling
   on AVDD nor decoupled bias lines moved the failure (R5, R6). The chain
   keeps reltol = 1e-4.
5. **The clock ran through the supply ramp.** The chain's clock now starts at
   12 us, once the supplies are up, on the same edges as before. It reaches
   only the logic, whose reset is asynchronous and held until 20.1 us.
6. **Benches stopped with "timestep too small" at node avdd at a phase edge**
   (design note 3.6). The failure moved between edges as unrelated parts of
   the deck changed (L1 to L3), and it needs the sensor model's dC (L4).
   vntol = 1e-5 runs the aid deck to the end (L5), where abstol and a
   rescaled sensor model do not (L6), and every deck now runs with vntol =
   1e-5, 6 % of the Newton tolerance on a 1.65 V node at reltol = 1e-4. The
   transistor-level linearity deck still stopped at 32.25 us with vntol =
   1e-5, and also with the sensor's dC at zero. Its phases came from pulse
   sources, whose corners ngspice computes from the period, while every
   other deck takes them from PWL sources on the tick grid. With PWL phases
   the deck runs to the end at tt, ss_hot and ff_hot (0.043, 0.067 and
   0.055 % FS in a whole sign-off run). The failure was not traced node by node,
   so the cause is taken as the breakpoints of the coinciding pulse corners
   of PH2 and EXC, with the sensor model as a second, smaller one.
7. **The PGA ran open loop from tick 15 to tick 17.** In PH1 the OTA is
   closed by its auto-zero switches, and Cf reached the output only on PH2,
   so for 500 ns each period the outputs ran toward a rail (the settle bench
   saw 0.13 V from a rail at gain 8) and had to recover after PH2. Cf's
   output switches now close on PH1B, when the reference is taken, so the
   PGA stays in feedback. The loop benches see the same two states as
   before.

8. **The chain's own counters read twice the per-tick counts.** The
   committed chain deck counts about 7,000 iterations in periods 0 and 1 and
   7,440 on average over periods 0 to 5 (7,659 in period 6), in a `signoff
   sim` run and in a copy that stops every 2 us. Run R1, which stopped at
   every tick, counted 7,100 a period over periods 0 and 1 but 3,624 and
   3,772 in periods 2 and 3, and a copy of the deck as it stood before the
   vntol and PGA changes counted 6,500 in period 0 with and without vntol.
   So neither change raised the cost, and the per-tick counts of section 4
   are a lower bound of a continuous run. The cause of the difference was
   not found. The README and the pending list quote the bench's own counts.

## 5. DECC, settle and level-shifter benches

1. **The decc bench stopped at 44.47 us** (period 3), partway through a
   100 ns ramp that switched nine code lines at once, from code 0 to 511. A
   short copy stopped at the same point of the ramp, and the same copy with
   2 ns code edges ran through it. The code lines now switch at tick 2 with
   2 ns edges, as the logic drives them.
2. **The supply ramp of the decc bench stopped at 2.12 us** with code 511
   held from time zero (node avdd). The bench holds code 0 through the ramp.
3. **The CSA common mode is still settling in the first periods.** The
   reset common mode climbs 1.18, 1.42 and 1.55 V over periods 0 to 2, and
   the charge read at code 0 is 5.24, 2.53 and 0.92 mV. The decc bench keeps
   two warm-up periods, and the 0.92 mV left at code 0 (0.18 step) is most of
   its fit residual.
4. **Comparator kickback set the settling figure.** With STB at tick 30 in
   the measured period, the kickback reached the CSA through the PGA's input
   capacitors (about 45 mV at gain 8, 27 % of the step) and was back inside
   0.1 % only at 3.92 us. It comes after the decision, so the settle bench
   holds STB low and the comparator only loads the PGA.
5. **The settle bench's rail check failed at gain 8** while the PGA ran open
   loop between ticks 15 and 17 (entry 4.7). The check covers the read
   instant to the end of the hold.
6. **The ls_up bench with the real D0 bank stopped in the supply ramp** at
   4.43 us (node avdd, 100 ns maximum step). The shifter's latch is
   undecided at low DVDD, settles at about 4.5 us and then swings the whole
   bank. A maximum step of 20 ns runs through it.
7. **At ss_cold the same bench did not finish in 30 min.** The tree nodes
   between off switches are held only by leakage, which is tiny at -40 C.
   The deck carries rshunt = 1e12 as the system benches do, and the ss_cold
   run then takes 224 s.
8. **The storage halves were 129.5 fF.** They were sized from the area term
   alone (9.24 um), while two benches retyped 9.18 um (127.9 fF). The pair is
   now 9.185 um from the area and perimeter terms (128.0 fF), and the noise
   bench instantiates decc_sw (the loop bench, entry 5.10).
9. **The supply ramp stops at the slow corners and with mismatch.** In a
   whole sign-off run the decc bench stopped with "timestep too small" at
   node avdd between 2.8 and 4.35 us at ss_cold, ss_hot and five of its six
   mismatch samples, and so did the settle and linearity benches at ss_cold.
   That is where DVDD passes about 0.5 V and the level shifters' latches
   decide, each swinging a bank of tree gates (entry 5.6), and where the
   bias cell starts. A maximum step of 20 ns cured a failure there in the
   ls_up bench, but the decc deck with a 20 ns maximum step still stopped at
   3.71 us at ss_cold and at 4.67 us in mismatch sample 1. The cause is not
   found, and those rows stay pending.
10. **The CSA loop bench lost its operating point at ss_hot** once it
   instantiated decc_sw (entry 5.8). One NAND node of the switch logic sits
   between two off switches in the reset phase. With rshunt = 1e12 (or
   1e15) on every node the operating point held, but the phase margin of the
   gain-code-0 cells at ff_hot read 59.4 deg (or -64.5 deg) against 86.8 deg
   without it, so rshunt spoils this loop measurement. The bench now retypes
   the pair at decc_sw's size (9.185 um), the one place where the value is
   written twice.

11. **The nulling dC misses the DECC at the MIM corners.** The decc and
   settle benches null each code with the MEMS at -Ceq_nom(k), but the MIM
   corner moves the storage pair by 10 % and the sensor model not at all. At
   ff_hot code 1023 left the CSA at 224 mV (the decc bench allows 100 mV),
   and the settle bench's gain-8 case drove the PGA 438 mV off its linear
   transfer. Both benches now scale the nulling dC by `mim_factor`, the
   kit's area factor of the corner (`cap_carea` over 1.5 fF/um^2), and the
   gain signal of the decc bench stays unscaled.
12. **The supply-ramp stops of entry 5.9 came from the level shifters'
   power-up state.** Until DVDD passes the NMOS threshold no pull-down of an
   ls_up latch conducts, and the latch was left to leakage. Saved waveforms
   (chain deck, tt) showed six latches with X and XB both at AVDD/2 from 1
   to 3.3 us, crossing at 3.1 to 3.2 us, where a reltol = 1e-3 run stopped.
   At ss_cold they settled with X high and XB near mid-rail, so D9 to D0 and
   their complements sat between the rails (0.02 to 0.97 V at AVDD = 1.1 V)
   and the tree nodes floated up to 0.36 V. With `set ngdebug` the failing
   step shows a NaN Newton solution, and ngspice then names the first node
   it checks (avdd, or vexc once AVDD is driven directly), so the node in
   the message is not the cause. 1 nF on each supply pin changed nothing.
   XMP1 of the latch now has half the strength of XMP2 (l = 2 um), so every
   shifter powers up as for a low input (Y low, YB high) at any ramp rate.
   The ls_up delay at ss_cold rises from 5.31 to 6.15 ns, against its 50 ns
   limit. A capacitive preset (2.4 fF from X to VSS and from XB to AVDD) also
   ran the decc bench through the ramp at ss_cold, but it acts only while
   AVDD ramps, and a 6.3 fF pair stopped the decc bench at tt at a code edge.

13. **With the ramp marked (entry 6.2), every decc run but one reaches the
   end.** In a whole sign-off run the decc bench finished at all four
   corners and in five of its six mismatch samples. Sample 5 stopped with "timestep too
   small" at 52.5 us, the tick-2 edge of period 4, where all ten code lines
   switch at once from 511 to 512 and every level of the tree changes its
   path. The cause is not found, and the mismatch row stays pending.
   (Section 7, entries 1 and 2: the edge is now marked, and sample 5 runs.)

## 6. Run time, third pass

The runs below were made at tt by hand from the chain deck that `signoff sim`
writes, with the counters of the kit notes, except S17 to S20, which are
whole `signoff sim` runs of the chain bench. S1 to S16 carry the analog clock
or the deck of their row, and none of them is a bench. Six to eight ngspice
runs shared the machine, so the seconds are loaded figures. The run table is
given below.

| run | deck | settings | result |
|---|---|---|---|
| S1 | chain at aad1896 | analog clock, reltol 1e-4 | hold 12 to 20 us: 3,577 iterations; periods 0 and 1: 6,831 and 7,266 iterations |
| S2 | as S1 | a stop at every tick | idle tick 114 iterations and 45 points; a tick with a phase edge 370 to 616 more |
| S3 | d_source clock | no edge marks | hold 245 iterations; Icarus reports time reversal at 24.252 us, stop at 24.253 us |
| S4 | as S3 | a stop at every tick | idle tick 10 iterations and 5 points; edges as in S2 |
| S5 | clock inside the cosimulated module | output delay 1 ns | time reversal at 24.252 and 28.252 us, stop at 28.253 us |
| S6 | as S5 | output delay 100 ns | stop at 20.253 us, the first output edge |
| S7 | as S3 | a zero source marking every clock edge | no reversal; periods 0 and 1: 4,104 and 4,591 iterations |
| S8 | chain at aad1896 | reltol 1e-3, 10 ns maximum step, latches saved | six ls_up latches at X = XB = AVDD/2 from 1 to 3.3 us, crossing at 3.1 to 3.2 us |
| S9 | as S8 | 100 ns maximum step | stop at 3.19 us |
| S10 | as S9 | ls_up latch with XMP2 twice as wide as XMP1 | passes 3.19 us, stops at 4.35 us (bias start-up) |
| S11 | as S10 | decoupled bias lines, 21.6 pF on AVDD and 2.4 pF on DVDD, or both | stop at 4.35 to 4.41 us |
| S12 | as S10, DECC removed | trap, itl4 60, gmin, abstol, chgtol, or 1 Gohm on the CMFB nodes | stop at 3.10 to 4.46 us |
| S13 | as S12 | maxord 1, rshunt 1e9, or 1 Gohm on the pga_sw nodes, on the csa_fb and top-level nodes, or on the bias, comparator and level-shifter nodes | runs through the ramp |
| S14 | as S10 | maxord 1 at reltol 1e-3 or 3e-4 | stop at 3.38 us; at 3e-4 period 0 costs 10,225 iterations |
| S15 | as S7 | xtrtol 14 or 20, or reltol 2e-4 | stop at 3.41, 2.78 and 4.31 us |
| S16 | as S7 | KLU | no progress past 50 ns; without the DECC the ramp takes 2,082 iterations; with only the PMOS half it stops at 1 ns at an internal node of string unit 1011 |
| S17 | chain bench | reltol 1e-4, d_source clock, every clock edge marked | to the end: 95,292 iterations, 29,579 points, 4,129 s; 4,745 to 5,132 iterations a period; residual 0.0037 fF, 164.26 uA, code 592 |
| S18 | as S17, ramp marked every 25 or 50 ns | reltol 1e-3 | ramp 4,985 or 2,862 iterations; periods 0 to 2 at 2,418 to 2,612 iterations |
| S19 | as S17, a stop at every tick of period 2 | reltol 1e-4 | idle tick 38 iterations and 19 points; ticks with edges 392 to 721 |
| S20 | chain bench as committed | reltol 1e-3, rising edges marked, ramp marked every 50 ns | every corner to the end (section 6 table below) |

1. **The analog clock was half of a period.** Each clock edge cost 57
   iterations (S2), 3,650 a period. A d_source clock costs 10 iterations a
   tick (S4), but Icarus ran ahead of the circuit at the first phase edge
   (S3). The cosimulation runs Icarus when a step is accepted, and when an
   accepted step spans an edge at which the logic's outputs change, d_cosim
   cuts the step back to the edge after Icarus has already passed it. A
   clock inside the cosimulated module fails the same way (S5, S6). A zero
   PWL source (VBRK) now puts a time point on every rising clock edge, the
   only edge the logic acts on, and no run has reported a reversal since
   (S7, S17, S20). The marks cost 28 iterations a tick (S19).
2. **A looser tolerance failed in the supply ramp, not in the periods.**
   With 100 ns steps the level shifters' latches (S8, entry 5.12) and then
   the bias start-up (S10) fell inside one accepted step, and no smaller step
   converged from the state accepted there. The stop moved or vanished with
   unrelated changes (S12, S13), as expected of a Newton solution that turns
   to NaN, so none of those changes is a fix. VRMP, a zero source in
   `tb/channel.sp`, marks the supply ramp every 50 ns, and the ramp then runs
   at reltol = 1e-3 at every corner (S18, S20) for about 700 more
   iterations. Backward Euler (maxord 1) also ran the ramp, at twice the cost
   of a period (S14).
3. **reltol = 1e-3 reproduces the chain at 1e-4.** S20 at tt against S17
   gives the same code in all 19 periods, PGA outputs within 0.04 mV at every
   read from period 4 on (within 4.4 mV of about 3 V in periods 0 to 3), a
   residual of 0.0038 against 0.0037 fF and 164.26 uA in both. The chain and
   the trim search run at 1e-3. The decc, settle and linearity benches keep
   1e-4, because their rows are read to 0.1 % or finer.
4. **KLU does not carry the string.** With the DECC halves alone (S16) KLU
   stops at an internal branch node of an rppd unit's r3_cmc model, so the
   string, not the tree, is the trouble. Every deck stays on SPARSE.
5. **The DECC block benches keep reltol = 1e-4.** A copy of the decc deck at
   1e-3 (tt) stopped at 52.5 us, the tick-2 edge where all ten code lines
   switch from 511 to 512, which mismatch sample 5 of the whole run at 1e-4
   also fails (entry 5.13). Section 7 moves the decc and linearity benches
   to 1e-3 with their code edges marked.
6. **The digital clock is checked against tolerance, not against the analog
   clock.** S20 reproduces S17, both with the digital clock. No analog-clock
   chain was run on the changed level shifter, so the bench conventions'
   condition for a digital clock is not shown. The last analog-clock run
   (section 4, old latch) gave code 591, 0.018 fF and 165.1 uA, and S20
   gives 592, 0.0038 fF and 164.3 uA. The one-step code difference is not
   traced to the clock or the latch. It stays in `signoff/pending`.
7. **The period is now the level shifters.** In S19 a tick with a phase edge
   puts most of its points 4 to 8 ns after the clock edge, where the shifters
   switch, at steps of about 40 ps. Fewer shifter events a period, or
   shifters whose edges need fewer points, are the remaining levers.

The costs of S20 are listed below. The search period is period 6 (68 to
76 us), counted by the bench itself.

| corner | ramp | reset hold | search period | whole chain | residual | analog current |
|---|---|---|---|---|---|---|
| tt | 2,862 iterations, 1,115 points, 144 s | 365 iterations, 175 points | 2,586 iterations, 717 points, 96 s | 50,875 iterations, 14,307 points, 1,937 s | 0.0038 fF | 164.3 uA |
| ss_cold | 3,024 iterations | 378 iterations | 2,604 iterations, 710 points, 106 s | 48,734 iterations, 13,902 points, 1,917 s | 0.044 fF | 126.1 uA |
| ss_hot | 2,901 iterations | 372 iterations | 2,379 iterations, 680 points, 82 s | 45,871 iterations, 13,473 points, 1,715 s | 0.036 fF | 160.0 uA |
| ff_hot | 2,803 iterations | 359 iterations | 2,652 iterations, 735 points, 108 s | 50,969 iterations, 14,457 points, 2,017 s | 0.016 fF | 216.0 uA |

## 7. Run time, fourth pass: CI's wall time

A whole CI run at fcde8df took 106 min (112 min in the landing run) against
its 90 min budget. signoff starts the chain last, after the decc, linearity
and settle runs, so those runs set when the chain starts. The runs below were
made at tt unless a corner is named. T1 to T11 ran by hand from the decks that
`signoff sim` wrote, with two to nine ngspice runs on the machine. T12 to T15
are `signoff sim` runs of the benches as committed.

| run | deck | settings | result |
|---|---|---|---|
| T1 | decc at fcde8df | reltol 1e-4, a stop every 8 us | 0 to 28 us: 6,758 iterations, 2,186 points; periods 1 to 6: 3,089 to 3,712 iterations and 907 to 1,082 points each |
| T2 | decc at fcde8df | reltol 1e-3, from 52.40 us stored | "timestep too small" at 52.5006 us, 0.6 ns into the code edge from 511 to 512; 3,198 points to there |
| T3 | as T2 | D9 edge 0.1 us later than D0 to D8 | stop at 52.5006 us |
| T4 | as T2 | D0 to D8 edges 0.1 us later than D9 | passes 52.5 us, stop at 52.6006 us |
| T5 | as T2 | 10 ns code edges | stop at 52.503 us |
| T6 | as T2 | gmin = 1e-10 | stop at 52.5006 us |
| T7 | as T2 | `set ngdebug` | every node NaN (ngspice names the first, avdd) |
| T8 | as T2 | a zero source marking every 0.1 ns for 10 ns from 52.5 us | passes, to 53 us in 12,000 iterations and 3,653 points |
| T9 | as T2 | marks every 25 ps for 3 ns from 52.5 us | passes, to 53 us in 12,218 iterations |
| T10 | linearity at fcde8df | reltol 1e-3 | "timestep too small" at 4.583 us, in the supply ramp, where the D9 shifter's latch flips inside a 7.6 ns step; the same with D9 following DVDD |
| T11 | chain at 23140ce | clock marks only on the 9 ticks a period where the logic's outputs change | "timestep too small" at 35.5049 us, 2.9 ns after the STB edge of period 1 |
| T12 | decc bench | reltol 1e-3, code edges marked (T8), tt and its six mismatch samples | all seven to the end; 22,994 to 23,322 iterations and 6,994 to 7,097 points a run (31,127 and 9,351 at 1e-4) |
| T13 | decc bench | as T12, ss_cold | to the end; 22,202 iterations, 6,866 points (30,279 and 9,122 at 1e-4) |
| T14 | linearity bench | reltol 1e-3, code set at 12 us with marks, tt and ss_cold | both to the end; 19,730 and 18,558 iterations, 5,635 and 5,455 points |
| T15 | linearity deck of T14 | a stop at 2 to 20 us | ramp 2,904 iterations and 1,116 points; the code edge at 12 us 854 iterations in 50 ns; hold 12.05 to 20 us 202 |
| T16 | `.ci/run` at 8359ac6 | the benches of T12 to T14 with their count stops, no other run on the machine | green, SIGNOFF OPEN, 21 of 23 rows; 5,464 s; 542 core-minutes; decc tt 21,087 iterations and 6,329 points |

1. **The code edge from 511 to 512 turned the Newton solution to NaN.** At
   reltol = 1e-3 (T2), as in mismatch sample 5 at 1e-4 (entry 5.13), the
   decc bench stopped 0.6 ns into the edge where the falling code lines D0 to
   D8 reach their level shifters (T3, T4). Slower edges or a larger gmin did
   not help (T5, T6), and the NaN reaches every node in the same iteration,
   so ngspice cannot name its source (T7). After the breakpoint at the edge
   the step grew to about 1 ns, and no smaller step converged from the state
   reached there, as in the supply ramp (entry 6.2).
2. **Marking the code edges fixes it.** A zero source (VCMK) puts a time
   point every 0.1 ns for 10 ns from each code change, so the shifters
   switch in short steps (T8, T9). The decc bench now runs at reltol = 1e-3
   with these marks. It reproduces the 1e-4 figures of the whole run at
   fcde8df. At tt the step is 0.250043 against 0.250045 fF, the range
   127.786 against 127.787 fF, the DNL 0.000286 LSB in both, the gain
   19.9493 against 19.9491 mV/fF and the fit residual 0.094 against 0.093
   steps. At ss_cold the step is 0.269749 against 0.269748 fF, the range
   137.858 against 137.857 fF and the DNL 0.000310 LSB in both (T12, T13).
   All six mismatch samples now run to the end, sample 5 included, with DNL
   0.028 to 0.034 LSB. A run takes a quarter fewer iterations and points.
   Its CPU time was 1,265 s against 1,635 s at ss_cold, and 1,619 s against
   1,705 s at tt, where nine runs shared the machine against eight.
3. **The linearity deck set its code inside the supply ramp.** D9 was a DC
   source at DVDD from t = 0, so its level shifter flipped partway up the
   ramp, inside one long step, and at reltol = 1e-3 that step turned to NaN
   (T10). The deck now sets code 512 at 12 us, after the ramp, with the same
   0.1 ns marks, and runs at 1e-3 (T14). nl_pct_fs is 0.04331 against
   0.04293 %FS at 1e-4 (tt) and 0.03147 against 0.03221 (ss_cold), and the
   gain is unchanged to 0.001 mV/fF. The logic holds code 512 from reset, so
   in the chain the D9 shifter does flip during the ramp; the chain's ramp
   carries it at 1e-3 at every corner (entry 6.3).
4. **The settle bench keeps reltol = 1e-4.** Its figure is the last time an
   error passes 0.1 % of a step, and no run at 1e-3 was made to compare it.
   Its first two runs start beside the linearity runs and end before them,
   so its length delays the chain little.
5. **Fewer clock marks break the chain.** Marking only the 9 ticks a period
   at which the logic's outputs change would save about 640 iterations a
   period, but the chain then stopped at the STB edge of period 1 (T11),
   which it passes with every tick marked. The chain keeps a mark on every
   rising clock edge.
6. **The block benches count their cost.** decc, settle and linearity now
   print `start_iter_per_us`, `start_points_per_us`, `iter_per_us`,
   `points_per_us` and `cpu_s_per_us`, from ngspice's counts at their first
   stored point and at their end. ngspice tests a stop condition only at
   stored points, so the first count falls at the deck's first stored time
   (20, 30 and 36 us), not at the end of the reset hold.
7. **A stop and resume changes the step sequence.** The committed decc deck
   stops at its first stored point to count, then resumes. At tt it took
   21,087 iterations and 6,329 points (T16) against 23,240 and 7,097 without
   the stop (T12), with the same step, range and DNL and a fit residual of
   0.095 against 0.094 steps.
8. **CI took 91 min, one over its budget.** In T16 the decc runs took 18 to
   21 min, linearity 15 to 17 and settle 17 to 19, and the chain's four runs
   started 37 min in instead of 53 to 62. They then took 50 to 53 min, with
   only the two last settle runs beside them, against 39 to 45 min at
   fcde8df. The chain made the same iterations as in S20, at about 62 ms
   each against 38 ms, so its CPU time, not its counts, grew. The three
   attempts on CI's wall time are the chain's clock, marks and tolerance
   (section 6, 106 min), fewer clock marks (T11, failed), and the block
   benches at reltol = 1e-3 (this section, 91 min). The chain started when
   the last two decc samples and the linearity runs ended, so shorter runs
   of those, or a cheaper chain period (fewer or cheaper level-shifter
   events, entry 6.7), are the levers left.

## 8. Run time, fifth pass: the whole specification in CI

The chain now carries the trim search with mismatch (row trim_residual, six
samples) and reads the residual at gain codes 31 and 0, so CI runs ten whole
channels. The runs below were made at tt unless a corner is named. V1 to V3
and V6 are `signoff sim` runs of the chain bench, V4 a copy of the V1 deck run
by hand, and V5 a short deck of one level shifter. Ten to eighteen ngspice
runs shared the 8 cores during V1 to V6, so their seconds are loaded figures
and only their counts compare. The run table is given below.

| run | deck | settings | result |
|---|---|---|---|
| V1 | chain bench, 188 us | trap, reltol 1e-3, ramp marked every 25 ns, code edges every 0.2 ns for 4 ns in every period, every rising clock edge marked | tt and six samples to the end; period 6 in 2,013 iterations and 570 points at tt (1,987 to 2,119 in the samples); 45,211 to 46,003 iterations a run |
| V2 | as V1 | ss_cold, ss_hot, ff_hot | all to the end; period 6 in 2,054, 2,049 and 2,050 iterations; 45,329 to 46,020 iterations a run |
| V3 | as V1 | clock marks only on the 9 ticks where the logic's outputs change, and the STB edge marked every 0.2 ns for 4 ns | period 6 in 2,079 iterations; reset hold 114 iterations fewer |
| V4 | V1's deck | a stop at every tick of period 6 | 2,471 iterations and 821 points a period; an idle tick 30 iterations and 15 points; the code tick 346 and 118; phase-edge ticks 140 to 248 and 37 to 58 |
| V5 | ls_up alone, 2 pF on Y and YB, trap at reltol 1e-3 | latch-node wiring 2 fF or 20 fF; input inverter at L = 0.13 or 1 um | four edges in 255, 287 and 261 points; delay 5.17, 5.44 and 5.07 ns |
| V6 | as V1, gear, to 172 us | the reference for the codes | tt, samples 3 to 6 and the three corners to 172 us; samples 1 and 2 stop with "timestep too small" at 91.505 and 83.505 us, at code edges |
| V7 | V1's deck by hand, to 85 or 101 us | the STB edge marked every 0.25 or 0.5 ns from 3 to 13 ns after the tick-30 clock edge | tt, samples 3 and 6 decide as gear (entry 8.5); period 6 in 2,165 iterations at 0.5 ns and 2,380 at 0.25 ns |

1. **Trap halves the cost of a period's edges.** At reltol 1e-3 with the
   code edges marked, trap takes a search period in 2,013 iterations against
   gear's 2,586 (S20), with the same final code at every corner and in every
   sample (entry 8.5). Its ramp needs the 25 ns marks (kit notes), which
   cost 4,950 iterations against gear's 2,862 with 50 ns marks. The whole
   chain, 188 us with the gain-0 reads, takes 45,211 iterations at tt against
   gear's 50,875 for 172 us.
2. **The marks are not where the iterations go.** Marking only the ticks at
   which the logic's outputs change (V3) saved 114 iterations in the reset
   hold, and the period then cost more, not less, because the STB edge
   needs its own dense marks (T11). In V1 an idle tick holds 5 time points
   (2, 12, 32, 72 and 152 ns after the tick starts), because the first step
   after a mark is a tenth of the step that the mark cut, and the step then
   doubles. The 23 idle ticks of period 6 hold 115 of its 494 stored points,
   the 8 phase-edge ticks 266 and the code tick 112. In V4 the stops at each
   tick add a breakpoint 2 ns before each clock mark, so there an idle tick
   restarts from 0.16 ns and costs 15 points.
3. **A phase edge costs 140 to 250 iterations, whatever the shifter.** In V4
   each phase-edge tick puts 15 points between the clock edge and the end of
   the level shifters' switching (3 to 8 ns after it) at 0.3 to 0.5 ns, then
   about 10 more while the step grows back to 100 ns, at about 4 Newton
   iterations a point. One level shifter alone needs about 30 points an edge
   (V5), and neither a slower latch nor a slower input stage changes that.
   The code tick is the dearest (346 iterations), because its 20 marks each
   restart the step at 20 ps.
4. **The 40 s aim is not met.** A search period costs 2,013 iterations at
   tt, so 40 s would need 20 ms an iteration, the cost of the DECC alone on
   KLU, which does not carry the chain through its ramp (entry 6.4). The
   three attempts recorded against the aim are the integration method
   (entry 8.1, 2,586 to 2,013 iterations), fewer clock marks (entry 8.2, no
   gain) and a level shifter whose edge needs fewer points (entry 8.3, no
   gain). The period's seconds on a quiet machine are in entry 8.10.
5. **Trap turned +20 to +24 mV comparator inputs into negative decisions.**
   The search's codes of V1 (trap) and V6 (gear) are listed below for the
   periods where they can differ. The final code is the same in all ten
   runs, but in three of the eight runs that gear carried through, trap
   decided a positive input negative. At tt and in sample 6 the read at
   code 592 in period 7 is +20.5 mV (trap) against +20.4 mV (gear), and in
   sample 3 the read at 588 in period 9 is +23.9 against +25.7 mV, yet trap
   moved the code down where gear moved it up. The search still ends on the
   same code because the check vote retests the other bound. The comparator
   bench on trap at reltol 1e-3 decides every case from 1 to 20 mV right,
   so the fault is trap's large steps across the STB edge inside the
   channel, not the comparator (section 9 shows the ringing). Marking the STB edge every 0.5 ns from 3 to
   13 ns after the tick-30 clock edge (V7) made trap decide as gear at tt
   and in samples 3 and 6, for 152 more iterations a period (2,165 against
   2,013). In the whole CI run with these marks, trap then stopped mismatch
   sample 5 with "timestep too small" at 171.753 us, 1 ns after the clock
   edge that starts tick 31 of period 18, where STB falls, while the other
   nine runs ended on V1's codes. The chain therefore runs without the STB
   marks, as in V1, and the wrong decisions stand in `signoff/pending`.
   Marks over both STB edges were not tried. Gear with the code marks of the
   chain (0.2 ns for 4 ns) stopped at a code edge in samples 1 and 2, where
   trap runs, so those two are compared with the gear runs of the review
   (R25), which ended at 592 and 595 with 0.1 ns marks for 10 ns.

| run | method | codes of periods 7 to 17 | final |
|---|---|---|---|
| tt | trap (V1) | 592 584 588 590 591 591 591 592 592 592 592 | 592 |
| tt | gear (V6) | 592 600 596 594 593 593 593 592 592 592 592 | 592 |
| sample 1 | trap | 592 600 596 594 593 593 593 592 592 592 592 | 592 |
| sample 1 | gear | 592 600, then stopped at 91.505 us | 592 in R25 |
| sample 2 | trap | 592 600 596 598 597 597 597 596 596 596 595 | 595 |
| sample 2 | gear | 592, then stopped at 83.505 us | 595 in R25 |
| sample 3 | trap | 592 584 588 586 587 587 587 588 588 588 588 | 588 |
| sample 3 | gear | 592 584 588 590 589 589 589 588 588 588 588 | 588 |
| sample 4 | trap | 592 600 596 594 595 595 595 596 596 596 595 | 595 |
| sample 4 | gear | 592 600 596 594 595 595 595 596 596 596 595 | 595 |
| sample 5 | trap | 592 584 588 590 591 591 591 590 590 590 590 | 590 |
| sample 5 | gear | 592 584 588 590 591 591 591 590 590 590 590 | 590 |
| sample 6 | trap | 592 584 588 590 591 591 591 592 592 592 592 | 592 |
| sample 6 | gear | 592 600 596 594 593 593 593 592 592 592 592 | 592 |
| ss_cold | trap | 592 584 588 586 587 587 587 586 586 586 586 | 586 |
| ss_cold | gear | 592 584 588 586 587 587 587 586 586 586 586 | 586 |
| ss_hot | trap | 592 584 588 586 587 587 587 586 586 586 586 | 586 |
| ss_hot | gear | 592 584 588 586 587 587 587 586 586 586 586 | 586 |
| ff_hot | trap | 592 600 596 598 599 599 599 600 600 600 599 | 599 |
| ff_hot | gear | 592 600 596 598 599 599 599 600 600 600 599 | 599 |

   Periods 0 to 6 hold 512, 512, 512, 768, 640, 576 and 608 in every run.
   The table is written by `scripts/search_codes.py` from the runs' chain.txt
   files. The codes of the CI run with the STB marks are compared with V6 in
   entry 8.9.
6. **The gain-0 residual carries the PGA's own offset.** In V1 sample 3 the
   output at gain 31 is 5.7 mV (0.036 fF) and at gain 0 it is -4.0 mV
   (0.20 fF, 0.82 step). Solving the two reads for an input residual and an
   output offset gives about 0.07 fF at the input and -5.4 mV at the PGA
   output, which the PGA's CDS leaves from its switch mismatch. The search
   trims at gain 31, where that offset is divided by 8, so the gain-0 figure
   sets `residual_steps` in every sample where the two differ. The worst
   sample (3) leaves 18 % margin on the 1 step limit.
7. **The DNL comes from one operating point.** The dnl deck solves decc_dac
   as the channel wires it with source stepping on KLU (70 to 90
   iterations, a few seconds). Newton from the zero guess fails and dynamic
   gmin stepping takes 3,500 to 4,000 iterations, and source stepping on
   SPARSE stalled at ss_cold. At reltol = 1e-6 the string nodes agree with
   the gmin-stepping solution within 31 nV (tt) and 19 nV (ss_cold), where
   1e-4 left 6 uV (0.0025 LSB). The transient fallback is switched off, so
   a failed operating point fails the run. In the decc bench the string
   sits up to 140 uV lower at mid-scale than in the dnl bench, which moves
   the decc bench's own INL (0.057 LSB against 0.0008) but not its step or
   range (0.01 %). Its cause was not traced.
8. **The tap settles from 0 into 513 in 3.16 us at ss_cold.** The tap bench
   drives decc_dac and decc_sw through the level shifters, with the inputs
   held at VOCM through 15 kOhm and 5 pF. Coming down from 1023 the path
   starts with full gate drive and settles in 1.15 us. Coming up from 0 the
   tap charges 1.25 V through PMOS switches near their threshold, at about
   0.5 V/us for 2.5 us, then settles with a time constant of about 0.15 us.
   One run by hand from 0 into 512 took 3.28 us (0.147 LSB at tick 15),
   over the 3.2 us budget. The search enters 512 only from 511, and a
   change from 0 into the PMOS half does not occur in the search, so the
   row's bench keeps the changes into 513 and the 512 case stands in
   `signoff/pending`. Mismatch of the tree's PMOS thresholds and the tap's
   wiring capacitance are not in the bench and would slow the ramp.

9. **The CI run repeats V1 and V2 exactly.** The chain runs of the CI run at
   813a0c7 took the same code and the same read in every period
   of every corner and sample as V1 and V2 (within 0.1 uV), with the same counts, so the
   codes of entry 8.5 are the CI run's. Their trim residual in steps is
   0.150, 0.270, 0.815, 0.181, 0.388 and 0.434 in samples 1 to 6.
10. **A period costs 57 s in CI and 66 s beside one other run.** In the CI
    run a search period at tt took 2,013 iterations in 57 s (28 ms an
    iteration) with eight chain runs on the 8 cores. The same deck, run by
    hand to 76 us with one other chain run on the machine, took 2,021
    iterations in 66 s (33 ms an iteration). Why an iteration cost more
    there than in CI was not traced. No quieter run was made. The ledger of
    the CI run is in the README, section 5.2.
11. **The chain at -20 fF stopped in the supply ramp.** `make trim-negative`
    (the chain deck with the mismatch at -20 fF, tt) stopped with "timestep
    too small" at 4.587 us, where DVDD passes about 0.5 V and the bias cell
    starts, the place where the ramp stopped before it was marked (entry
    6.2). With +20 fF every corner and sample passes it, so the 25 ns marks
    leave the ramp on trap without margin. The case stands in
    `signoff/pending`, and finer ramp marks or gear for the ramp alone were
    not tried.

## 9. Corner crossings and the analog-clock check

The short benches were run once at four crossings of the specification's
ranges (README, section 2), the DECC by its DC bench. Every row was met there
and no block was changed.
Among the crossings, fast transistors at 85 C and 3.0 V give the longest
ls_up delay (6.33 ns, against 5.95 ns at ss_cold_bcs and 6.15 ns at ss_cold)
and the least PGA phase margin (75.0 deg).

The chain's digital clock was then checked against an analog clock at tt. The
deck was the chain as run to 188 us with trap at reltol = 1e-3, the ramp
marked every 25 ns and the code edges every 0.2 ns for 4 ns. Its analog-clock
copy drops the d_source and the clock marks (VBRK), and feeds an adc_bridge
from a 4 MHz pulse at DVDD with 2 ns edges starting at 12 us, through 1 kOhm
and 5 fF. The pulse crosses DVDD/2 at 12.001 us and the bridge's 1 ns delay
puts the rising edges of dg_clk at 12.002 us and every 250 ns after, within
0.05 ns of the clock table. Nothing else was changed. The runs were made by
hand on a shared machine (load average 6 to 16), so their CPU seconds compare
only roughly.

| run | clock | method | result |
|---|---|---|---|
| U1 | digital | trap | to the end: code 592, 0.0046 fF, 164.32 uA; 45,211 iterations, 13,708 points, 2,584 s |
| U2 | analog | trap | "timestep too small" at 51.5054 us, 5 ns after the STB edge of period 3 (the search's first compare); 37,500 iterations, 7,849 points, 578 s |
| U3 | analog | gear | to the end: code 592, 0.0037 fF, 164.48 uA; 98,290 iterations, 33,317 points, 2,789 s |
| U4 | digital | gear | to 84.6 us with the comparator's nodes saved; 27,370 iterations, 8,599 points, 737 s |
| U5 | digital | gear | to the end: code 592, 0.0038 fF, 164.25 uA; 60,971 iterations, 18,118 points, 1,977 s |

The reads at tick 29.9 are listed below for U1, U3 and U5 (differential PGA
output in mV, and the code).

| period | U1 code | U1 | U3 code | U3 | U5 code | U5 |
|---|---|---|---|---|---|---|
| 0 | 512 | 2802.66 | 512 | 2798.87 | 512 | 2803.41 |
| 1 | 512 | 2852.33 | 512 | 2843.61 | 512 | 2855.43 |
| 2 | 512 | 2871.65 | 512 | 2863.15 | 512 | 2871.82 |
| 3 | 768 | -3187.80 | 768 | -3174.80 | 768 | -3186.58 |
| 4 | 640 | -1887.86 | 640 | -1887.70 | 640 | -1887.73 |
| 5 | 576 | 656.14 | 576 | 656.22 | 576 | 656.16 |
| 6 | 608 | -615.74 | 608 | -615.80 | 608 | -615.78 |
| 7 | 592 | 20.48 | 592 | 20.33 | 592 | 20.36 |
| 8 | 584 | 338.44 | 600 | -297.68 | 600 | -297.63 |
| 9 | 588 | 179.39 | 596 | -138.71 | 596 | -138.60 |
| 10 | 590 | 99.92 | 594 | -59.15 | 594 | -59.07 |
| 11 | 591 | 60.23 | 593 | -19.30 | 593 | -19.30 |
| 12 | 591 | 60.16 | 593 | -19.32 | 593 | -19.29 |
| 13 | 591 | 60.38 | 593 | -19.33 | 593 | -19.36 |
| 14 | 592 | 20.54 | 592 | 20.42 | 592 | 20.43 |
| 15 | 592 | 20.50 | 592 | 20.42 | 592 | 20.45 |
| 16 | 592 | 20.50 | 592 | 20.41 | 592 | 20.46 |
| 17 | 592 | 0.73 | 592 | 0.58 | 592 | 0.60 |
| 18 | 592 | 159.74 | 592 | 159.62 | 592 | 159.67 |
| 19 | 592 | 0.08 | 592 | 0.06 | 592 | 0.07 |
| 20 | 592 | 20.01 | 592 | 20.00 | 592 | 20.01 |

1. **The digital clock reproduces the analog clock on gear.** U5 and U3 hold
   the same code in every period, their reads agree within 0.11 mV from
   period 4 on, and they give 0.0038 against 0.0037 fF and 164.25 against
   164.48 uA. In periods 0 to 3 the PGA sits near its rails and the reads
   differ by up to 12 mV, which moves no decision. A search period cost
   2,760 iterations and 790 points with the digital clock against 4,438 and
   1,455 with the analog one (period 6), and the reset hold 365 iterations
   against 2,326. No Icarus error was printed in any run.
2. **Trap decided a +20 mV compare negative.** U1 holds code 592 in period 7
   with +20.5 mV at the comparator, and its next code is 584, where U3 and U5
   go to 600 with +20.3 mV. U4 shows why. On gear the StrongARM regenerates in
   steps of about 0.05 ns and OL falls, as the input asks. On trap the steps
   through the regeneration are about 0.3 ns, STB and the latch nodes
   alternate by 0.1 to 0.3 V from one point to the next, and the kickback
   swings the differential input to -24 mV at the instant the latch resolves,
   so OR falls instead. The search recovers through its final retest, and
   all three runs end at code 592. The error is the method's, not the
   clock's, because U4 and U5 use the digital clock. A chain on trap is
   therefore judged on the codes of every period against gear, not only on
   its final code.
3. **Trap with the analog clock stopped at the first compare.** U2 passed
   the ramp and three periods and stopped at the STB edge of period 3, where
   U1 passes with the digital clock. It took about 7,700 iterations a period
   there, against 4,300 on gear.
4. **The STB marks give trap gear's decisions.** With the STB edge marked
   every 0.5 ns from 3 to 13 ns after its clock edge (entry 8.5), the
   digital-clock chain on trap moves from 592 to 600 after period 7, as U3
   and U5 do, so that deck (V7), the chain on gear and the analog-clock
   chain on gear take the same codes at tt. The chain in CI no longer
   carries these marks, because V7 stopped mismatch sample 5 (entry 8.5),
   and its trap run at tt goes to 584 after period 7.

## 10. The drawn CSA core

The leaves csa_ota, csa_fb and decc_sw are drawn by `layout/*.py` and each
is signed off in its own configuration (`signoff/csa_ota.toml` and so on),
where Magic extracts it with capacitance only. The channel's configuration
then simulates the extracted leaves. The runs behind this section are
listed below. W1 to W3 are the leaves' own sign-off runs, and W4 to W13 are
`make bench` runs of the channel's benches on the extracted core from
commit 7b4c359 on, which added the layout keys (one corner each, up to ten
runs sharing the 8 cores). W7 to W9 and W13 carry the fixes of entries 3
and 4.

| run | bench | corner | setting | result |
|---|---|---|---|---|
| W1 | csa_ota.toml, whole | all four | | DRC clean, LVS matched, A0 85.9 to 88.1 dB |
| W2 | csa_fb.toml, whole | all four | Cf drawn at 9.00 um | DRC clean, LVS matched, Cf 112.8 to 137.1 fF, halves equal |
| W3 | decc_sw.toml, whole | all four | pair drawn at 9.16 um | DRC clean, LVS matched, 115.4 to 140.6 fF a half, fault caught |
| W4 | chain | tt | as in CI | code 592, 0.0102 fF; period 6 in 2,006 iterations and 570 points; 45,017 iterations in all |
| W5 | decc | tt | ramp marked every 50 ns | "timestep too small" at 4.531 us, node avdd |
| W6 | linearity | tt | as W5 | "timestep too small" at 4.532 us, node avdd |
| W7 | decc, linearity | tt | ramp also marked every 25 ns, stopped at 14 us | both through the ramp; 5,173 and 6,293 iterations |
| W8 | decc | all four | as W7, to the end | step 0.2298 to 0.2695 fF, range 117.4 to 137.7 fF |
| W9 | linearity | all four | as W7, to the end | 0.032 to 0.071 % FS |
| W10 | settle | ss_hot, ss_cold | as committed | 1.267 and 1.216 us |
| W11 | tap | ss_cold | as committed | 3.154 us |
| W12 | csa_loop | ss_cold | 1 F injection | 51.7 deg at 0.63 MHz |
| W13 | csa_loop | all four | 1 uF injection, extracted and `--schematic` | 85.9 to 87.0 deg, and 86.0 to 87.1 deg |
| W14 | `.ci/run` at cbeeeb9 | whole | red: chain tt_sample_5 "timestep too small" at 4.584 us (node avdd); every other row met |
| W15 | chain deck of W14's sample 5, to 8 us | tt, sample 5 | as W14, or 10 ns marks from 3.5 to 6.5 us, 5 ns from 4 to 5.5 us, or 12.5 ns over the whole ramp | stop at 4.584 us; the three others pass, 5,958, 5,632 and 6,470 iterations to 8 us |
| W16 | chain deck of W14 at tt with -20 fF, to 8 us | tt | as W14, or 10 ns marks from 3.5 to 6.5 us | both pass (3,492 and 5,879 iterations) |
| W17 | `.ci/run` at e21a7f8 | whole, stopped after the first wave | the ramp marked every 10 ns from 3 to 7 us: tt, ss_cold, ss_hot, samples 3 and 4 to the end; ff_hot and samples 1, 2 and 6 "timestep too small" at 99.504, 67.505, 115.506 and 27.505 us, 2 to 4 ns after the clock edge that raises STB (tick 30; entry 8) |
| W18 | `.ci/run` at 8549bd9 | whole | code edges marked every 0.1 ns for 10 ns | nine chain runs to the end (residual_steps up to 0.807); sample 5 "timestep too small" at 179.753 us, 1 ns after the clock edge that lowers STB (tick 31) at the end of period 19 |
| W19 | chain, `signoff sim`, ten runs | all four and six samples | as W18, and the STB fall marked every 0.1 ns for 10 ns; twelve runs on the 8 cores | period 6 at tt in 3,125 iterations and 1,015 points; ss_hot "timestep too small" at 91.5054 us, 3.4 ns after an STB rise ("cause unrecorded"); stopped by hand at about 100 us |
| W20 | chain, `signoff sim`, ten runs | all four and six samples | W17's deck with itl4 = 50 | sample 6 "timestep too small" at 27.505 us, as in W17; stopped by hand |
| W21 | W20's sample 6 deck by hand, to 29 us | tt, sample 6 | the same file three times; W17's deck; the same deck with other saved vectors and a stop at 29 us; and with xmu = 0.45, 0.4, gear or the STB edges marked | the same file stops at 27.505 us in all three runs, with the same counts; every other deck passes 27.5 us |
| W22 | chain, `signoff sim`, ten runs | all four and six samples | W17's deck with xmu = 0.4 | six runs to the end; ff_hot and samples 1, 2 and 4 "timestep too small" ("cause unrecorded", a step of 1.25e-19 s) at 67.504, 51.505, 147.504 and 75.505 us, each 2 to 3.5 ns after an STB rise; period 6 at tt in 2,004 iterations |
| W23 | chain, `signoff sim`, ten runs | all four and six samples | W17's deck with both STB edges marked every 0.25 ns, for 8 ns from the rise and 5 ns from the fall | all ten to the end: codes 592 (tt), 586, 586, 599 and 586 to 594 in the samples; residual_steps up to 0.744 (sample 3); period 6 at tt in 2,449 iterations and 767 points, 2,423 to 2,497 elsewhere; 57,495 to 58,472 iterations a run |
| W24 | `.ci/run` at 5b75261 | whole | W23's chain deck | green, 3,930 s: the three leaf configurations SIGNOFF PASS, the channel SIGNOFF OPEN with 23 of 24 rows met (the model's pending); the chain runs repeat W23's counts exactly; 495 core-minutes |

1. **The feedback and storage capacitors came out large.** Magic extracts
   about 0.66 fF from each MIM's top plate to the Metal5 rim of its own
   bottom plate, and the plate tabs add more, so Cf drawn at 9.08 um read
   127.1 fF at tt and 139.5 fF at ss_hot, above the 138 fF bound of its row,
   and a storage half drawn at 9.185 um read 141.4 fF at ss_hot against
   141 fF. This part of the wiring does not follow the MIM corner. Cf is now
   drawn at 9.00 um (124.9 fF at tt with its wiring) and the storage halves
   at 9.16 um (128.0 fF at tt). Both bands are the kit's MIM spread of
   +-10 % around the design value, so their margins are under 1 fF at the
   MIM corners whatever the layout. The csa_loop bench retypes the pair at
   the new size.
2. **The CSA input pair's wiring was unequal.** In the first placement INP
   carried about 1.7 fF more wiring than INN. In the cross-quad's second row
   the FP, FN, INP and INN tracks now run in swapped order, and VSS shield
   tracks run above and below the gate tracks. INP and INN now carry 15.24
   and 14.89 fF, FP and FN 21.27 and 21.30 fF. The refresh nodes of the CMFB
   (AP and AN) still differ, 13.8 against 11.6 fF, and carry only the common
   mode.
3. **The decc and linearity decks stopped in the supply ramp on the extracted
   core** (W5, W6), at tt, where they had passed on the schematic. The stop
   falls where the bias cell starts, as in the -20 fF chain (entry 8.11).
   Both decks now carry the chain's second set of ramp marks, so their ramp
   is marked every 25 ns (W7), and every corner runs to the end (W8, W9) at
   the cost per microsecond of the CI run at 813a0c7 (decc 279 against 283
   iterations a microsecond at tt).
4. **The CSA loop bench read 51.7 deg at ss_cold on the extracted core**
   (W12), in the transfer phase at gain code 31 with the PGA's summing node
   held. Its loop gain was ragged above 20 kHz, with jumps of hundreds of
   degrees, while one copy of the same harness alone gave 89.95 deg at
   0.88 MHz. Eight harnesses with 1 F injection capacitors and 1 GH
   inductors in one matrix lost the AC solution's accuracy. With 1 uF
   injection and hold capacitors the eight copies give the lone copy's
   figure (89.95 deg). The worst margin at each corner is then 85.9 to
   87.0 deg on the extracted core and 86.0 to 87.1 deg on the schematic as
   drawn (W13).
5. **The OTA's rows were drawn in a narrower cell.** The tail XM0 is drawn
   with two 8 um fingers and each PMOS source XMP1 and XMP2 with three, so
   that their rows keep the 8 um height of the others. The schematic carries
   the same fingers, and its A0 went from 87.92 to 87.66 dB at tt.
6. **Lone Metal4 pads broke DRC** (M4.d, minimum area) where the OTA's
   Metal3-to-Metal5 stacks reach its MIM plates. Each pad now carries a
   Metal4 box of the minimum area.
7. **Mismatch sample 5 of the chain stopped in the supply ramp on the
   extracted core** (W14), at 4.584 us, where the bias cell starts, on trap
   with the ramp marked every 25 ns. The first CI run with the drawn core was
   red for this alone. The same deck passes with 10 ns marks over the start
   (W15), and the -20 fF chain, which stopped there on the schematic (entry
   8.11), passes both with and without them on the extracted core (W16), so
   the stop comes and goes with small changes of the circuit. The chain,
   decc and linearity decks now carry a third zero source (VRMP3) with a
   time point every 10 ns from 3 to 7 us, which covers the bias start at
   every corner. It costs about 2,400 iterations a run (W16), about one
   search period.
8. **The start marks moved the chain's stops to the strobe edges** (W17).
   With only the ramp changed, four of the eight runs of the first wave
   stopped 2 to 4 ns after the clock edge that raises STB (tick 30), where
   the same deck had passed before. They were first read as code edges,
   and the chain's code edges were marked every 0.1 ns for 10 ns (W18),
   which moved the stops without reaching them. Gear had stopped two
   samples at the same edge on the schematic (entry 8.5, run V6, at 83.505
   and 91.505 us, also tick 30). The code marks are back to every 0.2 ns
   for 4 ns, which ran every corner and sample through every code edge on
   the schematic (V1) and on the drawn core (W14).
9. **Every stop on the drawn core after W14 fell at a strobe edge, and it
   was not trap's ringing.** W18 stopped sample 5 at an STB fall, W19 (the
   fall marked) stopped ss_hot at an STB rise, W20 (itl4 = 50) stopped
   sample 6 where W17 had, and W22 stopped four runs at STB rises. W21
   reran W20's sample 6 deck: the same file stops at 27.505 us every time,
   with the same counts, so a run is repeatable, but the same deck with
   other saved vectors and a later stop passes, so whether a run stops at
   an edge turns on changes that do not touch the circuit. In the passing
   copy the nodes that the strobe edge moves (the logic pin lg_stb, the
   level shifter's output STB, the comparator's OL and its output lg_cmp)
   swing by 5 to 20 mV from one point to the next for tens of points after
   the edge, at steps of 0.1 to 2 ns on nodes whose own time constants are
   picoseconds: trap's ringing. With xmu = 0.4 (ngspice's weight of trap's
   two points, 0.5 being the plain rule) that swing is gone within about
   eight points, and W20's stopping deck passes with xmu = 0.45, but the
   whole chain with xmu = 0.4 stopped four of ten runs at STB rises (W22).
   Each stop ends with Newton failing at the smallest step ngspice allows
   (1e-18 s, then 1.25e-19 s) and names no node, so the solution it starts
   from is already lost by then; the comparator decides 1 to 2 ns after
   its STB input rises and resets about 1 ns after it falls, inside one
   step of the unmarked deck.
10. **Both strobe edges are now marked.** The chain carries a fourth zero
   source (VSMK) with a time point every 0.25 ns for 8 ns from the clock
   edge that raises STB and for 5 ns from the one that lowers it, in every
   period, on plain trap at reltol 1e-3, with the code edges marked every
   0.2 ns for 4 ns as before W18. All ten runs of W23 ran to the end. The
   54 marks cost about 445 iterations a period (2,449 against 2,004 in
   W22 at tt), so a whole chain takes about 58,000 iterations against
   45,000 before. The marks also settle entry 8.5's finding on the drawn
   core: in the ten runs of W23 every code move of the binary search
   (periods 3 to 10) has the sign of the read before it wherever that read
   is 5 mV or more (`scripts/search_codes.py`, read run by run), the
   smallest such read being 12.1 mV; no gear run was made there.


## 11. The model of errors and noise

The model (`leycal/model.py`) is run by the command bench `model`
(`leycal/model_bench.py`) at each corner. The bench runs three decks of its
own with the corner's header and cells: the DC operating point of decc_dac
(`tb/dnl.sp`), the channel's `.noise` in the transfer phase (`tb/noise.sp`)
and a 51.5 us transient of the transfer (`tb/model.sp`, 6.4 CDS periods).
It reads Cf, the storage pair and the cancel capacitors from the extracted
csa_fb, csa_ota and decc_sw, and the PGA's capacitors from pga_sw. The runs
behind this section are listed below.

| run | what | corner | result |
|---|---|---|---|
| M1 | `signoff sim ... model`, first deck | tt | the transient ran to the end; the post failed on VEXC sampled at 20 us, the first stored point |
| M2 | M1's folder, read again | tt | slope error 0.36 % (g31 159.87 against 159.29 mV/fF, code 39.95 against 39.83 mV) |
| M3 | `signoff sim` with one configuration a corner, three at once | ss_cold, ss_hot, ff_hot | slope errors 1.48, 1.46 and 2.36 %, the code slope within 0.37 % |
| M4 | M2 and M3 read again with the input common-mode step | all four | slope errors 0.41, 0.37, 0.32 and 0.54 % |
| M5 | M1's transfer deck from an operating point at full supplies | tt | the same cost as the ramp: 945 s, 19,180 transient and 4,183 operating-point iterations |
| M6 | `make model-fault`: the model bench on a copy with the string fault applied, at 473f0fe | tt | dnl 0.988 LSB at code 701, inl 0.678 LSB, slope error 0.413 % (entry 4) |

1. **VEXC was sampled at the first stored point**, which ngspice places a
   little after 20 us, so the read failed as outside the waveform (M1).
   VEXC is now read in the middle of the first measured period.
2. **The model's signal slope missed the transistors' by 2.36 % at ff_hot**
   and by 1.5 % at ss_cold and ss_hot, in opposite directions, while its
   slope across code 512 stayed within 0.37 % (M3). The cancel capacitors
   are MIMs and follow the MIM corner (0.90 pF at bcs, 1.10 pF at wcs),
   while the sensor stays at 1 pF. The proof-mass step then moves both
   inputs by VEXC (Cs - Ccc) / Cin, +44 mV at ff_hot and -45 mV at the ss
   corners, and the sensor's charge scales with VEXC less that step. The
   DECC's charge is differential and does not see it. The model now
   carries the step, with Ccc read from the extracted csa_fb and Cin
   summed from the sensor, the pad, Ccc, the storage half, Cf and an
   estimated 0.3 pF of gate and wiring. The worst slope error is now
   0.54 % (M4). The step is also a property of the channel, so the
   datasheet gives the gain as measured, never from the plain equation.
3. **The transfer costs about 19,000 to 20,000 iterations a corner** (943
   to 979 s of CPU with three or four runs on the machine), against about
   17,000 planned. About 10,800 of them fall before 20 us, in the supply
   ramp and the settling period. A copy that starts from an operating
   point at full supplies took the same time (M5): the operating point
   needed dynamic gmin stepping (4,183 iterations), and the ramp's marks
   in `tb/channel.sp` (about 1,000 time points) remain whether the
   supplies ramp or not. The deck keeps the ramp, as every other channel
   deck does.

4. **The planted string fault, through the model** (run M6, `make
   model-fault` at tt on 473f0fe, by hand: the tree copied with
   `tests/faults/decc_dac_unit_half_width.patch` applied, string unit XR700
   at half width). Its figures against the same bench in the CI run at
   473f0fe are listed below. The fault puts a step of about 2 LSB at code
   701 and bends the transfer's INL to 0.68 LSB, and the search's
   population loses a little (0.18 % of searches more than one step off,
   the worst 1.42 steps), because only mismatches near code 701 see it.
   The model's slopes still agree with the transistors, since the model
   reads its taps from the same faulty string, and the stretch row
   decc_inl (at most 1 LSB) stays met; the binding row that catches the
   fault is decc_dnl on the DC bench (0.988 LSB against 0.5, at every
   corner), which the sign-off's faults group runs.

   | figure | without the fault | with it |
   |---|---|---|
   | dnl_lsb | 3.2e-06 | 0.988 (code 701) |
   | inl_lsb | 0.00081 | 0.678 |
   | step_ff, range_ff | 0.2499, 127.69 | 0.2499, 127.82 |
   | model_code_mv, transistor_code_mv (511 to 513) | 39.949, 39.828 | 39.911, 39.789 |
   | slope_err_pct | 0.413 | 0.413 |
   | share_over_one_step_pct | 0.12 | 0.18 |
   | residual_p99_steps, residual_max_steps | 0.856, 1.24 | 0.842, 1.42 |
   | noise_af_rthz, dr_db | 0.287, 73.4 | 0.287, 73.4 |

5. **CI's wall time depends on the machine it lands on.** One session ran
   on a machine of the same kind with a slower processor (2.0 GHz and 8 MB
   of last-level cache, against 2.45 GHz and 32 MB for the CI run at
   473f0fe). There a clean-clone CI run of an earlier commit spent 71 ms an
   iteration in the supply ramp of its chains with eight runs at once (33 ms
   in the CI run at 473f0fe), and its first wave of chains ran 69 to 76 min
   (31.5 to 34.5 min at 473f0fe); the tap bench at tt alone took 429 s of
   CPU for 3,718 iterations (270 s at 473f0fe, under load). Scaled by those
   counts, the ngspice work of one CI run is about 1,100 core-minutes on
   that machine, at least 137 min on 8 cores however it is packed, beyond
   CI's 120 min. That run was cut off by a restart and did not end. The
   chain's cost per period is the lever (entry 6 below); `ci_wall_time` in
   the pending list keeps the figure of the last whole run.
6. **KLU reuses the pivots of the unpowered circuit.** A copy of the chain
   deck at tt with `.options klu` was run by hand on the slower machine. It
   stopped with "timestep too small" at 3.64 us, in the bias start, after
   6,716 iterations in 190 s: 28 ms an iteration, against 71 ms for
   SPARSE's supply ramp in a CI run on the same machine with eight runs at
   once. The two did not run under the same load, so the ratio of about 2.5
   is rough. ngspice's
   source (src/maths/KLU/klusmp.c and the Newton loop in niiter.c) was read
   for the cause: KLU factors with the pivot order found at the first time
   point, where the supplies are at 0 V, and refactors with that order
   (klu_refactor) until the matrix is exactly singular; it does not reorder
   when the pivots grow poor as devices turn on. That fits every earlier
   find: KLU failed the supply ramp of every deck with the string (entries
   4.3 and 6.4), and it ran decc_dac alone with DC supplies and gave the
   same results as SPARSE. A chain that ramps on SPARSE and hands its state
   at full supplies to a KLU run of the periods, or a KLU run that starts
   from a DC operating point at full supplies, could cut the period's cost
   by more than half. Neither has been run; the change would be judged on
   the search's codes at every corner and sample against SPARSE's.
7. **Two of the model bench's inputs fall short of what the row needs**
   (found by reading `tb/model.sp` and `leycal/model_bench.py` again after
   the CI run at 473f0fe). The transistors' slope at gain code 0 is read in
   period 4, the first after the gain pins fall from code 31, where the
   chain's output drifts after a gain change (R33); without mismatch the
   gain-0 error equals the gain-31 error at every corner (0.41 % against
   0.41 % at tt), so the drift does not show there, but the read should
   move to a period after the output has settled once R33 is mended. The
   comparator's offset and noise are constants from the first cut's
   comparator bench and an estimate, not from a block run that CI makes at
   the corner. Both stand in the pending list (`model_g0_read`,
   `model_comparator_params`).
