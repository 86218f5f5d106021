Design failures
===============

Each design failure met is kept here with its cause and fix. Figures are
from schematic simulations at the corner named, unless the entry says that
they come from the extracted core.

1. Gain-1 setting 5 % high
--------------------------

The first amplifier (M1, M2 at 3/1 um, mirror 6/0.5 um) gave a gain of 1.056
at Vb = 0 at slow_cold, and the gain-2 setting would have read 6 % high. The
loop forces equal currents in M1 and M2, but the diode node of the mirror
loses part of the M2 signal current into the output conductances of M2 and
M4, so the mirror delivers about 6 % less than M1 takes. Longer M1 and M2
alone did not help, since the lower mirror node then pushed M2 towards
triode. The mirror was made wide and short (32/0.5 um, weak inversion) so
that gm4 is well above gm2, and M1 was made 2 % narrower than M2 to take the
same share off the input path. The gain-2 setting now sits between -1.3 %
and 0.0 % over the four corners.

2. Gain-1 peaking from the closed-loop zeros
--------------------------------------------

With M2 at 8/2 um the gain-1 response peaked by 1.4 dB at slow_cold although
the loop phase margin was 77 degrees. The input path bypasses the mirror and
the feedback network, so the closed-loop response carries zeros at the
mirror pole and at the tap pole, where a large M2 gate loads R1. M1 and M2
were shortened to 0.5 um (a quarter of the gate area) and Cff was raised to
0.4 pF. Peaking is now 0.3 to 0.7 dB.

3. Gain-4 bandwidth low at slow_hot
-----------------------------------

The bias-free transconductors lose gm with temperature (about 1.65 times
from slow_cold to slow_hot at L = 1 um), so a Cm chosen for gain-1 peaking at
slow_cold left 7.4 MHz at gain 4 at slow_hot. At L = 0.5 um the ratio is
1.38, and with Cm at 0.73 pF the gain-4 bandwidth at slow_hot is 8.7 MHz.
The margin is thin and the extracted core may take it; it is the first row
to watch once the core is drawn.

4. Maximum gain 3.97 at slow_hot
--------------------------------

With the element at 5.6/2 um (NMOS) and 32/2 um (PMOS) an ideal servo gave
4.6 at slow_hot, but the aux core of the balance servo stops 60 mV above
VSS, so the PMOS never fully turns on and the gain was 3.97. Both devices
were widened by 14 % (6.4/2 um and 36/2 um), with the servo replicas to
match, and the gain at Vb = VDD is now 4.61 at slow_hot.

5. Reset held from time zero not seen by the serial port model
--------------------------------------------------------------

With rst_n low from t = 0 the register stayed unknown (shown as 0 by the
bridges) and ignored the good frames. d_cosim sets the module inputs before
any Verilog process waits, so no falling edge of rst_n is ever seen. The
tester now starts with rst_n high and pulls it low from 20 to 500 ns.

6. Test bus not open at fast_hot
--------------------------------

The first check of the wrong-key frame read the test bus, expecting it open
(0 V). At fast_hot the off-leakage of the three bus switches charges the
1 GOhm meter to 0.77 V, so an open bus can't be told from a selected one.
The wrong-key frame now carries a payload that would select tin in normal
mode, and the check reads the tone at the output (0.05 mV at most
against 400 to 680 mV when a frame with a correct key carries the same
payload).

7. Detector replica slow to recover
-----------------------------------

With equal bleeds in the detector and the replica follower, the replica
needed about 190 us to recover after the test bus (at 0 V) was switched
onto it. The replica now has eight bleed units on three times the width,
which gives the density ratio k = 8/3 and a recovery of 36 us at slow_cold.

8. Detector reading taken before it settled
-------------------------------------------

When the detector is switched onto the bus, the bus charge lifts it by about
30 mV and it settles with its small-signal time constant, still 1.3 mV high
60 us later at slow_cold. The detector frame was moved from 120 us to 90 us,
so the reading at 190 to 199 us comes 100 us after the switch.

9. Gain-1 resonance at ff, 1.32 V, -40 C (closed, entry 12)
-----------------------------------------------------------

