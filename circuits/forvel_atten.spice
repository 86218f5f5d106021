* ------------------------------------------------------------------------
* forvel_atten.spice   feedback resistor R1 with feed-forward capacitor
* ------------------------------------------------------------------------

.subckt forvel_atten out tap vss

xr1  out tap vss rppd w=1u l=38.2u b=0 $ 10 kOhm, sets the gain with the triode element
xcff out tap cap_cmim w=16.3u l=16.3u $ 0.4 pF, turns the tap pole into a doublet and cuts the gain-1 peaking

* wires
cwt  tap vss 5f

.ends forvel_atten
