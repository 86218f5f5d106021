* ------------------------------------------------------------------------
* forvel_core.spice   amplifier, gain setting and muxes of the core
* ------------------------------------------------------------------------

.subckt forvel_core vdd vss in_node tin_node out vref vb vbp tin_sel tin_selb gain2 gain2b

* input mux
xtgin  in_node  g1 tin_selb vdd vss forvel_tgate
xtgtin tin_node g1 tin_sel  vdd vss forvel_tgate

* amplifier
xamp   vdd vss g1 g2 out forvel_amp

* gain set by vb
xatten out tap1 vss forvel_atten
xgain  tap1 vref vb vbp vdd vss forvel_gain

* fixed gain 2
xgain2 out tap2 vref vss forvel_gain2

* feedback mux
xtg1   tap1 g2 gain2b vdd vss forvel_tgate
xtg2   tap2 g2 gain2  vdd vss forvel_tgate

.ends forvel_core