At this crossing the gain-1 response peaks by 7.6 dB near 560 MHz, and the
loop crosses over at 395 MHz with 45 degrees of margin. The bias-free
transconductors are strongest there, and above the Rm-Cm zero the loop
gain flattens at about gm2 Rm, which exceeds 1, so the crossover moves out
to where the output and mirror poles act. Two attempts with a shorter Rm
were recorded: at 1.6 kOhm the peak fell to 3.5 dB, and at 1.1 kOhm to
1.2 dB with 79 degrees of margin, but then the gain-1 peaking at slow_cold
rose to 1.3 dB and the overshoot at the slow corners to 14 to 20 %. A third
attempt made Rm an NMOS in triode with its gate on VDD, so that Rm would
track 1/gm2 over process and temperature. At 4.5/0.5 um it held ff, 1.32 V,
-40 C to 1.5 dB but gave 23 to 24 % overshoot at fs and ss at -40 C and
12 % at typical; at 2.6/0.5 um the peaking at slow_cold rose to 2.1 dB. Rm
was kept at 2.1 kOhm of rppd. A fourth attempt widened the output inverter
by 28 % (M5 9 um, M6 56 um) to raise the second pole. It lifted the margin
at ss, 1.08 V, -40 C with low passives to 66 degrees (1.0 dB, 18 %
overshoot) but raised the high-frequency loop further: 10.4 dB at ff,
1.32 V, -40 C and 1.3 dB of peaking at typical near 300 MHz. The inverter
was kept as it was. The case was closed by a change of structure
(entry 12).

10. Gain-1 margin at ss, 1.08 V, -40 C with low passives (closed, entry 13)
--------------------------------------------------------------------------

With the passives at their low end, Cm and Rm fall by about 10 % and the
margin at gain 1 drops from 75 to 62 degrees: 1.37 dB of peaking and 21.6 %
overshoot, over the 1.2 dB and 16 % limits. A larger Cm would cure it but
takes the gain-4 bandwidth at slow_hot below 8 MHz, and a shorter Rm (the
attempts of entry 9) makes it worse (1.9 dB and 26 % at 1.6 kOhm). The
case was closed by the input pole of entry 13.

11. Mid-rail follower current
-----------------------------

Holding the follower's output impedance under 75 Ohm at 1 MHz at slow_hot
takes seven output slices, 166 uA at typical against the plan's 60 uA. The
first stage of the bias-free core has an intrinsic gain of only 20 to 27,
so the closed-loop impedance can't fall much below 1/(A1 gm) of the
inverter. The whole circuit still draws 0.66 mA at typical, under the
0.9 mA limit.

12. Transconductance spread of the bias-free core
-------------------------------------------------

The four value changes of entry 9 each moved the gain-1 failure to another
corner, because one fixed Rm-Cm pair had to cover a gain-1 bandwidth from
81 MHz at slow_hot to about 780 MHz at fast_cold. Above the Rm-Cm zero the
loop gain flattens at about gm Rm, which exceeded 1 where the core was
strongest: 9.4 dB of peaking at fast_cold in the first cut. M1 and M2 were
given rppd source degeneration (1.6 kOhm each), so that their effective
transconductance gm/(1 + (gm + gmb) Rs) saturates near 1/Rs at the fast
corners while it drops by only a third at slow_hot. With Rs and Rm on the
same material, gm_eff Rm is 0.52 at slow_hot and 0.90 at fast_cold
(`scripts/compensation.py`). M1 and M2 were widened 1.5 times to keep
their gm at the weak end. With the trial values (Rm 2.6 kOhm, Cm 0.55 pF,
inverter 28 % wider) the gain-1 rows held at the five corners (0.45 dB and
2.9 % at fast_cold), but the gain-4 bandwidth at slow_hot fell to
8.38 MHz, which left the layout no room.

13. Gain-4 bandwidth against gain-1 overshoot at the cold crossings
-------------------------------------------------------------------

Only Cm moved the gain-4 bandwidth at slow_hot: Rm from 2.1 to 3.1 kOhm
changed it by 2 %, while Cm at 0.45 pF gave 9.53 MHz. But that Cm raised
the gain-1 peaking at ss, 1.08 V, -40 C with low passives to 1.65 dB and
the overshoot to 22.8 %. The attempts below were run at that crossing
(schematic, `signoff sim` in scratch copies), each with Cm at 0.45 pF
unless named:

- inverter 1.5 and 1.8 times wider (output pole up): 1.45 and 1.40 dB,
  21 %, and fast_cold peaking rose to 0.8 and 1.0 dB;
- transmission gates twice as wide: 1.66 dB, 21 %;
- Rm 3.1 kOhm with Rs 2.0 kOhm and M1, M2 1.2 times wider: 1.12 dB and
  17.7 %, but 1.67 dB at fast_cold, where gm_eff Rm passed 1 again;
