Forvel top_test: whole circuit in test mode, serial port in the loop
* ------------------------------------------------------------------------
* top_test.sp   whole circuit in test mode with the serial port
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include top_fixture.inc
.include top_frames.inc

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param vout_pp=0.35

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsig   sig  0  0
vtsig  tsig 0  sin(0 {vout_pp/4} 1e6)
vvb    vbs  0  {vdd}

.save v(out) v(tin) v(atb)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
* Vb sits at the supply, where the gain element loads vref most.
* Frames: wrong key at 1 us (its payload would select tin in normal mode,
* where Vb at the supply gives a gain near 7), test mode with the replica on atb at 3 us,
* detector on atb at 90 us. The replica is read before the detector
* switches in, and the detector at the end of the run.
.control
tran 5n 200u 0 5n
meas tran atb_replica avg v(atb) from=80u to=88u
meas tran atb_detector avg v(atb) from=190u to=199u

* tone amplitudes by a single-bin DFT over ten periods
linearize v(out) v(tin)
let w = 2*pi*1e6
let t = time
let window = (t ge 100u) and (t lt 110u)
let out_re = mean(window*v(out)*cos(w*t))/mean(window)
let out_im = mean(window*v(out)*sin(w*t))/mean(window)
let tin_re = mean(window*v(tin)*cos(w*t))/mean(window)
let tin_im = mean(window*v(tin)*sin(w*t))/mean(window)
let gain = sqrt(out_re^2 + out_im^2)/sqrt(tin_re^2 + tin_im^2)
let gain_error_pct = 100*(gain/2 - 1)

let late = (t ge 189u) and (t lt 199u)
let late_re = mean(late*v(out)*cos(w*t))/mean(late)
let late_im = mean(late*v(out)*sin(w*t))/mean(late)
let amplitude = 2*sqrt(late_re^2 + late_im^2)
* reading scale of the datasheet
let scale = 1.18
let reading = scale*(tran1.atb_replica - tran1.atb_detector)
let reading_error_pct = 100*(reading/amplitude - 1)
let early = (t ge 1.95u) and (t lt 2.95u)
let early_re = mean(early*v(out)*cos(w*t))/mean(early)
let early_im = mean(early*v(out)*sin(w*t))/mean(early)
let wrong_key_out_mv = 2e3*sqrt(early_re^2 + early_im^2)
print gain_error_pct amplitude reading reading_error_pct wrong_key_out_mv
.endc

.end
