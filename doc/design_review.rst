Design review
=============

The plan was read against the specification before design work, and again
later for a second set of cases. The first cut was then read by three
reviews that each hunted one kind of fault (stability over the whole
range, parasitics and linearity, the test mode with start-up), and the
change of amplifier structure that their findings led to was read once
more by a review that had no part in it. Each fault found is listed below
with the failing case, its severity, the fix and the test or run that
covers it.

The figures name their run. Two kinds of run are quoted:

- *extracted*: the core (``forvel_core``) drawn by ``layout/forvel_core.tcl``
  and extracted by ``signoff`` (capacitance only), in the analog path of
  schematic leaf blocks. This is what ``signoff run`` and ``signoff sim``
  simulate by default since the core was drawn.
- *schematic*: ``signoff sim ... --schematic``, the core's schematic
  without any wire load.

Unless an entry names another run, the figures come from ``signoff sim``
runs of this review on the circuits of commit 843ce80, or from the CI run
named in the README (``.ci/run`` on a clean clone, commit 5497b15).

1. Faults in the plan
---------------------

The table below keeps the first review's findings, with the figures of
the current circuits.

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
     - thd at every corner, extracted, CI of 9c3c135: -34.9 dBc at
       slow_cold, -35.2 dBc at fast_cold, -36.2 dBc or better elsewhere.
       balance_step: no overshoot at any corner. Under mismatch the worst
       of 20 samples at slow_cold is -30.5 dBc (doc/failures.rst,
       entries 15 and 22).
   * - DR-2
     - Mirror and tap poles missing from the compensation model.
     - serious
     - Mirror 16/0.5 um in weak inversion, the poles in the loop model of
       scripts/compensation.py, and a pole at the M1 gate that cancels the
       closed-loop zeros of the mirror and the tap (doc/failures.rst,
       entry 13).
     - gain1_loop (schematic): phase margin 70.5 deg at slow_hot to
       97.2 deg at fast_cold. gain1_ac and gain1_step, extracted: peaking
       0.28 dB and overshoot 5.6 % at most over the five corners.
   * - DR-3
     - DC-coupled detector reads the output offset.
     - serious
     - 5 pF cap_cmim coupling, gate biased from vdet through rhigh.
     - top_test reading_error_pct at every corner, and the
       detector_mismatch row (10 fixed-seed samples at each of 200 and
       500 mVpp, typical only), CI of 5497b15: worst -2.53 % of 20.
   * - DR-4
     - Replica at a fixed density of five reads 14 % high at fast_hot.
     - serious
     - k = 8/3 and s = 1.18 chosen together from the weak-inversion law.
     - top_test at 0.2, 0.35 and 0.5 Vpp at five corners: CI of 5497b15, worst -3.52 % of 15 (fast_hot, 0.35 Vpp), range -3.52 to +2.22 %.
   * - DR-5
     - NMOS follower with its body on VSS reads with slope 1/n.
     - critical
     - PMOS followers, each in its own n-well tied to its source.
     - top_test reading_error_pct, as DR-4.
   * - DR-6
     - THD limited by the element's body effect at slow_cold.
     - serious
     - Element NMOS in an isolated p-well with its body on vref, drawn over
       nBuLay with a p-tap ring on vref inside an n-well ring on VDD.
     - thd, as DR-1. LVS of the drawn core matches the schematic with the
       element's body on vref, and the extracted netlist shows both
       element fingers with their body on vref. The planted fault
       layout_no_isolated_well (the well left out of the layout script)
       is caught by LVS.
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
       CI of 5497b15, at most 0.080 mV against 20 mV, fast_cold).
       logic_bench drives short, long, wrong-key and double frames
       (failures, CI), and the planted fault ctl_load_on_eighth_edge
       must be caught by it.
   * - DR-10
     - Maximum gain sized at the wrong corner.
     - serious
     - slow_hot corner added, element sized for 4.4 there.
     - gain_max at every corner, extracted: 4.70 at slow_hot (schematic
       4.64), 7.39 or more elsewhere, in the CI run of 9c3c135. The 4.7
       stretch figure is met by 0.003 on the extracted core only.
   * - DR-11
     - Gain-1 peaking fails at slow_cold at the gain-4 bandwidth point.
     - serious
     - The structure of DR-15: degenerated transconductors, the input
       pole, Cm 0.41 pF with Rm 2.6 kOhm, Cff 0.4 pF.
     - gain1_ac, gain1_step and bw_gain4, extracted, at the five corners:
       peaking 0.07 to 0.28 dB, overshoot 3.2 to 5.6 %, gain-4 bandwidth
       9.71 MHz at slow_hot.
   * - DR-12
     - Detector needs a scale as well as k.
     - serious
     - s = 1.18 with k = 8/3, coupling capacitor 36 to 52 times the gate.
     - top_test, as DR-4.
   * - DR-13
     - CI time of the whole-circuit run underestimated.
     - serious
     - As DR-8. No planted fault reruns top_test.
     - CI time and per-bench times, recorded in the README: CI of 5497b15 took 13 min 33 s on 8 cores; top_test is the longest run, 107 s.
   * - DR-14
     - THD set by the element's inversion level, not only by balance.
     - serious
     - Element sized from THD at slow_cold first, hot gain from the PMOS.
     - thd at every corner, slow_cold first: -34.4 dBc extracted.

