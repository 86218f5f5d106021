* ------------------------------------------------------------------------
* forvel_amp.spice   bias-free amplifier with Rm-Cm compensation
* ------------------------------------------------------------------------

.subckt forvel_amp vdd vss inp inn out

* transconductors
* M1 is 2% narrower than M2. The diode node of the mirror loses about 4% of
* the M2 signal current into the output conductances of M2 and M4, and the
* narrower M1 takes the same share off the input path, which centres the
* gain-2 setting over the corners.
xm1 z    inp vss vss sg13_lv_nmos w=2.94u l=0.5u as=0.88p ad=0.88p ps=6.5u  pd=6.5u  $ gm for 8 MHz at gain 4 at slow_hot, short L for the gm spread over temperature
xm2 mir  inn vss vss sg13_lv_nmos w=3u    l=0.5u as=0.9p  ad=0.9p  ps=6.6u  pd=6.6u  $ small gate keeps the tap and TG1 poles high

* mirror
xm3 z    mir vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=5.4p ad=4.3p ps=43u pd=34u $ weak inversion, gm4 well above gm2 and the pole above 400 MHz
xm4 mir  mir vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=5.4p ad=4.3p ps=43u pd=34u $ matches M3

* output inverter
xm5 out  z   vss vss sg13_lv_nmos w=7u  l=0.5u      as=2.1p ad=2.1p ps=14.6u pd=14.6u $ about 90 uA at slow_cold, second pole above 2x crossover
xm6 out  z   vdd vdd sg13_lv_pmos w=44u l=0.3u ng=4 as=7.5p ad=6p   ps=50u   pd=40u   $ trip point near mid-rail with M5, 0.3 um has the lowest |Vt| at slow_cold

* compensation
xrm z    zc  vss rppd w=1u l=8u b=0 $ 2.1 kOhm, zero in the left half-plane (A Rm / Ro about 6)
xcm zc   out cap_cmim w=22u l=22u   $ 0.73 pF, gain-1 peaking under 1 dB at slow_cold

* wires
cwz   z   vss 10f
cwm   mir vss 5f
cwzc  zc  vss 5f
cwo   out vss 20f

.ends forvel_amp