- Rs 1.2 kOhm at Cm 0.55 pF: 2.56 dB at fast_cold, for the same reason;
- M1 and M2 1.33 times wider at Cm 0.55 pF: 9.2 MHz but 16.5 % overshoot;
- Cff 0.6 pF with a 20 um mirror: 1.03 dB and 16.6 %, and the gain-4
  bandwidth fell to 8.7 MHz;
- mirror 16 um instead of 32 um: 1.28 dB and 18.3 %, the only change that
  cost no bandwidth.

A loop-gain run at that crossing gave 66 degrees of margin with 12 %
overshoot, so the loop itself was not the cause. The input reaches z
through M1 at once, while the feedback passes the mirror, the tap and TG1,
so the closed-loop response carries zeros near those poles (entry 2). A
pole at the M1 gate (12 kOhm of rppd with 80 fF of cap_cmim, about
170 MHz) cancels them. With it, the 16 um mirror and Cm at 0.41 pF, the
crossing gives 0.71 dB and 11.7 % and slow_hot 9.89 MHz. A first try with
3 kOhm and 0.3 pF removed the overshoot entirely (1.8 %) but divided the
input by 3.6 % against the 8 pF coupling capacitor, which the gain-2
setting can't afford, so the smaller capacitor was kept.


14. Balance servo replicas with other fingers than the drawn element
--------------------------------------------------------------------

The first sign-off run with the extracted core (`.ci/run` on e03eb40)
gave -30.5 dBc of THD at gain 2 at slow_cold, against -34.9 dBc on the
schematic, and 9 of the 20 mismatch samples over -30 dBc. The layout
draws the element NMOS as two fingers of 3.2 um and the PMOS as four of
9 um, while the schematic element and the servo's replicas were one NMOS
finger of 6.4 um and two PMOS fingers of 18 um. The NMOS threshold moves
with finger width, so the extracted element no longer matched its
replicas, and the servo balanced the wrong pair: the element carried an
HD2 term of its own. The element and both replicas now have the drawn
fingers (ng=2 and ng=4). The extracted THD at slow_cold is back to
-34.4 dBc (`signoff sim signoff/forvel.toml thd`), and the maximum gain at
slow_hot moved from 4.71 to 4.62, under the 4.7 stretch figure.

15. THD at gain 2 under mismatch at slow_cold (closed by entry 22)
------------------------------------------------------------------

With the fix of entry 14, 1 of the 20 fixed-seed samples of the
thd_mismatch row still reads -28.6 dBc on the extracted core (worst of
20, sigma 2.1 dB, nominal -34.4 dBc). A schematic run of 40 samples that
also saved vref, vmid, tap1, vbp and Vb showed why: HD3 stays at
-35.5 dBc in every sample, set by the element near threshold, while HD2
runs from -49 to -30.7 dBc. Signed HD2 follows the output offset
(correlation 0.66) and the Vb that the bisection finds (-0.57), and only
weakly vref minus vmid (0.26). The element's cubic term turns the DC
voltage across it (tap1 minus vref, about 6 mV sigma at gain 2) into a
second harmonic, about 6 V0/A times HD3 for an offset V0 under a tap
amplitude A. The nominal HD2 is 0.9 % of the fundamental against a
sigma of 1.2 %, so centring it would gain only 0.8 dB.

Three attempts were run on the extracted core at slow_cold with the same
20 seeds (`signoff sim ... thd --samples 20` in scratch copies):

- replica drain voltages doubled to VDD/20 (two divider units each side),
  so that the servo's own offset moves the balance half as much:
  worst -28.7 dBc, nominal -34.0 dBc;
- the servo's input pair four times wider: worst -28.9 dBc, nominal
  -34.0 dBc;
- the replicas' drain string centred on vref instead of vmid (a string of
  its own in the servo, 20 uA), so that the mid-rail follower's offset no
  longer enters both overdrives: worst -30.6 dBc on the extracted core
  with every sample inside, but -28.9 dBc on the schematic with the same
  seeds, against -31.3 dBc before. The pass came from the draw, not the
  circuit, so the change was not kept.

An element 12.5 % narrower (schematic, nominal) raised the inversion
level and gave -35.8 against -34.9 dBc at 200 mVpp, but took the maximum
gain at slow_hot from 4.66 to 4.23. What the analysis leaves is less
offset at the M1 and M2 gates, which needs four times their gate area
and so four times the M2 gate capacitance on the feedback node that the
gain-1 rows can least afford (DR-19), or a gain element with more
overdrive at gain 2, which the maximum gain at slow_hot does not allow.
The row stays in signoff/pending with its best figure.

