Forvel psrr: supply ripple at the output, gains 1 and 4
* ------------------------------------------------------------------------
* psrr.sp   supply ripple at the output, gains 1 and 4
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include path_fixture.inc

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
* The inputs stay quiet and 1 V of ripple rides on the supply, so the
* output is the supply gain (10 mV of ripple gives a hundredth of it).
vsig   sig  0  dc 0 ac 0
vtsig  tsig 0  0
vvb    vbs  0  0

.save v(out) v(vdd) v(in) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.vref)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
.control
alter @vsup[acmag] = 1

* operating point of the core at gain 1
op
let g1_error = v(xdut.xcore.g1) - v(xdut.vref)
let g2_error = v(xdut.xcore.g2) - v(xdut.vref)
let op_good = abs(g1_error) <= 0.05 & abs(g2_error) <= 0.05
if op_good = 0
  echo "false operating point at vb 0 V: g1 - vref $&g1_error V, g2 - vref $&g2_error V"
  quit 1
end
destroy

* gain 1
ac dec 20 10k 100meg
let supply_gain = abs(v(out)/v(vdd))
meas ac supply_gain1_100k find supply_gain at=100e3
meas ac supply_gain1_1m find supply_gain at=1e6
wrdata psrr_gain1.dat supply_gain
let gain1_100k = -db(supply_gain1_100k)
let gain1_1m   = -db(supply_gain1_1m)
set psrr_gain1_100k = "$&gain1_100k"
set psrr_gain1_1m   = "$&gain1_1m"
destroy

* Vb search by bisection, on the signal path with the ripple off
alter @vsup[acmag] = 0
alter @vsig[acmag] = 1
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

* gain 4
alter @vsig[acmag] = 0
alter @vsup[acmag] = 1
ac dec 20 10k 100meg
let supply_gain = abs(v(out)/v(vdd))
meas ac supply_gain4_100k find supply_gain at=100e3
meas ac supply_gain4_1m find supply_gain at=1e6
wrdata psrr_gain4.dat supply_gain

let psrr_gain1_100k_db = $psrr_gain1_100k
let psrr_gain1_1m_db   = $psrr_gain1_1m
let psrr_gain4_100k_db = -db(supply_gain4_100k)
let psrr_gain4_1m_db   = -db(supply_gain4_1m)
print psrr_gain1_100k_db psrr_gain1_1m_db psrr_gain4_100k_db psrr_gain4_1m_db
.endc

.end
