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

.save v(out) v(in) v(xdut.vref)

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
let offset_mv = 1000*(v(out) - v(xdut.vref))
print offset_mv
.endc

.end
