Forvel offset: output offset from vref with Vb set for one gain at 1 MHz
* ------------------------------------------------------------------------
* offset.sp   output offset at one gain, no signal
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include path_fixture.inc

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param gain_target=4
.csparam target = {gain_target}

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsig   sig  0  dc 0 ac 1
vtsig  tsig 0  0
vvb    vbs  0  0

.save v(out) v(in) v(vdd) v(xdut.vref) v(xdut.xcore.g1) v(xdut.xcore.g2)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
.control

* Vb search by bisection
set vb_low = 0
set vb_high = 1.32
let step = 0
while step < 16
  let vb_try = ($vb_low + $vb_high)/2
  alter vvb dc = $&vb_try
  op
  let g1_error = v(xdut.xcore.g1) - v(xdut.vref)
  let g2_error = v(xdut.xcore.g2) - v(xdut.vref)
  let op_good = abs(g1_error) <= 0.05 & abs(g2_error) <= 0.05
  if op_good = 0
    echo "false operating point at vb $&vb_try V: g1 - vref $&g1_error V, g2 - vref $&g2_error V"
    quit 1
  end
  destroy
  ac lin 1 1e6 1e6
  let gain_now = abs(v(out)/v(in))
  set gain_try = "$&gain_now"
  if gain_now > target
    set vb_high = "$&vb_try"
  else
    set vb_low = "$&vb_try"
  end
  destroy
  let step = step + 1
end
let gain_found = $gain_try
if abs(gain_found/target - 1) > 0.005
  echo "gain $&target not reached: last gain $gain_try at vb $vb_low to $vb_high V"
  quit 1
end
echo "vb for gain $&target: $vb_low to $vb_high V"

* offset at the last Vb tried
op
let gain_offset = 1000*(v(out) - v(xdut.vref))
set gain_offset = "$&gain_offset"
let top = v(vdd)
set top = "$&top"
destroy

* offset with Vb at the supply, where the gain is highest
alter vvb dc = $top
op
let g1_error = v(xdut.xcore.g1) - v(xdut.vref)
let g2_error = v(xdut.xcore.g2) - v(xdut.vref)
let op_good = abs(g1_error) <= 0.05 & abs(g2_error) <= 0.05
if op_good = 0
  echo "false operating point at vb $top V: g1 - vref $&g1_error V, g2 - vref $&g2_error V"
  quit 1
end
let offset_max_gain_mv = 1000*(v(out) - v(xdut.vref))
let offset_mv = $gain_offset
print offset_mv offset_max_gain_mv
.endc

.end
