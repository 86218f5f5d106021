* ------------------------------------------------------------------------
* forvel_tgate.spice   mid-rail transmission gate with local inverter
* ------------------------------------------------------------------------

.subckt forvel_tgate a b en vdd vss

* switch pair
xn a en  b vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.7u pd=4.7u $ L from the slow_cold threshold sweep, R_on keeps the M2 gate pole above 600 MHz
xp a enb b vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.7u pd=8.7u $ twice the NMOS width for the weaker hole mobility

* control inverter
xin enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u $ minimum, it only drives two gates
xip enb en vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u

.ends forvel_tgate