2. Cases from the second review
-------------------------------

The cases below were each run on the schematic when they were found; the
last column gives what covers them now.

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
     - The drawn core's configuration of kind analog holds all four rows
       at their locked limits at every corner, with the extracted core in
       the analog path.
     - signoff/forvel_core.toml, in CI: SIGNOFF PASS (CI of 5497b15: DRC 0, LVS match, 7 of 7 rows, area 2729.1 um2). The
       core is the configuration's only cell; the other blocks of the path
       are schematics in the bench fixture.
   * - 2
     - Balance servo rings at gains just above 1, and its bench names no Vb.
     - serious
     - balance_step runs at gains 1.003, 1.01, 1.03, 1.1, 2, 3 and at
       Vb = VDD, found at each corner, and prints the worst. A 0.1 pF
       capacitor from vbp to the midpoint bypasses the slow pole.
     - balance_step, extracted: worst overshoot 3.05 % (fast_cold). The
       loop's own phase margin, at least 69 deg at gains 1.003 to 3, was
       taken from a separate loop-gain run on the first cut outside CI,
       since a step on Vb reaches the loop only through the slow pole at
       the lowest gains.
   * - 3
     - The gain-2 setting depends on Vb through vref, and its benches leave
       Vb open.
     - serious
     - gain2_mc and top_test run at Vb = VDD. The follower's impedance is
       held under 75 Ohm at 1 MHz by a row of the project's own.
     - vref_impedance and gain2_mismatch in CI: CI of 5497b15, vref_impedance at most 67.8 Ohm (slow_hot), gain2_mismatch worst -1.80 % of 40 samples.

3. Faults found in the first cut
--------------------------------