16. Model element law without upward curvature
----------------------------------------------

The first conductance law of the model, the EKV triode conductance with a
mobility term held positive, fitted the element's NMOS with a worst gain
error of 1.8 % below a gain of 5 at fast_cold and fitted the mobility term
to zero. Over the element's overdrive range the kit's 2 um devices rise
faster than linearly with overdrive. Letting the term go negative brought
the worst error to 1.0 % (fast_cold) and 0.4 % (typical), from the model
bench's block runs at those corners.

17. Model balance servo as a clipped gate voltage
-------------------------------------------------

The servo was first modelled as the balance of the two laws, with vbp
clipped softly at a fitted floor. Near the rail the servo loses loop gain
gradually, so the PMOS conductance falls to 0.77 times the NMOS's at
fast_cold, and the clipped gate missed it by up to 2.4 % of gain. The servo
is now a copy ratio with a soft conductance limit (copy / (1 + (copy /
limit)^knee)^(1/knee)), which left 1.7 % at fast_cold. vbp is still given,
as an observation, through the PMOS law.

18. Model gain wrong at its first point
---------------------------------------

The model's first comparison point read 1.333 against 1.252 for the
transistors at typical, while the others agreed within 0.1 dB. The input
high-pass started with an uncharged capacitor, so the 0.6 V step at time
zero left a 70 mV tail after 12 us that leaked into the tone's DFT. The
coupling capacitor now starts charged to the first input level.

19. Model gain 1.7 % high at gain 4
-----------------------------------

With only the element, R1 and the amplifier's loop gain, the model read
3.94 against 3.88 for the transistors at gain 4 (typical, schematic). The
element returns its current through the mid-rail follower, whose 25 Ohm
at 1 MHz is in series with 1/G. The model now takes the follower's
impedance from a block run and puts it in the return. Since the supply
filter (entry 21) only the resistive part of that impedance is used: the
follower's output impedance at 1 MHz is partly inductive (68 Ohm at 53
degrees at slow_hot, so 41 Ohm resistive), and its reactive part hardly
changes the size of the gain. The worst model error at slow_hot went from
-0.29 to -0.24 dB with it.

20. Serial port start marks never leave the unknown state
---------------------------------------------------------

The restart marks of the earlier serial port (a mark set on the falling
edge of csn as the inverse of the mark seen by sclk) stay unknown forever
in Icarus when rst_n is never asserted, and in silicon they power up at
random, so the first frame after power-up could be miscounted. The bit
counter is now cleared while csn is high, and the load is enabled by a
flag that the falling edge of csn sets and rst_n clears. The broken copy
tests/cases/broken_rtl/start_flags_unknown.patch keeps the old scheme, and
the logic bench catches it.

21. Supply filter that held vref back at power-up
------------------------------------------------

A 1.5 MOhm rhigh ahead of the mid-rail follower, with the string's 10 pF
behind it, gave a 10 kHz pole and took the supply gain at gain 4 and
100 kHz from 1.48 to 0.17 (typical). Its 15 us time constant left vref
short of its value when the start-up row reads the gain, 30 us after the
supply ramp: -6.5 % at slow_cold and -5.3 % at fast_cold against 5 %. The
resistor is now 500 kOhm (31 kHz, 5 us): the supply gain at gain 4 and
100 kHz is 0.45 at typical and the start-up row reads -3.3 % at worst
(fast_cold), from schematic runs of the psrr and powerup benches at the
five corners.

22. Signal on vmid reaching vref at 1 MHz
-----------------------------------------

