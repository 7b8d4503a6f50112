.. ---------------------------------------------------------------------------
.. design_review.rst            review findings on the Leycal plan
.. ---------------------------------------------------------------------------

===========================
Leycal design review record
===========================

1. Findings
===========

The plan was broken by working concrete cases through it by hand, before any
circuit existed. Each finding that held is listed in the table below with its
failing case, severity, the fix carried into the design, and the test or run
that covers it. R1 to R7 come from the first review of the plan, C1 to C4 from
the second, R8 to R13 from a reading of the first cut as a netlist and its
runs at tt, R14 to R16 from a second reading of the changed plan, and R17 to
R26 from a review of the whole-channel landing, its decks and its CI record.
C6 records a sizing choice made against the margin aim of that review. R27
to R34 come from a review of the drawn-core landing, which also ran the chain
at mismatch seeds beyond CI's six. R30 is repaired in the pending list and
the README. R27 to R29 and R31 to R34 are repaired in the next change of the
channel, so their fix column says what is planned and their cover column
names the pending row that holds them open until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The proof-mass step lifted both inputs by 0.54 V, so the sensor saw
       1.96 V instead of 2.5 V and the CSA gain was 15.7 mV/fF, 28 % below
       the transfer equation.
     - High
     - A 1 pF cancel capacitor on each input, driven by PMB in antiphase. The
       model and the noise estimate take the gain from a bench with a known
       dC.
     - ``chain.gain_mv_per_ff``, ``decc.gain_mv_per_ff`` and
       ``noise.gain_mv_per_ff``, each measured with a known dC; row
       ``model_agreement``, the model's slopes at gain codes 31 and 0 and
       across code 512 against a transient with a known dC at every corner.
   * - R2
     - A single-ended DECC put Coff*(VREF - TAP) into the common-mode sum and
       bowed Ceq(k) by 7 to 9 steps, unseen at dC = 0.
     - High
     - Differential DECC, two 128 fF halves swapping between TAP and VREF;
       the search half step comes from VREF1.
     - ``decc`` bench with nulled codes; row ``decc_inl`` (model bench).
   * - R3
     - With dC = 0 the decc bench asked the CSA for 1.28 V a side at codes 0
       and 1023 and read a wrong DNL and range.
     - High
     - Each measured code is nulled by the MEMS with dC = -Ceq_nom(k); every
       tap is then scaled by the measured charge factor.
     - Rows ``decc_step``, ``decc_range``, ``decc_dnl``,
       ``decc_dnl_mismatch``; ``decc.worst_null_mv`` prints the largest CSA
       output at a measured code.
   * - R4
     - PH1 fell one tick after PH1A, so 54 to 64 % of the reset kT/C stayed
       uncancelled.
     - High
     - PH1 falls six ticks (1.5 us) after PH1A; the noise estimate carries
       the leak term exp(-t_gap/tau).
     - Phase table in the logic bench (``logic.failures``);
       ``noise.reset_leak_af_rthz``.
   * - R5
     - The PGA sample and the DECC tap switch shared the PH1 edge, so a
       skew could put 2.2 steps of tap injection before the sample.
     - Medium
     - The DECC switches open on PH1D, one tick after PH1.
     - Phase table in the logic bench; ``decc`` transient codes.
   * - R6
     - CI and the DECC bench did not fit the time budget (45 to 72 min).
     - Medium
     - DECC figures from one DC sweep and a transient at four codes; block
       benches kept short; the whole channel within 10 min.
     - Run times recorded in the README, section 5.
   * - R7
     - One compare per SAR bit carries 0.3 step rms of noise, so a wrong LSB
       left 1 to 1.5 steps in 1 to 2.5 % of parts.
     - Medium
     - Bit 0 by a majority of three compares (and C3 below).
     - ``logic.noisy_over_one_step_pct`` from a seeded noisy comparator model
       (recorded, no gate).
   * - C1
     - A PGA reset that shorts Cfb leaves the PGA OTA offset at the output
       unamplified, 1.2 steps at gain 1 after a search at gain 8.
     - High
     - In PH1 Cfb's output plate goes to VOCM and a separate switch closes
       the OTA loop, so Cfb and Cin store the offset.
     - ``trim`` checks k* and k*+1 at gain codes 31 and 0 and reports the
       worse.
   * - C2
     - A DNL taken from one .op selects one code through the tree, so a
       swapped pair of decoder bits passes every row.
     - High
     - Every code is mapped to the string node that the tree connects to TAP
       by a switch-level trace of the flattened channel (R8), and DNL is
       taken from those nodes; ``make trim-negative`` runs -20 fF as well
       (R13). A SPICE DC sweep through the tree took 6 to 15 s a code and was
       not used.
     - ``decc.dnl_lsb`` and ``decc.codes_misrouted``; ``tests/test_decoder.py``
       shows that swapped code lines misroute codes.
   * - C3
     - The final code is bounded by the tests of k and k+1, and one of them
       was decided by a single compare at a higher bit.
     - Medium
     - After the bit-0 vote the other bound is tested again by a majority of
       three and the code moves one step where it fails.
     - ``logic.noisy_over_one_step_pct``: 0.30 % with the retest against
       1.20 % without it (2,000 seeded searches, ``make logic-bench`` and a
       copy of the logic without the retest).
   * - C4
     - A 60 fF step at gain 8 saturates the PGA, which drops most of the
       CSA's load and makes settling read 2.7 times fast.
     - High
     - The settle bench runs 60 fF at gain 1 and 10 fF at gain 8 and reports
       the longer time (R15).
     - ``settle.t_gain1_us``, ``settle.t_gain8_us``, row ``csa_settling``.
   * - R8
     - ``leycal_afe`` connected the DB9..DB0 ports of decc_dac to nets that
       nothing drove, so half of every tree level and two root gates hung on
       ``rshunt`` and the tap was not the code's tap.
     - High
     - The complements D9B..D0B of the level shifters drive the DB ports.
       The decoder trace runs on the flattened channel and fails when a tree
       gate is not driven by a level-shifter output.
     - ``tests/test_decoder.py`` applies the undriven wiring to a copy of
       the channel and sees the trace fail; ``decc.codes_misrouted``.
   * - R9
     - DNL came from string node voltages through a map traced on the leaf's
       text, and the four-code fit kept only its slope, so R8 passed.
     - High
     - The map is traced through the channel as wired, the charge is
       measured at codes 0, 511, 512, 513 and 1023, and the fit residual is
       printed.
     - ``decc.fit_residual_steps``, ``decc.dnl_lsb``, rows ``decc_step``,
       ``decc_range`` and ``decc_dnl``.
   * - R10
     - The settle bench held PH2 for 12 us at code 512, where no far plate
       moves.
     - Medium
     - The bench runs in the channel's phases at code 1023 with its nulling
       dC, so both far plates swing, and holds PH2 8 us longer.
     - Row ``csa_settling``; ``tests/test_settle.py``.
   * - R11
     - The storage pair was 129.5 fF (9.24 um with the kit's perimeter
       term) while two benches retyped 9.18 um.
     - Medium
     - 9.185 um from the area and perimeter terms (128.0 fF); the noise
       bench instantiates decc_sw. The csa_loop bench retypes 9.185 um,
       because an instance lost its operating point at ss_hot.
     - ``noise.in_af_rthz``, ``csa_loop.pm_deg``; design notes, entry 5.8.
   * - R12
     - The whole channel took about 3 h of CPU at tt, 500 s a period.
     - High
     - The chain restores ngspice's trtol of 7 that XSPICE lowers to 1,
       ramps VEXC after AVDD and prints its own counts. Its clock is a
       d_source whose rising edges a zero source marks, the supply ramp is
       marked every 50 ns, and it runs at reltol = 1e-3, which reproduces a
       run at 1e-4. KLU does not carry the string (design notes, sections 4
       and 6).
     - ``chain.period_iter``, ``chain.period_points``,
       ``chain.period_cpu_s``; design notes, section 6 (runs S17 and S20).
   * - R13
     - CI searched twelve times in the trim bench (+20 and -20 fF at six
       mismatch samples).
     - Medium
     - +20 fF in CI; ``make trim-negative`` runs -20 fF.
     - ``tests/test_trim.py``; CI wall time.
   * - R14
     - A settling time taken before the read instant can never exceed
       3.225 us, so a slow CSA would pass the 4 us row.
     - Medium
     - ``t_us`` is the last time the error exceeds 0.1 % over the whole
       hold, and the bench gives no value if the output never settles.
     - ``tests/test_settle.py``; ``settle.err_pct_at_read`` as a second
       figure.
   * - R15
     - At gain 8 a 60 fF step clips the PGA, which unloads the CSA.
     - Medium
     - Two cases, gain 8 with +10 fF and gain 1 with +60 fF; the bench fails
       if the PGA leaves its linear range.
     - ``settle.pga_err_gain8_pct``, ``settle.pga_headroom_gain8_v``;
       ``tests/test_settle.py``.
   * - R16
     - CI carries about 270 DECC-bearing periods, 37 core-hours at 500 s a
       period.
     - High
     - A period is budgeted at 100 s and its counts are recorded in every
       chain run. A search period now takes about 2,600 iterations and
       96 s at tt with six other runs on the machine (157 s for the same
       iterations in the last CI run), and the chain runs in CI at every
       corner. The decc and linearity benches run at reltol = 1e-3 with
       their code edges marked, and every DECC bench prints its counts. CI
       took 91 min (542 core-minutes), one over its 90 min budget, which
       stays pending; the trim bench's six searches stay cut (README,
       section 5; design notes, section 7).
     - ``chain.period_iter``, ``decc.iter_per_us``,
       ``linearity.iter_per_us``, ``settle.iter_per_us``; CI core-minutes in
       the README.
   * - C5
     - The PGA ran open loop from tick 15 to tick 17, because Cf reached the
       output only on PH2; its outputs ran toward a rail every period.
     - Medium
     - Cf's output switches close on PH1B, when the PGA takes its
       reference.
     - ``settle.pga_headroom_gain8_v``; design notes, entry 4.7.
   * - R17
     - CI took 91 min on 8 cores (542 core-minutes) with the trim bench cut
       at 1 min. The six trim searches with mismatch, the model bench and
       the extracted core would add about 330 core-minutes, past the 90 min
       budget and beyond any 2-core machine.
     - High
     - DNL from a DC bench (R23), the trim rows read from the chain (R18),
       the whole-channel rows started first (R21), and a cheaper search
       period (trap, marks, R25 and R26).
     - The ledger of the whole CI run in the README, section 5.
   * - R18
     - ``trim_residual`` was never measured. The trim bench paid a check
       deck of about 8 periods a sample after its search, and CI gave it
       1 min.
     - Medium
     - The chain carries the row in its six mismatch samples. The trim
       command bench and its check deck are gone, and ``make
       trim-negative`` runs the chain at -20 fF.
     - Row ``trim_residual`` (``chain.residual_steps``), six samples in CI.
   * - R19
     - At gain 0 the residual had no step of its own. Once done, the code is
       frozen and only the gain moves, so a gain-0 output read over the
       gain-31 step reads 8 times low (4 steps off read as 0.50).
     - High
     - After the gain-31 reads the gain pin falls to 0 at tick 2 of period
       19, the signal returns to 0 for V0 and to +1 fF for V1 in period 20
       (188 us in all). Each gain's residual is its own V0/(V1 - V0) in fF,
       and the worse one is divided by the step in fF.
     - ``tests/test_post.py`` (a gain-0 output 4 steps off must read 4
       steps); ``chain.residual_g0_ff``.
   * - R20
     - The search's reads sit half a step from the final read, because srch
       puts INP's half on VREF1. Pairing V0(k*) with Vs(k*+1) doubles the
       figure, and pairing it with Vs(k*-1) shrinks it by a third.
     - Medium
     - The step comes only from two srch-high reads of the search one code
       apart (the vote code and the check code), found from the saved code
       bits. No such pair fails the bench.
     - ``tests/test_post.py`` and ``tests/test_measure.py``, with the check
       above and below the vote code, and a search with no pair;
       ``chain.step_ff``, ``chain.step_codes``.
   * - R21
     - The chains set CI's wall time, not the total. Ten chain runs on 8
       cores run in two waves, and the chain rows came after decc,
       linearity and settle (37 min in).
     - High
     - The locked rows now list the whole-channel rows first, so signoff
       starts the ten chain runs before any other bench.
     - The chains' start and end times in the README's ledger.
   * - R22
     - A 2 MHz logic clock leaves the tap 2.5 us against its 3.2 us budget
       and the CSA 2.975 us.
     - Medium
     - The clock stays at 4 MHz.
     - Plan only; ``tap.t_us`` (row ``decc_tap_settling``) holds the
       3.2 us budget.
   * - R23
     - DNL with mismatch paid a 19-minute transient a sample for a DC
       figure.
     - Medium
     - A DC bench ``dnl`` takes every string node from one operating point
       of decc_dac as the channel wires it and maps all 1,024 codes through
       the traced tree. The decc bench keeps step, range and the fit
       residual at every corner and runs no samples. ``tb/decc.sp`` writes
       its nodes from a loop and shrank from 1,290 to 192 lines.
     - Rows ``decc_dnl`` and ``decc_dnl_mismatch`` (``dnl.dnl_lsb``);
       ``tests/test_dnl.py``.
   * - R24
     - The README's opening said that the whole channel could not run in CI
       and stopped at ss_cold, while its table showed ``function`` met at
       four corners.
     - Low
     - The README is written from the last whole CI run.
     - README, sections 2 and 5.
   * - R25
     - The whole channel with mismatch stopped with "timestep too small" at
       a code change (sample 1 at 60.50 us, sample 2 at 83.50 us).
     - High
     - A zero source marks every 0.2 ns for 4 ns from the clock edge that
       starts tick 2 of every period, where the code lines switch. The gain
       pin falls on the same edge, so the gain lines switch inside the
       marks too.
     - Row ``trim_residual`` in its six samples. On the drawn core the
       stop at 83.50 us was read again: it falls 3 ns after the clock edge
       that raises STB (tick 30), not at a code edge, and both STB edges
       are now marked every 0.25 ns (design notes, entries 10.8 to 10.10).
   * - R26
     - A looser tolerance can pass on the reads and still flip a decision:
       trap at reltol 2e-3 ended mismatch sample 1 at 591 where gear ends at
       592.
     - Medium
     - Every solver setting is judged on the search's codes at every corner
       and sample. Trap at reltol 1e-3 ended every run on gear's code but
       decided +20 to +24 mV negative in three of them on the schematic
       core. The chain on the drawn core marks both STB edges every
       0.25 ns; in its ten runs every binary-search move has the sign of
       the read before it (reads of 5 mV or more). No gear run of the chain
       on the drawn core was made.
     - Design notes, entries 8.5, 8.9 and 10.10; README, section 5.3.
   * - R27
     - The tap row measures 1023 to 513 and 0 to 513 (3.15 us at ss_cold),
       while 0 to 512 took 3.28 us. The search enters 512 from 511, and from
       513 when a vote fails, and 511 to 512 moves the PMOS subtree from
       code 1023's path to code 512's.
     - High
     - Planned: the tap bench takes the worst of 511 to 512, 513 to 512, 0 to
       512, 1023 to 513 and 0 to 513 with the CSA as its load, and the PMOS
       half is resized or the decoding folded about mid-scale until the worst
       case holds 30 % margin at ss_cold.
     - Pending rows ``decc_tap_512`` and ``tap_bench_load``.
   * - R28
     - The drawn core is three leaves, each extracted alone and joined in
       the channel by ideal wires, so no bench sees the coupling of INP and
       INN to PM, PMB, TAP and the phase lines.
     - Medium
     - Planned: the cell ``csa_core`` places and wires the three leaves,
       with INP and INN as a shielded matched pair, and is signed off and
       simulated extracted as one cell.
     - Pending row ``csa_core``.
   * - R29
     - ``cf_mismatch`` and ``storage_match`` read a mirror-symmetric
       netlist without mismatch and cannot fail, while 30 MIM mismatch
       samples gave up to 0.41 and 0.44 %.
     - Medium
     - Planned: the rows run with mismatch samples, or a mismatch row with a
       limit written from the step's error and the CSA's common-mode
       rejection stands beside them.
     - Pending row ``mim_mismatch_rows``; the model takes the 0.41 % Cf
       imbalance for its CMFB noise term.
   * - R30
     - Two pending reasons and README section 5.2 called 75 min CI's aim,
       while the specification aims at 30 min and the architecture's ledger
       at about 55 min.
     - Medium
     - Both pending reasons and the ledger state CI's time against 30 and
       55 min.
     - Pending rows ``ci_wall_time`` and ``ci_two_cores``; README,
       section 5.2.
   * - R31
     - ``csa_ota_a0`` reads A0 at zero swing in PH1 with the CMFB node held
       by an ideal source, while the need it cites holds over +-0.6 V a
       side.
     - Low
     - Planned: A0 also at +-0.6 V differential in PH2 with the
       switched-capacitor CMFB at ss_cold, the worst printed against
       80.1 dB.
     - Pending row ``csa_ota_a0_swing``; row ``nonlinearity`` covers the
       channel until then.
   * - R32
     - At mismatch seeds 12, 13 and 14 the chain ended 1.37, 1.24 and 2.39
       steps off, each at gain code 0, while every gain-31 residual stayed
       within 0.14 fF. CI's six samples hid it.
     - High
     - The lock judges ``trim_residual`` at mean plus 3 sigma of its six
       samples. Planned: the offset at gain code 0 is found and mended.
     - Pending row ``leycal:spec:trim_residual`` with its figure; the
       model's search population prints the share of searches more than one
       step off at gain code 31.
   * - R33
     - After the gain pin falls from 31 to 0 the PGA output drifts by about
       1 mV a period for several periods, inside the window of the chain's
       gain-0 reads.
     - High
     - Planned: the cause is found and shortened, and the gain-0 reads come
       after the output has settled to a tenth of a step.
     - Pending row ``leycal:spec:trim_residual``.
   * - R34
     - The logic passes the gain pin to the PGA combinationally once done,
       so a pin moved between ticks 15 and 30 corrupts that period.
     - Medium
     - Planned: the logic registers the gain at the period's start, and
       the logic bench moves the pin at every tick.
     - Pending row ``gain_pin_register``.
   * - C6
     - The DECC step and range keep 15 and 17 % margin at ff_hot, where the
       MIM corner takes 10 % off the storage pair, against an aim of 30 %.
       A pair of about 150 fF would centre both (step 0.293 fF, range
       150 fF nominal).
     - Low
     - None. The pair stays 2 x 128 fF, so the step stays the 0.25 fF that
       the channel's transfer, the benches' nulling and an integrator's code
       map use. Both rows hold over the kit's whole MIM spread, and the
       margin is set by that spread, not by a statistical tail. A 150 fF
       pair would add about 8 % to the storage kT/C term of the noise
       estimate and 44 fF to the CSA's 5.55 pF input, so noise and settling
       would not limit it.
     - Rows ``decc_step`` and ``decc_range`` at ff_hot.