The first cut (schematic, commit 3a9ac6a) was run at the five corners and
at crossings by three reviews. Their findings and what answers them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - DR-15
     - The gain-1 resonance follows the bias-free transconductance, which
       spreads nearly ten times over the ranges; gain1_ac peaked by 9.4 dB
       near 500 MHz at fast_cold.
     - critical
     - fast_cold corner added (lock). M1 and M2 degenerated with 1.6 kOhm
       of rppd each, Rm 2.6 kOhm on the same material, so gm_eff Rm stays
       at 0.52 (slow_hot) to 0.90 (fast_cold); section 5 gives the
       reasons.
     - gain1_ac, gain1_step, gain1_loop at every corner, fast_cold first.
       fast_cold, extracted: 0.10 dB, 3.2 %; schematic loop margin
       97.2 deg. bw_gain4 at slow_hot, extracted: 9.71 MHz (schematic
       9.87 MHz).
   * - DR-16
     - Stability shown at gain 1 only; peaking above 1.2 dB up to a gain
       of 1.5 at fast_cold, and the gain-2 setting peaked by 2.4 dB.
     - serious
     - The structure of DR-15; the bench stability_sweep runs Vb = 0,
       ten gains from 1.03 to 3.3 found by Vb (seven of them from 1 to 2),
       Vb = VDD and the gain-2 setting, with two own rows at every corner
       at the gain-1 limits.
     - stability_sweep, 13 settings a corner. Schematic at the five
       corners: worst 0.25 dB and 4.95 %, each at gain 1. Extracted:
       CI of 5497b15, worst 0.28 dB and 5.42 %, each at gain 1 and fast_hot.
   * - DR-17
     - The step bench's 2 ns edge filtered the resonance (12 % against
       30 % with 1 ns at a cold fast crossing).
     - serious
     - gain1_step and stability_sweep drive a 0.1 ns edge through the
       50 Ohm source and the 8 pF coupling capacitor, over thirty times
       faster than the amplifier's own 10-90 % rise at its fastest corner
       (about 3.4 ns at 102 MHz of gain-1 bandwidth, fast_hot).
     - gain1_step at every corner, extracted: 3.2 to 5.6 %.
   * - DR-18
     - Low passives at 1.08 V, -40 C: 18 to 25 % overshoot at ss, sf and
       fs.
     - serious
     - The structure of DR-15 and the input pole (doc/failures.rst,
       entry 13). The crossings are rows of signoff/forvel_crossings.toml,
       which CI runs.
     - signoff/forvel_crossings.toml, nine crossings, extracted core
       (``signoff sim`` of this review on 843ce80, 5 min): worst
       0.38 dB and 7.3 % (sweep 7.7 %), at ss with low passives.
   * - DR-19
     - Layout capacitance on the feedback nodes takes the gain-1 margin
       first (overshoot at slow_cold failed near 2.5 times the estimated
       wire loads, 80 % of it from tap1, the M2 gate and the TG ends).
     - serious
     - Budgets from the schematic's estimated loads: tap1 8 fF (5 fF on
       the tap and 3 fF on the TG1 end), the M2 gate g2 10 fF (finding
       R2 below). Cff's bottom plate on out. tap1, TG1 and the M2 gate
       drawn side by side in the core.
     - Extracted wiring capacitance (843ce80): g2 5.8 fF, within its
       budget; tap1 11.5 fF, over its 8 fF budget. The four extracted
       rows hold at every corner and the nine crossings (DR-11, DR-18),
       so the tap1 excess is recorded, not fixed.
   * - DR-20
     - The THD bench ignored its level parameter, and THD rises fast with
       level: -24.6 dBc at 500 mVpp, gain 2, slow_cold.
     - serious
     - The bench finds Vb for the small-signal gain at 1 MHz, then
       rescales its input until the output fundamental is within 1 % of
       vout_pp, and fails if it is not. THD and gain against level recorded at gains 1, 2
       and 4; the element's inversion level was tried higher and kept
       (the narrower element costs the maximum gain at slow_hot,
       doc/failures.rst, entry 15).
     - thd at 0.2 to 0.5 Vpp, slow_cold and slow_hot, extracted, in the
       README: at gain 2 and slow_cold -34.4 dBc at 200 mVpp and
       -24.7 dBc at 500 mVpp. The README states the output swing at which
       the specification's THD holds.
   * - DR-21
     - At the maximum gain the mid-rail follower dominates the output
       noise through the element's return.
     - moderate
     - Noise reported against Vb in the datasheet from .noise, with the
       kit's rppd shown to make noise in the same bench. The follower's
       own noise is not lowered: the filter of DR-24 removes the string's
       noise above 31 kHz, but the follower's input pair remains.
     - noise bench at the five corners in CI (noise_max_gain and
       noise_gain1 rows, reported), plotted in doc/datasheet.rst,
       section 6.
   * - DR-22
     - The control register has no power-on state, so a block with rst_n
       tied high can start in a test mode.
     - serious
     - rst_n must be held low through power-up (pin table of the
       datasheet). The bit counter is cleared while csn is high, and a
       flag set by the falling edge of csn enables the load, so every
       state leaves its unknowns on the next good frame.
     - logic_reset (unknown_outputs, CI) and the logic_bench case that
       starts with no reset (failures, CI).
   * - DR-23
     - A frame cut by rst_n could still load when eight good bits
       followed in the same csn-low window.
     - minor
     - rst_n clears the flag that enables the load, and only the next
       falling edge of csn sets it again.
     - logic_bench cases with rst_n asserted mid-frame, while csn is low
       and across the csn rise (failures, CI); the broken copy
       tests/cases/broken_rtl/cut_frame_loads.patch is caught by the
       bench (make unit).
   * - DR-24
     - Supply ripple reaches the output multiplied by R1 G, because the
       feedback returns to vref at half the supply.
     - moderate
     - A 500 kOhm rhigh ahead of the follower, with the string's 10 pF
       moved behind it (forvel_vfilter, outside the drawn core), puts a
       31 kHz pole on the supply's path to vref. A 1.5 MOhm filter was
       tried first and failed the start-up row (doc/failures.rst, entry
       21). PSRR reported at gains 1 and 4 in the datasheet.
     - psrr bench at the five corners in CI (psrr_gain1 and psrr_gain4
       rows, reported): at gain 4 and 100 kHz from -3.4 dB to 6.9 dB at
       typical (schematic runs of the psrr bench before and after the
       filter); startup row at every corner.

4. Review of the amplifier structure
------------------------------------

