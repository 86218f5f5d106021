Forvel detector reading against output amplitude
* ------------------------------------------------------------------------
* detector.sp   detector reading error at one output amplitude
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- include
.include ../circuits/forvel_divider.spice
.include ../circuits/forvel_detector.spice

* ---------------------------------------------------------------- options
* The bleed currents are a few tens of nA, so abstol is set well below them.
.option abstol=1e-13

* ---------------------------------------------------------------- parameters
.param vdd      = 1.2
.param vout_pp  = 0.35
.param fsig     = 1meg
.csparam scale  = 1.18
.csparam tstop  = 300u

* ---------------------------------------------------------------- force
vsup  supply 0      {vdd}
rsup  supply vdd    1

* amplifier output
vsig  src    0      sin({vdd/2} {vout_pp/2} {fsig})
rsrc  src    out    50

* test bus meter, one on each reading node
rmdet det    0      1g
cmdet det    0      10p
rmrep rep    0      1g
cmrep rep    0      10p

* ---------------------------------------------------------------- dut
xdiv  vdd    0      vhi vmid vlo vdet forvel_divider
xdet  out    vdet   det rep vdd 0 forvel_detector

* ---------------------------------------------------------------- control
.control
save out det rep

* windows
let tend    = tstop
let tlast   = tstop - 4u
let tearly  = tstop - 44u
let tearly2 = tstop - 40u

* Every measure is preset to a sentinel, because a failed meas keeps the old value.
let out_hi = -1
let out_lo = -1
let det_v  = -1
let rep_v  = -1
let det_d1 = -1
let det_d2 = -1
let det_d3 = -1
let det_d4 = -1

tran 5n $&tend 0 5n

* amplitude at the detector input
meas tran out_hi max v(out) from=$&tlast to=$&tend
meas tran out_lo min v(out) from=$&tlast to=$&tend

* readings, averaged over whole periods
meas tran det_v  avg v(det) from=$&tlast to=$&tend
meas tran rep_v  avg v(rep) from=$&tlast to=$&tend

* settling of the hold node
meas tran det_d1 avg v(det) from=60u  to=64u
meas tran det_d2 avg v(det) from=100u to=104u
meas tran det_d3 avg v(det) from=140u to=144u
meas tran det_d4 avg v(det) from=$&tearly to=$&tearly2

if out_hi <= 0 or out_lo <= 0 or det_v <= 0 or rep_v <= 0
  echo "detector: a reading was not measured"
  quit 1
end
if det_d1 <= 0 or det_d2 <= 0 or det_d3 <= 0 or det_d4 <= 0
  echo "detector: the settling windows were not measured"
  quit 1
end

let amplitude = (out_hi - out_lo)/2
if amplitude < 0.01
  echo "detector: no signal at the detector input"
  quit 1
end

* A reading taken before the hold node has settled is meaningless.
let drift = abs(det_v - det_d4)
if drift > 1e-4
  echo "detector: det still moving by $&drift V over the last 40 us"
  quit 1
end

let ratio = (det_d1 - det_d2)/(det_d2 - det_d3)
if ratio <= 1
  echo "detector: hold node does not settle exponentially"
  quit 1
end

let amplitude_mv      = 1000*amplitude
let reading_error_pct = 100*(scale*(rep_v - det_v)/amplitude - 1)
let hold_tau_us       = 40/ln(ratio)

echo "amplitude_mv = $&amplitude_mv"
echo "hold_tau_us = $&hold_tau_us"
echo "reading_error_pct = $&reading_error_pct"
.endc

.end
