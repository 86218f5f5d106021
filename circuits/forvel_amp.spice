* ------------------------------------------------------------------------
* forvel_amp.spice   degenerated bias-free amplifier with Rm-Cm compensation
* ------------------------------------------------------------------------

.subckt forvel_amp vdd vss inp inn out

* input pole
* The signal reaches z through M1 at once, while the feedback passes the
* mirror, the tap and TG1 first, so the closed loop carries zeros near
* those poles. A pole at the M1 gate in the same range cancels them. Its
* capacitor is small against the 8 pF coupling capacitor (1 % of gain).
xrin inp  inf vss rppd     w=1u   l=46u   b=0 $ 12 kOhm
xcin inf  vss     cap_cmim w=7.3u l=7.3u      $ 80 fF, pole near 170 MHz

* transconductors
* M1 is 2% narrower than M2. The diode node of the mirror loses part of the
* M2 signal current into the output conductances of M2 and M4, and the
* narrower M1 takes the same share off the input path.
xm1  z    inf s1  vss sg13_lv_nmos w=4.41u l=0.5u as=1.32p ad=1.32p ps=9.4u pd=9.4u $ gm for 9.5 MHz at gain 4 at slow_hot
xm2  mir  inn s2  vss sg13_lv_nmos w=4.5u  l=0.5u as=1.35p ad=1.35p ps=9.6u pd=9.6u $ matches M1

* degeneration
* gm/(1 + gm Rs) saturates near 1/Rs where the bias-free core is strong, so
* gm_eff Rm is 0.9 at fast_cold against 2.3 without it. Rs and Rm are the
* same material and track.
xrs1 s1   vss vss rppd w=1u l=6u b=0 $ 1.6 kOhm, gm Rs from 0.5 at slow_hot to 1.3 at fast_cold
xrs2 s2   vss vss rppd w=1u l=6u b=0 $ matches xrs1

* mirror
xm3  z    mir vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=2.7p ad=2.2p ps=22u pd=17u $ weak inversion, gm4 well above gm2, small gate for a high mirror pole
xm4  mir  mir vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=2.7p ad=2.2p ps=22u pd=17u $ matches M3

* output inverter
xm5  out  z   vss vss sg13_lv_nmos w=9u  l=0.5u      as=2.7p ad=2.7p ps=18.6u pd=18.6u $ output pole well above the crossover at ss, -40 C
xm6  out  z   vdd vdd sg13_lv_pmos w=56u l=0.3u ng=4 as=9.5p ad=7.6p ps=62u   pd=50u   $ trip point near mid-rail with M5, 0.3 um has the lowest |Vt| at slow_cold

* compensation
xrm  z    zc  vss rppd     w=1u    l=10u   b=0 $ 2.6 kOhm, gm_eff Rm from 0.5 to 0.9 over the corners
xcm  zc   out     cap_cmim w=16.5u l=16.5u     $ 0.41 pF, sets the gain-4 bandwidth at slow_hot

.ends forvel_amp
