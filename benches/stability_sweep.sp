Forvel stability_sweep: peaking and step overshoot over the whole gain range
* ------------------------------------------------------------------------
* stability_sweep.sp   peaking and overshoot against Vb and at gain 2
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include path_fixture.inc

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param t_step=100n t_edge=0.1n
.csparam vout_step=0.1

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
* The unit step is scaled by esig for each setting, so that the output
* always steps by 100 mV. rsig in the fixture stays the 50 Ohm source.
vunit  unit 0  dc 0 ac 1 pwl(0 0 {t_step} 0 {t_step+t_edge} 1)
esig   sig  0  unit 0 1
vtsig  tsig 0  0
vvb    vbs  0  0

.save v(out) v(in) v(vdd) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.vref)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
* Settings: Vb = 0, Vb found for each gain on the list, Vb at the supply,
* then the fixed gain-2 setting with Vb at the supply. Each setting writes
* its gain against frequency and its step response into the run folder,
* and scripts/measure.py takes peaking and overshoot from them.
.control
op
let vdd_now = v(vdd)
set top = "$&vdd_now"
destroy
setplot const
let top = $top

* gain at 1 MHz on a Vb grid
let points = 49
let grid_vb = vector(points)*top/(points - 1)
let grid_gain = vector(points)
let i = 0
while i < points
  let vb_now = grid_vb[i]
  alter vvb dc = $&vb_now
  op
  let g1_error = v(xdut.xcore.g1) - v(xdut.vref)
  let g2_error = v(xdut.xcore.g2) - v(xdut.vref)
  let op_good = abs(g1_error) <= 0.05 & abs(g2_error) <= 0.05
  if op_good = 0
    echo "false operating point at vb $&vb_now V: g1 - vref $&g1_error V, g2 - vref $&g2_error V"
    quit 1
  end
  destroy
  ac lin 1 1e6 1e6
  let gain_now = abs(v(out)/v(in))
  let grid_gain[i] = gain_now
  destroy
  let i = i + 1
end

* Vb for each gain on the list, interpolated on the grid
let targets = vector(10)
compose targets values 1.03 1.07 1.12 1.2 1.35 1.5 1.7 2.0 2.6 3.3
let count = length(targets)
let settings = vector(count + 2)
let settings[0] = 0
let k = 0
while k < count
  let found = 0
  let i = 1
  while i < points
    if found = 0
      if grid_gain[i] >= targets[k]
        let frac = (targets[k] - grid_gain[i-1])/(grid_gain[i] - grid_gain[i-1])
        let settings[k+1] = grid_vb[i-1] + frac*(grid_vb[i] - grid_vb[i-1])
        let found = 1
      end
    end
    let i = i + 1
  end
  if found = 0
    let target_now = targets[k]
    echo "gain $&target_now not reached with Vb at the supply"
    quit 1
  end
  let k = k + 1
end
let settings[count+1] = top

* one AC run and one step a setting, the last with the fixed gain 2
let total = count + 3
let s = 0
while s < total
  if s < total - 1
    let vb_now = settings[s]
    alter @eg2[gain] = 0
    alter @eg2b[gain] = 1
  else
    let vb_now = top
    alter @eg2[gain] = 1
    alter @eg2b[gain] = 0
  end
  alter vvb dc = $&vb_now
  op
  let g1_error = v(xdut.xcore.g1) - v(xdut.vref)
  let g2_error = v(xdut.xcore.g2) - v(xdut.vref)
  let op_good = abs(g1_error) <= 0.05 & abs(g2_error) <= 0.05
  if op_good = 0
    echo "false operating point at vb $&vb_now V: g1 - vref $&g1_error V, g2 - vref $&g2_error V"
    quit 1
  end
  destroy
  alter @esig[gain] = 1
  ac dec 40 100k 2g
  let gain = abs(v(out)/v(in))
  meas ac gain_1mhz find gain at=1e6
  set index = "$&s"
  set file = stability_ac_{$index}.dat
  wrdata $file gain
  let scale = vout_step/gain_1mhz
  set scale = "$&scale"
  set gain_found = "$&gain_1mhz"
  destroy
  alter @esig[gain] = $scale
  tran 0.05n 400n 0 0.05n
  set file = stability_step_{$index}.dat
  wrdata $file v(out)
  destroy
  echo "setting $index: vb $&vb_now V, gain at 1 MHz $gain_found"
  let s = s + 1
end
.endc

.end
