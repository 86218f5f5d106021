Forvel thd: harmonic distortion at 200 mVpp output, gain 2 set by Vb
* ------------------------------------------------------------------------
* thd.sp   harmonic distortion at gain 2 and 200 mVpp
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include path_fixture.inc

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param vout_pk=0.1 fsig=1e6

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsig   sig  0  dc 0 ac 1 sin(0 {vout_pk/2} {fsig})
vtsig  tsig 0  0
vvb    vbs  0  0

.save v(out) v(in)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
.control

* Vb search for gain 2 at 1 MHz
set vb_low = 0
set vb_high = 1.32
let step = 0
while step < 16
  let vb_try = ($vb_low + $vb_high)/2
  alter vvb dc = $&vb_try
  ac lin 1 1e6 1e6
  let gain_now = abs(v(out)/v(in))
  set gain_try = "$&gain_now"
  if gain_now > 2
    set vb_high = "$&vb_try"
  else
    set vb_low = "$&vb_try"
  end
  destroy
  let step = step + 1
end
let gain_found = $gain_try
if abs(gain_found - 2) > 0.01
  echo "gain 2 not reached: last gain $gain_try at vb $vb_low to $vb_high V"
  quit 1
end
echo "vb for gain 2: $vb_low to $vb_high V"

* input sized for 200 mVpp at the output
let amplitude = 0.1/gain_found
alter @vsig[sin] = [ 0 $&amplitude 1e6 ]
tran 1n 9u 0 1n
wrdata thd.dat v(out)
.endc

.end