The degenerated structure of DR-15 was read by a review that had no part
in it, from the specification, the architecture section on the amplifier
and the new netlist (commit f48d282), with runs of its own in scratch
copies (schematic, ``signoff sim``). Its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - scripts/compensation.py disagreed with the benches: equation 15
       was typed with a misprint, the third-order roots of equation 8
       predicted a pair that no bench shows, TG1's on-resistance was an
       estimate (measured 6.46 kOhm at slow_cold), and the netlist comment
       claimed Rm/Rs as the bound where gm_eff Rm is the one that holds.
     - moderate
     - Equation 15 corrected, Q of the compensated pair taken from
       equation 13, TG1's on-resistance measured at the corner, the
       comment states gm_eff Rm (0.52 to 0.90). Commit e03eb40.
     - ``scripts/compensation.py --corner fast_cold``: gm_eff Rm 0.90,
       Q 0.49; slow_hot at gain 4: Q 0.33. The pair at 594 MHz with Q 1.24
       from equation 8 is printed as a model figure that gain1_ac does not
       show (0.10 dB at fast_cold, extracted).
   * - R2
     - The cold low-passive crossing loses its overshoot margin with
       capacitance on the M2 gate: 20 fF more gave 17.1 % and 1.22 dB,
       three times the wire loads 20.2 %, and without the input pole 23 %.
     - moderate
     - A budget of 10 fF on g2 (DR-19), and the input pole kept.
     - Extracted g2 5.8 fF; the crossing, extracted: 7.3 % and 0.38 dB.
   * - R3
     - The supply current rose to 0.68 mA at typical against 0.4 mA in
       the plan; the output inverter alone draws 353 uA.
     - minor
     - None needed: the limit is 0.9 mA at typical. The current at every
       corner is recorded in the README.
     - supply, extracted: 0.656 mA at typical, 1.269 mA at fast_cold
       (no limit there).
   * - R4
     - At gain 1 and 500 mVpp at slow_cold, M1 and M2 cut off on the
       negative peaks: THD -30.2 dBc.
     - minor
     - The output swing for which the distortion is given is stated in
       the README (THD against level).
     - thd at 500 mVpp, gain 1, slow_cold, extracted: -30.2 dBc.

The helper also ran and found no fault in: the headroom of the
degenerated pair (at least 108 mV of drain-source margin over the
corners), start-up of the bias-free core, the noise of the 12 kOhm input
resistor (0.7 dB more output noise) and the gain-2 error budget with the
input pole's 1 % division.

5. Why source degeneration
--------------------------

Above the Rm-Cm zero the loop gain flattens at about gm Rm, and the
crossover moves out to the output and mirror poles where that product
passes 1. The bias-free core's gm spreads about ten times from slow_hot to
fast_cold, so no single Rm-Cm pair held both ends (doc/failures.rst,
entries 9 and 12). Three structures were weighed by analysis at both
ends:

- Source degeneration with rppd, gm_eff = gm / (1 + (gm + gmb) Rs). Where
  the core is strong, gm_eff saturates near 1/Rs, so gm_eff Rm tends to
  Rm/Rs for any process and temperature; where it is weak (gm Rs about
  0.5 at slow_hot) it costs only a third of the gm, which M1 and M2 1.5
  times wider win back. Rs and Rm are the same material, so their ratio
  holds over the resistor corners. ``scripts/compensation.py`` gives
  gm_eff Rm 0.52 at slow_hot and 0.90 at fast_cold with Rs 1.6 kOhm and
  Rm 2.6 kOhm (2.3 at fast_cold without degeneration).
- An Rm that tracks 1/gm as a triode MOS. With its gate on VDD it failed
  twice (doc/failures.rst, entry 9): near threshold at ss and -40 C its
  conductance does not follow the weak-inversion gm. A gate set from a
  replica of the core would need a bias that the bias-free core is meant
  to avoid, and one more loop to keep stable.
- Values alone (Rm, Cm, inverter width): four recorded attempts each moved
  the failure to another corner.

Degeneration was chosen. The cold low-passive crossings then still
overshot at the Cm that the gain-4 bandwidth at slow_hot needs; the pole
at the M1 gate (12 kOhm, 80 fF) cancels the closed-loop zeros of the
mirror and the tap and closed them (doc/failures.rst, entry 13).

6. Review of the signed-off design
----------------------------------

