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
the second.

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
       ``model_agreement`` (pending, model not built).
   * - R2
     - A single-ended DECC put Coff*(VREF - TAP) into the common-mode sum and
       bowed Ceq(k) by 7 to 9 steps, unseen at dC = 0.
     - High
     - Differential DECC, two 128 fF halves swapping between TAP and VREF;
       the search half step comes from VREF1.
     - ``decc`` bench with nulled codes; row ``decc_inl`` (pending, model).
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
       by a switch-level trace of the decc_dac netlist, and DNL is taken from
       those nodes; the trim bench runs -20 fF as well as +20 fF. A SPICE DC
       sweep through the tree took 6 to 15 s a code and was not used.
     - ``decc.dnl_lsb`` and ``decc.codes_misrouted``; ``trim.residual_neg_*``
       (pending with the trim bench); ``tests/test_decoder.py`` shows a D3/D4
       swap misroutes codes 8 and 16.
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
     - The settle bench runs 60 fF at gain 1 and 7 fF at gain 8 and reports
       the longer time.
     - ``settle.t_gain1_us``, ``settle.t_gain8_us``, row ``csa_settling``.
