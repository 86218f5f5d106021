* ------------------------------------------------------------------------
* bandwidth.cir   -3 dB bandwidth of the whole analog path at gains 1 and 4
* ------------------------------------------------------------------------

* Gain 1 is Vb at 0. For gain 4, Vb is found by bisection on the gain at
* 1 MHz, as in the whole-circuit bench bw_gain4, from 50 mV below to 150 mV
* above .param vb_guess, which the model command sets near gain 4. Every
* step costs an operating point, which at the cold corners needs gmin
* stepping, hence the narrow range.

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
vvb_4  vbs_4 0   0
xgain_1 vdd vss sig tsig low high mid vbs_1 forvel_model_point
xgain_4 vdd vss sig tsig low high mid vbs_4 forvel_model_point

.csparam search_low = {max(vb_guess - 0.05, 0)}
.csparam search_high = {min(vb_guess + 0.15, vdd)}

.save v(xgain_1.out) v(xgain_4.out) v(xgain_1.in) v(xgain_4.in)
+ v(xgain_1.xdut.xcore.g1) v(xgain_4.xdut.xcore.g1) v(xgain_1.xdut.xcore.g2) v(xgain_4.xdut.xcore.g2)
+ v(xgain_1.xdut.vref) v(xgain_4.xdut.vref)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
* The search keeps its bounds in the constants plot, which every AC run
* can see.
.control

* Vb search for gain 4
setplot const
let vb_low = search_low
let vb_high = search_high
let vb_try = 0
let step = 0
while const.step < 11
  let const.vb_try = (const.vb_low + const.vb_high)/2
  alter vvb_4 dc = $&const.vb_try
  ac lin 1 1e6 1e6
  if abs(v(xgain_4.out)/v(xgain_4.in)) > 4
    let const.vb_high = const.vb_try
  else
    let const.vb_low = const.vb_try
  end
  destroy
  let const.step = const.step + 1
end
setplot const
let vb_gain4 = (vb_low + vb_high)/2
alter vvb_4 dc = $&vb_gain4

* operating point, both amplifier inputs at vref
op
let g1_1 = v(xgain_1.xdut.xcore.g1) - v(xgain_1.xdut.vref)
let g2_1 = v(xgain_1.xdut.xcore.g2) - v(xgain_1.xdut.vref)
let g1_4 = v(xgain_4.xdut.xcore.g1) - v(xgain_4.xdut.vref)
let g2_4 = v(xgain_4.xdut.xcore.g2) - v(xgain_4.xdut.vref)
let op_good = abs(g1_1) <= 50m & abs(g2_1) <= 50m
if op_good = 0
  echo "bandwidth: at Vb 0, xdut.xcore.g1 sits $&g1_1 V and xdut.xcore.g2 $&g2_1 V from xdut.vref, more than 50 mV"
  quit 1
end
let op_good = abs(g1_4) <= 50m & abs(g2_4) <= 50m
if op_good = 0
  echo "bandwidth: at Vb $&const.vb_gain4 V, xdut.xcore.g1 sits $&g1_4 V and xdut.xcore.g2 $&g2_4 V from xdut.vref, more than 50 mV"
  quit 1
end

* response
ac dec 40 100k 1g
let response_1 = abs(v(xgain_1.out)/v(xgain_1.in))
let response_4 = abs(v(xgain_4.out)/v(xgain_4.in))
meas ac gain_1 find response_1 at=1e6
meas ac gain_4 find response_4 at=1e6
if abs(gain_4 - 4) > 0.01
  echo "bandwidth: gain 4 not reached, $&gain_4 at Vb $&const.vb_gain4 V"
  quit 1
end
let response_1_db = db(response_1/gain_1)
let response_4_db = db(response_4/gain_4)
meas ac bw_gain1 when response_1_db=-3 fall=last
meas ac bw_gain4 when response_4_db=-3 fall=last
echo "vb_gain4 = $&const.vb_gain4"
.endc

.end
