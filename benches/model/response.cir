* ------------------------------------------------------------------------
* response.cir   closed-loop response of the whole analog path at two gains
* ------------------------------------------------------------------------

* Gain 1 is Vb at 0, the other gain is set by .param vb_fit from the model
* command. The feedback that reaches the M2 gate is recorded with the
* output, so that the amplifier and the path ahead of the loop can be told
* apart.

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

vvb_1  vbs_1 0   0
vvb_2  vbs_2 0   {vb_fit}
xgain_1 vdd vss sig tsig low high mid vbs_1 forvel_model_point
xgain_2 vdd vss sig tsig low high mid vbs_2 forvel_model_point

.save v(xgain_1.out) v(xgain_2.out) v(xgain_1.in) v(xgain_2.in)
+ v(xgain_1.xdut.xcore.g1) v(xgain_2.xdut.xcore.g1) v(xgain_1.xdut.xcore.g2) v(xgain_2.xdut.xcore.g2)
+ v(xgain_1.xdut.vref) v(xgain_2.xdut.vref)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
.control

* operating point, both amplifier inputs at vref
op
let g1_1 = v(xgain_1.xdut.xcore.g1) - v(xgain_1.xdut.vref)
let g2_1 = v(xgain_1.xdut.xcore.g2) - v(xgain_1.xdut.vref)
let g1_2 = v(xgain_2.xdut.xcore.g1) - v(xgain_2.xdut.vref)
let g2_2 = v(xgain_2.xdut.xcore.g2) - v(xgain_2.xdut.vref)
let op_good = abs(g1_1) <= 50m & abs(g2_1) <= 50m & abs(g1_2) <= 50m & abs(g2_2) <= 50m
if op_good = 0
  echo "response: xdut.xcore.g1 sits $&g1_1 and $&g1_2 V, xdut.xcore.g2 $&g2_1 and $&g2_2 V from xdut.vref at the two gains, more than 50 mV"
  quit 1
end

ac dec 20 1meg 1g
let gain_1 = v(xgain_1.out)/v(xgain_1.in)
let gain_2 = v(xgain_2.out)/v(xgain_2.in)
let feedback_1 = v(xgain_1.xdut.xcore.g2)/v(xgain_1.out)
let feedback_2 = v(xgain_2.xdut.xcore.g2)/v(xgain_2.out)
wrdata response.dat real(gain_1) imag(gain_1) real(feedback_1) imag(feedback_1) real(gain_2) imag(gain_2) real(feedback_2) imag(feedback_2)
.endc

.end