The supply filter of entry 21 also raised the maximum gain at slow_hot
from 4.62 to 4.70 and the worst THD of the 20 mismatch samples at
slow_cold from -28.6 to -30.5 dBc (nominal -34.4 to -34.9 dBc), in the CI
run of 9c3c135. With the filter's resistor cut to one square (1.6 kOhm)
the maximum gain at slow_hot falls back to 4.63, and with the 500 kOhm
and the string's 10 pF kept on vmid as well it stays at 4.71 (`signoff sim
... gain_max --corner slow_hot` in scratch copies), so the gain comes from
the resistance between vmid and the follower's input at 1 MHz, not from
the capacitors. vmid also carries the servo's reference and the replicas'
bodies, and the element's PMOS gate couples the tap signal into vbp, so
vmid carries part of the signal, which the follower passed on to vref
until the filter isolated it. The path was not traced further. The
thd_mismatch row now holds with 0.5 dB to spare, and the maximum gain
meets the 4.7 stretch figure by 0.003 on the extracted core (4.64 on the
schematic).

23. Planted R1 slip that stopped the model bench
------------------------------------------------

The first planted R1 slip typed the resistor 28.2 um long. At slow_hot the
lower R1 left the swept element short of a gain of 4, so the model bench
could not place its fourth comparison point and exited with an error,
which the sign-off does not count as a catch (CI run of 195f737). The
slip now types 48.2 um: every comparison point stays reachable and
model_agreement reads 1.24 dB at slow_hot and 1.37 dB at fast_cold.

24. Settling checks that a slow or ringing response passed
----------------------------------------------------------

The known-answer tests of the deck measurements found three checks that
let a wrong response through. vref_step took its final value over 1.3 to
1.5 us without checking that vref had settled there, so a 300 kHz
follower read 6.5 % of overshoot against a true 20.5 %. balance_step
compared two means 10 us apart, so a ring at a multiple of 100 kHz looked
settled, and it printed 0 % when no setting moved vbp at all. vref_step
now fails when vref moves more than 2 % of the step between its last two
windows, balance_step judges the peak-to-peak of vbp over the last 10 us
and fails when no setting was counted. vref_step's figures at the five
corners did not change, nor did balance_step's at typical when run with
the divider of that time (0.70 %).

25. THD at gain 2 under mismatch beyond the 20 seeds of the row
---------------------------------------------------------------

Over 60 fixed seeds at slow_cold, three samples read above -30 dBc
(samples 36, 57 and 46: -29.55, -29.76 and -29.83 dBc; mean -33.65,
sigma 1.69 dB), while the 20 seeds that the row ran all passed. The worst
samples carried a second harmonic near -31 dBc against -43 dBc nominal.
The signed second harmonic of the 60 samples was fitted against three DC
figures of each sample's operating point, and the fit explains 99 % of
its variance (residual 0.14 % of the fundamental):

- the amplifier's input offset, which sits across the element as
  V0 = tap1 - vref: 0.20 % per mV, sigma 3.9 mV;
- the balance servo's offset (replica midpoint against its reference):
  0.39 % per mV, sigma 2.1 mV;
- the follower's offset (vref against vmid), which moves the element's
  source against the replicas' source: 0.18 % per mV, sigma 3.8 mV.

Near threshold the element's conductance is exponential in its channel
potentials, so a DC voltage V0 across it turns its third-order term into a
second harmonic of 6 V0 / a times the third (a = 50 mV peak across the
element at 200 mVpp and gain 2), which matches the first slope. The
servo's balance was taken across 30 mV of replica drain voltage, so 1 mV
of its offset moved the NMOS to PMOS current ratio by several percent.
The runs are `signoff sim` of the thd bench with the operating point
printed (scratch copy, extracted core, commit a254b7a). The row now runs
60 seeds.

26. Replica span of 60 mV alone
-------------------------------

The divider's taps were moved to 60 mV either side of vmid, which halves
the servo offset's effect in strong inversion and cuts it more in weak
inversion. Runs with an offset injected into the servo input gave 0.24 %
per mV against 0.39 % per mV, but the nominal second harmonic rose from
0.69 to 0.88 % of the fundamental, because the servo balances the
replicas' currents at the span rather than the element's curvature at
zero. Replayed on the 60 samples of entry 25, the worst sample would read
-30.1 dBc. Kept, but not enough on its own (scratch runs at slow_cold,
extracted core).

27. Servo midpoint held at the element's operating point
--------------------------------------------------------

The servo reference was taken from vref + (out - vref)/2 through two RC
sections, which is vref + V0 at gain 2, with the replicas' bodies on
vref. Near threshold the replicas then share the element's operating
point, and the injected runs confirmed it: the offset slope fell from
0.20 to 0.05 % per mV and the follower's from 0.18 to 0.05 % per mV, and
20 samples at slow_cold read -33.5 dBc in the mean with a sigma of
0.94 dB. The DC operating point of the schematic path then failed every
convergence aid at typical (Vb = 0.66 V) and fast_cold (Vb = 0.825 V),
where the servo's reference follows out while the servo moves the gain
that sets out, and a state with out and vbp both at a rail is consistent.
Tying the reference to vref instead brought the operating point back. The
out-to-servo path was dropped, since a second DC state is a start-up
hazard in silicon as well (`signoff sim ... offset --schematic` at
typical and fast_cold, scratch copy).

28. Replicas referred to vref
-----------------------------

With the servo reference, the replica midpoint and the replica bodies on
vref, the follower's offset leaves the balance (0.05 % per mV), and a
servo pair of four times the area (four fingers of 1/8 um) halves the
servo's own offset. The nominal second harmonic rose at the hot corners
(THD -34.9 dBc at fast_hot against -36.2 dBc before), because the servo,
balancing equal replica currents at 60 mV, leaves the element about 6 mV
from the operating point where its second harmonic vanishes. A bench of
the element alone, driven at 50 mV peak at the Vb for gain 2, gave the
element's second harmonic against a DC offset and against the PMOS width
(schematic, five corners): a PMOS 15 % narrower than the NMOS-matched
width moves the zero to V0 near 0 at slow_cold and lowers the third
harmonic as well (3.50 to 3.23 % of the element current), since the
narrower PMOS carries its share at a higher overdrive. The element's
PMOS and its replica are now 30.6/2 um. The maximum gain at slow_hot is
4.74 (extracted, `signoff sim ... gain_max`), so the stretch figure holds.

29. Result of the THD repair
----------------------------

With entries 26, 28 and the narrower PMOS, the nominal THD at 200 mVpp and
gain 2 is -36.3 dBc at slow_cold (second harmonic 0.09 % of the
fundamental), -39.5 at typical, -38.5 at slow_hot, -36.9 at fast_hot and
-34.9 dBc at fast_cold, where the systematic amplifier offset of -7.3 mV
gives the second harmonic (extracted core, `signoff sim` of the thd bench
with the operating point printed). The 60 seeds at slow_cold, run with
the extraction of entry 31 and the simulator options of entry 32, read
-32.28 dBc at worst (sample 33, whose amplifier offset is -11.0 mV),
-35.41 dBc in the mean, sigma 0.95 dB. The amplifier's offset is now the
largest term; the fit of entry 25 on these samples gives it 87 % of the
second harmonic's variance.

30. VDD ring of the isolated well left open
-------------------------------------------

The n-well ring around the gain element's isolated p-well, and the nBuLay
under it, reached VDD through a Metal2 strap from the ring's lower left
corner down to the height of the gates' well tie. The tie row ends 3.4 um
to the right of that corner, so the strap's via landed on a pad of its
own. The ring and the buried layer formed a net that only capacitors
reached (1.46 fF to vref, 1.26 fF to vss). LVS passed because the ring
belongs to no schematic device; in silicon the buried layer would have
floated between the vref p-well and the substrate. In the extracted core
this net made the operating point at fast_cold and Vb = 0.86 V fail every
convergence aid, and ngspice fell back to a pseudo-transient solution with
g1 at 0.153 V against vref at 0.654 V and a gain of 3.5e-5 at 1 MHz. A
Metal1 run along the tie height now joins the strap to the tie row, and
the extraction shows the buried layer on vdd (`signoff extract`, and a
scratch Vb grid of 61 points from 0.60 to 0.90 V at fast_cold with no
fallback).

31. rppd bodies that only capacitors reach
------------------------------------------

The other 33 nets of that kind were not drawn pieces but the bodies of
the 33 rppd bars. The kit's Magic tech file makes the poly body the
device's identifier region (`device rsubcircuit rppd pres *poly`), and
Magic 8.3.629 writes that region as a node of its own, with about 1.3 fF
to the substrate and a little to its bar's heads and its neighbours, that
joins no terminal. No drawn wire can reach it. The sign-off ties each
such node to ground through 1e15 Ohm, and a scratch Vb grid of 133 points
at each corner still failed at typical (Vb = 0.25 V, g1 0.829 V against
vref 0.594 V) and at slow_cold (Vb = 0.03 V). The core is now extracted by
the project (`layout/extract.tcl`, Magic with the kit's rc file) and
`layout/merge_bodies.py` puts each body's coupling on the two ends of its
bar, half to each, with the bodies matched to their bars from Magic's
.ext file. A first version also moved each body's capacitance to the
substrate onto the ends, which counted it twice, since the kit's rppd
model holds it on the bar's bn terminal (1.50 fF for a 9.5/1 um bar, by
an AC run of the model): the maximum gain at slow_hot fell from 4.703 to
4.699 and the gain-1 peaking rose by 6 to 9 %. That share is now left to
the model. The sign-off simulates this netlist (`extracted` in the core's
cell), which holds no node that only capacitors reach.

32. Operating point lost on the extracted core
----------------------------------------------

With the bodies merged, single Vb settings still failed Newton, gmin
stepping and source stepping: fast_cold at Vb = 0.14 V (scratch grid),
typical at 0.964 V in the bw_gain4 bisection, and one of the 60 THD seeds
at slow_cold. On the way the kit's resistor models reported voltages past
their limits and the node voltages turned to NaN, and ngspice's transient
fallback either stopped on a time step too small or ran its default 10 us,
too short for the input bias and the supply filter to settle, and
returned g1 up to 0.26 V from vref. The failing settings moved with small
changes to the netlist, so the cause is the DC solve, not one device. The
simulator options now carry rshunt = 1e15 Ohm (under 1 fA from any node)
and a 200 us fallback, and every bench that reads a gain fails when g1 or
g2 lies more than 50 mV from vref. The Vb sweep over 133 settings from 0
to 1.32 V (make vb-sweep) then ran at every corner with no failed
operating point (extracted core).

33. Model bandwidth from an open loop through the input pole
------------------------------------------------------------

The model took its amplifier from the open loop measured from the M1
input, through the input pole, and closed it with a resistive feedback
factor. Its -3 dB bandwidth read 82, 37 and 16.4 MHz at gains 1, 2 and 4
against 68, 22.9 and 9.6 MHz for the transistors at slow_hot, and 127, 55
and 25 MHz against 71, 28 and 14.7 MHz at fast_cold. Three parts of the
loop were missing. Cff and the tap capacitance raise the gain-4 feedback
from 0.25 at DC to 0.50 at 100 MHz. The element returns its current
through the mid-rail follower, whose output impedance rises from
41 + j54 Ohm at 1 MHz to 2.2 kOhm at 100 MHz at slow_hot; without it the
model's gain-4 bandwidth at slow_hot read 13.1 MHz against 10.4 MHz with
it. The drawn core's loop is also 6 to 9 % slower than the schematic's,
so a loop fitted with a Tian probe on the schematic blocks read 4 to 18 %
fast. Nor is the amplifier a two-pole one: its gain-bandwidth product
rises from 55 MHz at 10 MHz to 79 MHz at 200 MHz at slow_hot while its
phase lag grows, which a right half-plane zero follows. The model now has
the input pole ahead of the loop, a feedback network of R1 with Cff, the
tap capacitance, the element's channel capacitance and the follower's
impedance, and an amplifier of one pole and a signed zero, fitted from
the whole path with the extracted core at gain 1 and near gain 3. The row
model_bandwidth holds the model within 10 % of the transistors at gains 1
and 4 (scratch runs of the model command at the five corners).

34. Model comparison points read before the input coupling had settled
----------------------------------------------------------------------

The model's testbench started its inputs at 0.6 V, so at 1.08 and 1.32 V
the first comparison point began with a 60 mV step that the input
high-pass (about 9 us at the cold corners) had not settled in the 12 us
allowed. Two reads of the first point at fast_cold gave 1.2739 and
1.2525, so the +0.24 dB reported there was +0.10 dB. Every point now
starts its inputs at mid-rail and its tone at the peak, where the input
high-pass is already in its steady state, and is read over two windows;
the model command rejects a point whose two gains differ by more than
0.1 % or whose later window has a mean above 2 % of the tone.

35. Detector scale and decay typed into the model
-------------------------------------------------

The model's detector scale and decay were typed in (1.18 and 20 us), so
the model read the amplitude exactly and the logic bench's reading check
could not fail on accuracy. Both are now fitted at every corner from the
detector block with the test bus meter, driven with 200 and 500 mVpp at
1 MHz for 100 us before the tone stops: the scale from the settled
reading rep - det at both levels, the decay from the 200 mVpp release
while the reading falls from 50 to 10 % of its excess over idle. The fit
gives a scale of 1.177 to 1.188 and a decay of 14 to 29 us over the
corners. The logic bench reads the model's detector with the datasheet's
s = 1.18, not with the model's own scale.

36. Gain-1 swing settling read against a level that still moved
----------------------------------------------------------------

The first cut of the gain1_swing bench stepped the source by plain steps
and took the settled level from a fit over the last 300 ns of each 1 us
level. Behind the input high-pass (9.2 us at slow_cold) the levels droop
by about 35 mV/us, and at slow_cold the downward step's slow tail ran
against the droop, so the bench read 466 to 472 ns on the extracted core
of a254b7a. The source now ramps at level/tau, with tau taken from the
input node's phase at 20 kHz, so the input node holds within 0.1 mV; the
levels last 2 us, and the output and the input node must hold to a
twentieth of the 1 % band late in each level. The same run reads 588 ns.
The review's 196 ns came from a different reading of the same tail.

37. Gain-1 swing: the pair cut off at slow_cold
-----------------------------------------------

At gain 1 the element is off, so both gates of the pair follow the output,
and the sources sit on 1.6 kOhm to vss. At slow_cold the pair needs
0.488 V of gate-source voltage for its 30 uA at rest, and at vref - 0.3 V
(about 0.24 V) it carries a few to tens of nA, so the loop's crossover
falls by more than two decades and a 600 mV downward step settles in
588 ns against the row's 100 ns (22 ns or less at the other corners,
extracted core). A higher common-mode level at the pair would need a DC
current through R1 or the input bias, or a higher vref, which costs the
element its overdrive. In this kit long channels have the lower
threshold (0.336 V at 1 uA for L = 0.5 um, 0.240 V at 2 um), so the
attempts below add a long leg with a large resistor of its own beside M1
and M2, which conducts at the bottom of the swing and adds little at rest.
All attempts ran on the schematic (`signoff sim ... --schematic` on the
bench set at the five corners, gain2_mc and offset under mismatch, and the
crossings configuration), with the unchanged schematic as baseline
(settling 381 ns at slow_cold there).

38. Legs at 1 um with 20 kOhm
-----------------------------

Legs of 8.62 and 8.8 um at L = 1 um, each with 20 kOhm to vss, settled the
step at slow_cold in 45 ns. At slow_hot each leg added about 20 uA at the
top of the swing, where M2 is already near triode, and the gain-1 output
ran 104 mV above its input at +0.29 V (46 mV without the legs): the
600 mV step came out at 689 mV, which the bench refuses, and THD at gain 1
and 500 mVpp at slow_hot went from -35.5 to -28.0 dBc. Peaking at fast_hot
rose from 0.24 to 0.54 dB, and the crossing ss_cold_low_passives read
0.76 dB and 12.6 % (0.32 dB and 6.9 % before).

39. Legs at 2 um with 60 kOhm
-----------------------------

Legs at L = 2 um with 60 kOhm met every row, settling in 42 ns at
slow_cold, but at ss_cold_low_passives the gain-1 step overshot by 13.4 %
and the stability sweep by 14.5 % with 0.88 dB of peaking, because the M2
leg's gate (about 40 fF) lowers the tap pole and the input pole no longer
cancels the closed-loop zero. A wider mirror (24 um) with a 120 fF input
pole removed the top-of-swing error and settled in 25 ns, but the start-up
row read -5.10 % at fast_cold and the maximum gain at slow_hot fell to
4.53. The last attempt keeps the mirror, with legs of 10.29 and 10.5 um
and the input pole at 100 fF: settling 25 to 46 ns at the five corners,
gain-1 THD at 500 mVpp -34.6 dBc at slow_cold and -31.5 dBc at slow_hot,
start-up -3.89 % at fast_cold, but crossing overshoot up to 10.9 % and
12.3 % in the sweep (6.6 and 6.9 % before) and the least phase margin
63.6 deg (70.5 deg). These are schematic figures. The legs, two 231 um
rppd resistors and the larger input-pole capacitor are not drawn into the
core, so the row stays open and the gain-1 output swing at slow_cold is
rated at 500 mVpp (a 500 mV step settles in 95 ns and a 500 mVpp tone
gives -30.2 dBc, extracted core).

40. Operating point that turned to NaN passed the guard
-------------------------------------------------------

The datasheet's gain sweep at typical (commit e399a96) lost its operating
point at Vb = 0.526 V: every convergence aid failed with the node
voltages at NaN, and the transient fallback stopped on a time step too
small. The guard read g1 - vref as NaN, and `abs(x) > 0.05` is false for
NaN, so the deck went on to the AC run, which failed as well; the bench
failed, but only on the later error. Every guard now computes
`abs(g1 - vref) <= 0.05 & abs(g2 - vref) <= 0.05` and stops unless it
is 1, which a NaN never is (checked in a short ngspice run). The path
fixture now gives the core's inputs, the tap, vref and the output a
mid-rail initial guess (.nodeset), and the same point then converges at
once (scratch run, extracted core). The figures of gain_max, bw_gain4,
gain1_ac and offset at typical and fast_cold did not change. The start-up
row, which starts from zero with uic, moved by up to 0.03 points with the
initial guesses in place (-3.28 to -3.31 % at fast_cold, CI runs of
e399a96 and 4baa634).