The design as signed off (commit a254b7a) was run by three reviews that
had no part in it, hunting in turn large-signal dynamics, linearity with
mismatch, start-up and supply, and the claims of the model, the logic, the
layout and the datasheet. Their findings and what answers them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - DR-25
     - THD at gain 2 under mismatch: 3 of 60 fixed seeds above -30 dBc at
       slow_cold (-29.55 dBc at worst), while the 20 seeds of the row all
       passed.
     - serious
     - The second harmonic was traced to three offsets (doc/failures.rst,
       entry 25). The servo's replicas, midpoint and reference are on
       vref, the replica span is 60 mV and the servo pair four times
       larger, and the element's PMOS is 15 % narrower, for the least
       second harmonic at gain 2 (entries 26 to 29). The amplifier's own
       offset is left as the largest term.
     - thd_mismatch with 60 seeds at slow_cold in CI: worst -32.28 dBc, mean -35.41 dBc, sigma 0.95 dB (extracted, commit 4baa634); nominal -36.3 dBc at slow_cold.
   * - DR-26
     - The model's bandwidth was 20 to 97 % above the transistors', since
       the input pole sat inside its loop and the feedback network was
       left out.
     - serious
     - The input pole ahead of the loop; R1 with Cff, the tap and channel
       capacitance and the follower's impedance in the loop; the loop
       fitted from the extracted path at gain 1 and near gain 3 (entry
       33).
     - model_bandwidth (10 %) at every corner in CI: -2.38 to -0.60 % (model against the extracted core, commit 4baa634).
   * - DR-27
     - The model's first comparison point began with a 60 mV input step
       at 1.08 and 1.32 V that the input high-pass had not settled.
     - moderate
     - Inputs start at mid-rail, tones at their peak, each point read over
       two windows (entry 34).
     - model_agreement in CI: -0.30 dB at worst (slow_hot); the settling check's known-answer
       tests in tests/test_model.py.
   * - DR-28
     - 34 nets that only capacitors reach in the extracted core; at
       fast_cold and Vb = 0.86 V a false operating point with g1 at
       0.153 V passed silently.
     - serious
     - The buried layer joined to its VDD ring (entry 30); the project's
       own extraction with each rppd body merged into its bar (entry
       31); rshunt and a 200 us transient fallback in the simulator
       options (entry 32); every bench that reads a gain fails when g1 or
       g2 lies more than 50 mV from vref.
     - No node that only capacitors reach in the netlist that the sign-off
       simulates. ``make vb-sweep CORNER=fast_cold``: 133 settings from 0
       to 1.32 V, none with a failed operating point (record
       vb_sweep_fast_cold.txt). The guard's known-answer tests in
       tests/test_deck_measures.py.
   * - DR-29
     - At gain 1, slow_cold, a 600 mV downward output step cuts M1 and M2
       off and settles in 196 ns; 500 mVpp gives -30.2 dBc.
     - moderate
     - Analysis and three recorded attempts with minimum-current legs
       beside M1 and M2 (doc/failures.rst, entries 36 to 39). The last
       meets the settling row on the schematic but halves the crossings'
       overshoot margin and is not drawn into the core, so the row stays
       open and the datasheet rates the gain-1 swing at slow_cold at
       500 mVpp.
     - gain1_swing_settling (100 ns, every corner), open in
       signoff/pending: 589 ns at slow_cold, 22 ns or less elsewhere
       (extracted); a 500 mV step settles in 96 ns and 500 mVpp gives
       -30.2 dBc at slow_cold.
   * - DR-30
     - The datasheet labelled the gain-2 mismatch row schematic while it
       ran on the extracted core, left the phase margin unlabelled, and
       named one run for every figure.
     - minor
     - Each row of the electrical table carries what its bench simulated,
       read from the netlists of its runs, and the run that made it.
     - The datasheet built by make datasheet from the CI run.
   * - DR-31
     - The model's detector scale and decay were typed in, so the logic
       bench's reading check could not fail on accuracy.
     - minor
     - Both fitted from the detector block at each corner (entry 35).
     - Known-answer tests of the fit in tests/test_model.py; fitted scale 1.177 to 1.188 and decay 14 to 29 us over the corners in the CI run of 4baa634.
   * - DR-32
     - The offset at Vb = VDD is larger than the row's comment said (the
       gain grows 3.8 times from gain 4 at fast_cold, and the output moved
       by -106 mV).
     - minor
     - The offset bench also reads the offset with Vb at the supply, a
       reported row at every corner over 20 seeds; the comment mended.
     - offset_max_gain in CI: worst -244 mV at fast_cold (mean -104 mV, sigma 67 mV over 20 seeds), against -62 mV at gain 4 there (extracted, commit 4baa634).
   * - DR-33
     - After a 1 us supply ramp the test-mode gain needs 46 to 48 us to
       come within 1 %.
     - minor
     - The start-up time given in the datasheet; the tail is set by the
       input bias and the supply filter, which hold the DR-24 and input
       high-pass figures, so it was not shortened.
     - ``make startup`` at slow_cold and fast_cold: 47 and 49 us after a
       1 us ramp, 121 and 124 us after 100 us, 791 and 685 us after 1 ms
       (records startup_slow_cold.txt and startup_fast_cold.txt).
