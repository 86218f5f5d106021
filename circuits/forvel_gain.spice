* ------------------------------------------------------------------------
* forvel_gain.spice   balanced triode gain element, R2 of the attenuator
* ------------------------------------------------------------------------

.subckt forvel_gain tap vref vb vbp vdd vss

* NMOS in its isolated p-well, body on vref
xn tap vb  vref vref sg13_lv_nmos w=6.4u l=2u ng=2 as=2.2p ad=2.2p ps=13.6u pd=13.6u $ gain 4.4 at slow_hot with the PMOS, 2 um for linearity at gain 2; two fingers as drawn

* PMOS in an n-well on vref
xp tap vbp vref vref sg13_lv_pmos w=30.6u l=2u ng=4 as=6.9p ad=5.2p ps=34.6u pd=17.3u $ n beta against the NMOS's for the least second harmonic at gain 2 at -40 C; four fingers as drawn

.ends forvel_gain
