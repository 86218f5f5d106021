* ------------------------------------------------------------------------
* forvel_atten.spice   feedback resistor R1 with feed-forward capacitor
* ------------------------------------------------------------------------

.subckt forvel_atten out tap vss

xr1  out tap vss rppd w=1u l=38.2u b=0 $ 10 kOhm, sets the gain with the triode element
xcff tap out cap_cmim w=16.3u l=16.3u $ 0.4 pF, bottom plate on out, turns the tap pole into a doublet

.ends forvel_atten
