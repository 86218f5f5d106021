* ------------------------------------------------------------------------
* forvel_amp.spice   bias-free amplifier with Rm-Cm compensation
* ------------------------------------------------------------------------

.subckt forvel_amp vdd vss inp inn out
.param wtr1=2.8u wtr=3u ltr=0.5u wmr=32u lmr=0.5u wsn=7u lsn=0.5u wsp=44u lsp=0.3u rmw=1u rml=8u cmw=22u

* transconductors
xm1 z    inp vss vss sg13_lv_nmos w={wtr1} l={ltr} as=1p ad=1p ps=6.6u pd=6.6u
xm2 mir  inn vss vss sg13_lv_nmos w={wtr} l={ltr} as=1p ad=1p ps=6.6u pd=6.6u

* mirror
xm3 z    mir vdd vdd sg13_lv_pmos w={wmr} l={lmr} ng=4 as=2p ad=2p ps=12.6u pd=12.6u
xm4 mir  mir vdd vdd sg13_lv_pmos w={wmr} l={lmr} ng=4 as=2p ad=2p ps=12.6u pd=12.6u

* output inverter
xm5 out  z   vss vss sg13_lv_nmos w={wsn} l={lsn} as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm6 out  z   vdd vdd sg13_lv_pmos w={wsp} l={lsp} ng=4 as=6p ad=5p ps=40u pd=20u

* compensation
xrm z    zc  vss rppd w={rmw} l={rml} b=0
xcm zc   out cap_cmim w={cmw} l={cmw}

* wires
cwz   z   vss 10f
cwm   mir vss 5f
cwzc  zc  vss 5f
cwo   out vss 20f

.ends forvel_amp
