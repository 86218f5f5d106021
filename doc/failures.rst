Design failures
===============

Each failure met while the first cut was built is kept here with its cause
and fix. Figures are from schematic simulations at the corner named.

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

9. Gain-1 resonance at ff, 1.32 V, -40 C (open)
-----------------------------------------------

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
was kept as it was, and the case is open in signoff/pending.

10. Gain-1 margin at ss, 1.08 V, -40 C with low passives (open)
---------------------------------------------------------------

With the passives at their low end, Cm and Rm fall by about 10 % and the
margin at gain 1 drops from 75 to 62 degrees: 1.37 dB of peaking and 21.6 %
overshoot, over the 1.2 dB and 16 % limits. A larger Cm would cure it but
takes the gain-4 bandwidth at slow_hot below 8 MHz, and a shorter Rm (the
attempts of entry 9) makes it worse (1.9 dB and 26 % at 1.6 kOhm). The
case is open in signoff/pending.

11. Mid-rail follower current
-----------------------------

Holding the follower's output impedance under 75 Ohm at 1 MHz at slow_hot
takes seven output slices, 166 uA at typical against the plan's 60 uA. The
first stage of the bias-free core has an intrinsic gain of only 20 to 27,
so the closed-loop impedance can't fall much below 1/(A1 gm) of the
inverter. The whole circuit still draws 0.66 mA at typical, under the
0.9 mA limit.
