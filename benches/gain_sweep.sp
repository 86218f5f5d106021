Forvel gain_sweep: gain and bandwidth against Vb
* ------------------------------------------------------------------------
* gain_sweep.sp   gain and bandwidth against Vb at one corner
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include path_fixture.inc

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* Vb = 0, then sweep_points - 1 settings from sweep_from to 1.32 V
.param sweep_points=12 sweep_from=0.35
.csparam points = {sweep_points}
.csparam from = {sweep_from}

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
* One AC run a Vb setting, written to gain_sweep_N.dat in the run folder
* for scripts/plot_gain.py; the summary lines are plain text.
.control
let step = 0
while step < points
  let vb_now = from + step*(1.32 - from)/(points - 1)
  if step = 0
    let vb_now = 0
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
  ac dec 20 100k 1g
  let gain = abs(v(out)/v(in))
  meas ac gain_1mhz find gain at=1e6
  let gain_db = db(gain/gain_1mhz)
  meas ac bw when gain_db=-3 fall=last
  echo "vb $&vb_now V: gain at 1 MHz $&gain_1mhz, bandwidth $&bw Hz"
  set index = "$&step"
  set file = gain_sweep_{$index}.dat
  wrdata $file gain
  destroy
  let step = step + 1
end
let settings_checked = points
print settings_checked
.endc

.end
