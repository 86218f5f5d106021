Design review
=============

The plan was read against the specification before design work, and again
later for a second set of cases. Each fault found is listed below with the
failing case, its severity, the fix and the test or run that covers it.
Results are from the schematic (estimated wire loads), in the sign-off run
of commit fbd302a in .ci/run, unless the entry names another run.

1. Faults in the plan
---------------------

The table below keeps the first review's findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - DR-1
     - Stacked triode pairs with vbp = 2 vref - vb: the PMOS is off at gain 2
       at slow_cold, HD2 near -22 dBc.
     - critical
     - One NMOS and one PMOS in parallel, balance servo on vbp.
     - thd at every corner: -33.8 dBc at slow_cold, -38.5 dBc or better
       elsewhere. balance_step: worst overshoot 0.8 %.
   * - DR-2
     - Mirror and tap poles missing from the compensation model.
     - serious
     - Mirror 32/0.5 um in weak inversion (pole above 400 MHz), the poles in
       the loop model of scripts/compensation.py.
     - gain1_loop, gain1_ac, gain1_step at slow_cold first: phase margin
       75 deg, peaking 0.51 dB, overshoot 8.7 %.
   * - DR-3
     - DC-coupled detector reads the output offset.
     - serious
     - 5 pF cap_cmim coupling, gate biased from vdet through rhigh.
     - top_test reading_error_pct at every corner. The recorded mismatch run
       of the detector bench (12 seeds) is listed as open.
   * - DR-4
     - Replica at a fixed density of five reads 14 % high at fast_hot.
     - serious
     - k = 8/3 and s = 1.18 chosen together from the weak-inversion law.
     - top_test at 0.2, 0.35 and 0.5 Vpp: within -3.5 % and +2.1 %.
   * - DR-5
     - NMOS follower with its body on VSS reads with slope 1/n.
     - critical
     - PMOS followers, each in its own n-well tied to its source.
     - top_test reading_error_pct, as DR-4.
   * - DR-6
     - THD limited by the element's body effect at slow_cold.
     - serious
     - Element NMOS in an isolated p-well with its body on vref.
     - thd, as DR-1. The isolated well in extraction and LVS is open until
       the core is drawn.
   * - DR-7
     - Detector budget over 8 % with slope 1 and a 100 MOhm meter.
     - serious
     - Fixed reading scale, meter of 1 GOhm or more, coupling divider
       budgeted.
     - top_test, as DR-4.
   * - DR-8
     - A 150 us run can't settle four readings.
     - serious
     - One amplitude a run, replica read at 80 to 88 us, detector switched
       at 90 us and read at 190 to 199 us, 200 us in all.
     - top_test run time, recorded in the README.
   * - DR-9
     - Loading on the eighth sclk edge lets long and double frames change
       the register.
     - serious
     - Register loads on the rising edge of csn after exactly eight bits
       with the key; rst_n clears it at once.
     - top_test drives a wrong-key frame first (wrong_key_ignored row:
       0.05 mV at most at the output). The logic bench with short, long and double
       frames is open.
   * - DR-10
     - Maximum gain sized at the wrong corner.
     - serious
     - slow_hot corner added, element sized for 4.4 there.
     - gain_max at every corner: 4.45 at slow_hot.
   * - DR-11
     - Gain-1 peaking fails at slow_cold at the gain-4 bandwidth point.
     - serious
     - Non-dominant poles kept to 17 deg at the crossover, Cff 0.4 pF.
     - gain1_ac, gain1_step, gain1_loop at slow_cold and every corner:
       peaking at most 0.74 dB, overshoot at most 8.7 %.
   * - DR-12
     - Detector needs a scale as well as k.
     - serious
     - s = 1.18 with k = 8/3, coupling capacitor 36 to 52 times the gate.
     - top_test, as DR-4.
   * - DR-13
     - CI time of the whole-circuit run underestimated.
     - serious
     - As DR-8. No planted fault reruns top_test.
     - CI and per-bench times, recorded in the README.
   * - DR-14
     - THD set by the element's inversion level, not only by balance.
     - serious
     - Element sized from THD at slow_cold first, hot gain from the PMOS.
     - thd at every corner, slow_cold first: -33.8 dBc.

2. Cases from the second review
-------------------------------

The cases below were each run on the schematic, and each entry says what
the run showed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1
     - Maximum gain, gain-4 bandwidth, gain-1 peaking and overshoot are set
       on the extracted core, but a configuration of kind models judges
       schematics, so they can pass without the layout.
     - serious
     - The drawn core's configuration of kind analog must hold all four rows
       at their locked limits at every corner, with the extracted core in
       the analog path.
     - Not built yet. The core is not drawn, and the rule stands in the
       layout entry of signoff/pending.
   * - 2
     - Balance servo rings at gains just above 1, and its bench names no Vb.
     - serious
     - balance_step runs at gains 1.003, 1.01, 1.03, 1.1, 2, 3 and at
       Vb = VDD, found at each corner, and prints the worst. A 0.1 pF
       capacitor from vbp to the midpoint bypasses the slow pole.
     - balance_step: worst overshoot 0.8 % (slow_cold, at gain 2). The
       loop's own phase margin, at least 69 deg at gains 1.003 to 3, was
       taken from a separate loop-gain run outside CI, since a step on Vb
       reaches the loop only through the slow pole at the lowest gains.
       Without the capacitor the loop was also stable (4.6 % at most),
       because the replica PMOS's own gate-drain capacitance bypasses the
       pole; a larger capacitor made gain 3 worse, so it is kept small.
   * - 3
     - The gain-2 setting depends on Vb through vref, and its benches leave
       Vb open.
     - serious
     - gain2_mc and top_test run at Vb = VDD. The follower's impedance is
       held under 75 Ohm at 1 MHz by a row of the project's own.
     - vref_impedance: 68 Ohm at slow_hot, 39 Ohm or less elsewhere.
       gain2_mismatch: -0.63 % to +0.94 % over 40 samples at slow_cold.
