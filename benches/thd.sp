Forvel thd: harmonic distortion at one output level and one gain set by Vb
* ------------------------------------------------------------------------
* thd.sp   harmonic distortion at one output level and gain
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include path_fixture.inc

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* vout_pp is the output fundamental in volts peak-to-peak. A gain_target of
* 1 holds Vb at 0, where the gain element is off. scripts/measure.py takes
* 0.2 Vpp when signoff sets no level, so change both defaults together.
.param vout_pp=0.2 gain_target=2
.csparam level  = {vout_pp}
.csparam target = {gain_target}

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsig   sig  0  dc 0 ac 1 sin(0 0 1e6)
vtsig  tsig 0  0
vvb    vbs  0  0

.save v(out) v(in) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.vref)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
.control

if target < 1
  echo "thd: gain_target $&target is below 1"
  quit 1
end

* Vb search at 1 MHz
set vb_low = 0
set vb_high = 1.32
if target > 1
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
else
  set vb_high = 0
  alter vvb dc = 0
  op
  let g1_error = v(xdut.xcore.g1) - v(xdut.vref)
  let g2_error = v(xdut.xcore.g2) - v(xdut.vref)
  let op_good = abs(g1_error) <= 0.05 & abs(g2_error) <= 0.05
  if op_good = 0
    echo "false operating point at vb 0 V: g1 - vref $&g1_error V, g2 - vref $&g2_error V"
    quit 1
  end
  destroy
  ac lin 1 1e6 1e6
  let gain_now = abs(v(out)/v(in))
  set gain_try = "$&gain_now"
  destroy
end
let gain_found = $gain_try
echo "vb for gain $&target: $vb_low to $vb_high V, gain $gain_try"

* output level
* The gain rises with level, so an input sized from the AC gain misses the
* level by several percent. A short first run measures the output, and the
* input is rescaled until a full run lands within 1%.
let amplitude_now = level/(2*gain_found)
set amplitude = "$&amplitude_now"
set tstop = 5u
set tfrom = 2u
set level_error = 1
let pass = 0
while pass < 4
  let amplitude_now = $amplitude
  alter @vsig[sin] = [ 0 $&amplitude_now 1e6 ]
  tran 1n $tstop 0 1n
  wrdata thd.dat v(out) v(in)

  * fundamental over whole periods on an even grid
  linearize v(out)
  let first = $tfrom/1n
  let last = $tstop/1n - 1
  let out_sin = v(out)*sin(2*pi*1e6*time)
  let out_cos = v(out)*cos(2*pi*1e6*time)
  let out_pp = 4*sqrt(mean(out_sin[first,last])^2 + mean(out_cos[first,last])^2)
  let error_now = abs(out_pp/level - 1)
  echo "pass $&pass to $tstop: input $&amplitude_now V, output $&out_pp Vpp"
  let amplitude_now = amplitude_now*level/out_pp
  set amplitude = "$&amplitude_now"
  let pass = pass + 1
  if pass > 1
    set level_error = "$&error_now"
    if error_now < 0.01
      break
    end
  end
  destroy all
  set tstop = 9u
  set tfrom = 4u
end
let error_last = $level_error
if error_last > 0.01
  echo "thd: output level $&level Vpp not reached to 1%"
  quit 1
end
.endc

.end
