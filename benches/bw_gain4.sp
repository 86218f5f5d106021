Forvel bw_gain4: -3 dB bandwidth with Vb set for a gain of 4 at 1 MHz
* ------------------------------------------------------------------------
* bw_gain4.sp   -3 dB bandwidth with Vb set for gain 4
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include path_fixture.inc

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsig   sig  0  dc 0 ac 1
vtsig  tsig 0  0
vvb    vbs  0  0

.save v(out) v(in) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.vref)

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
  if gain_now > 4
    set vb_high = "$&vb_try"
  else
    set vb_low = "$&vb_try"
  end
  destroy
  let step = step + 1
end
let gain_found = $gain_try
if abs(gain_found - 4) > 0.02
  echo "gain 4 not reached: last gain $gain_try at vb $vb_low to $vb_high V"
  quit 1
end

* response
ac dec 40 100k 1g
let gain = abs(v(out)/v(in))
meas ac gain_1mhz find gain at=1e6
let gain_db = db(gain/gain_1mhz)
meas ac bw when gain_db=-3 fall=last
let bw_mhz = bw/1e6
echo "vb for gain 4: $vb_low to $vb_high V"
print bw_mhz
.endc

.end
