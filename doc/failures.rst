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
