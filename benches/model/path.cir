* ------------------------------------------------------------------------
* path.cir   gain of the whole analog path at the comparison points
* ------------------------------------------------------------------------

* The four Vb values come from the model command as .param vb_1 to vb_4.
* Each point is its own copy of the path, so that one AC run serves all.

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsup   vdd      0   {vdd}
vgnd   vss      0   0
vsig   sig      0   dc 0 ac 1
vtsig  tsig     0   0
vlow   low      0   0
vhigh  high     0   {vdd}
vmid   mid      0   {vdd/2}

.subckt forvel_model_point vdd vss sig tsig low high mid vbs
rsig   sig   in  50
rtsig  tsig  tin 50
rvb    vbs   vb  1k
cload  out   0   2p
rload  out   mid 10k
rmeter atb   0   1g
cmeter atb   0   10p
xdut   vdd vss in tin vb out atb low high low high low low low forvel_analog
.ends forvel_model_point

vvb_1  vbs_1 0   {vb_1}
vvb_2  vbs_2 0   {vb_2}
vvb_3  vbs_3 0   {vb_3}
vvb_4  vbs_4 0   {vb_4}
xpoint_1 vdd vss sig tsig low high mid vbs_1 forvel_model_point
xpoint_2 vdd vss sig tsig low high mid vbs_2 forvel_model_point
xpoint_3 vdd vss sig tsig low high mid vbs_3 forvel_model_point
xpoint_4 vdd vss sig tsig low high mid vbs_4 forvel_model_point

.save v(xpoint_1.out) v(xpoint_2.out) v(xpoint_3.out) v(xpoint_4.out)
+ v(xpoint_1.in) v(xpoint_2.in) v(xpoint_3.in) v(xpoint_4.in)
+ v(xpoint_1.xdut.xcore.g1) v(xpoint_2.xdut.xcore.g1) v(xpoint_3.xdut.xcore.g1) v(xpoint_4.xdut.xcore.g1)
+ v(xpoint_1.xdut.xcore.g2) v(xpoint_2.xdut.xcore.g2) v(xpoint_3.xdut.xcore.g2) v(xpoint_4.xdut.xcore.g2)
+ v(xpoint_1.xdut.vref) v(xpoint_2.xdut.vref) v(xpoint_3.xdut.vref) v(xpoint_4.xdut.vref)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
.control

* operating point, both amplifier inputs at vref
op
let g1_1 = v(xpoint_1.xdut.xcore.g1) - v(xpoint_1.xdut.vref)
let g1_2 = v(xpoint_2.xdut.xcore.g1) - v(xpoint_2.xdut.vref)
let g1_3 = v(xpoint_3.xdut.xcore.g1) - v(xpoint_3.xdut.vref)
let g1_4 = v(xpoint_4.xdut.xcore.g1) - v(xpoint_4.xdut.vref)
let g2_1 = v(xpoint_1.xdut.xcore.g2) - v(xpoint_1.xdut.vref)
let g2_2 = v(xpoint_2.xdut.xcore.g2) - v(xpoint_2.xdut.vref)
let g2_3 = v(xpoint_3.xdut.xcore.g2) - v(xpoint_3.xdut.vref)
let g2_4 = v(xpoint_4.xdut.xcore.g2) - v(xpoint_4.xdut.vref)
let op_good = abs(g1_1) <= 50m & abs(g1_2) <= 50m & abs(g1_3) <= 50m & abs(g1_4) <= 50m
if op_good = 0
  echo "path: xdut.xcore.g1 from xdut.vref at points 1 to 4: $&g1_1 $&g1_2 $&g1_3 $&g1_4 V, more than 50 mV"
  quit 1
end
let op_good = abs(g2_1) <= 50m & abs(g2_2) <= 50m & abs(g2_3) <= 50m & abs(g2_4) <= 50m
if op_good = 0
  echo "path: xdut.xcore.g2 from xdut.vref at points 1 to 4: $&g2_1 $&g2_2 $&g2_3 $&g2_4 V, more than 50 mV"
  quit 1
end

* gain at 1 MHz
ac lin 1 1e6 1e6
let path_gain_1 = abs(v(xpoint_1.out)/v(xpoint_1.in))
let path_gain_2 = abs(v(xpoint_2.out)/v(xpoint_2.in))
let path_gain_3 = abs(v(xpoint_3.out)/v(xpoint_3.in))
let path_gain_4 = abs(v(xpoint_4.out)/v(xpoint_4.in))
print path_gain_1 path_gain_2 path_gain_3 path_gain_4
.endc

.end
