Forvel gain_sweep: gain and bandwidth against Vb
* ------------------------------------------------------------------------
* gain_sweep.sp   gain and bandwidth against Vb at one corner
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

.save v(out) v(in)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
* One AC run a Vb setting, written to gain_sweep_N.dat in the run folder
* for scripts/plot_gain.py; the summary lines are plain text.
.control
let settings = vector(12)
let step = 0
while step < 12
  let vb_now = 0.35 + step*(1.32 - 0.35)/11
  if step = 0
    let vb_now = 0
  end
  alter vvb dc = $&vb_now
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
.endc

.end
