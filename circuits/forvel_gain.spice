* ------------------------------------------------------------------------
* forvel_gain.spice   balanced triode gain element, R2 of the attenuator
* ------------------------------------------------------------------------

.subckt forvel_gain tap vref vb vbp vdd vss

* NMOS in its isolated p-well, body on vref
xn tap vb  vref vref sg13_lv_nmos w=5.6u l=2u as=1.9p ad=1.9p ps=12u  pd=12u  $ gain 4.4 at slow_hot with the PMOS, 2 um for linearity at gain 2

* PMOS in an n-well on vref
xp tap vbp vref vref sg13_lv_pmos w=32u  l=2u ng=2 as=7.2p ad=5.4p ps=36u pd=18u $ matches the NMOS conductance at -40 C with vbp near vss

.ends forvel_gain
