* top_test: whole circuit in test mode, serial port in the loop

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
* Frames: wrong key at 1 us, test mode with the replica on atb at 3 us,
* detector on atb at 120 us. The replica is read before the detector
* switches in, and the detector at the end of the run.
.control
tran 5n 200u 0 5n
meas tran atb_replica avg v(atb) from=110u to=118u
meas tran atb_detector avg v(atb) from=190u to=199u

* tone amplitudes by a single-bin DFT over ten periods
let w = 2*pi*1e6
linearize v(out) v(tin)
let t = time
let window = (t ge 100u) and (t lt 110u)
let out_re = sum(window*v(out)*cos(w*t))/sum(window)
let out_im = sum(window*v(out)*sin(w*t))/sum(window)
let tin_re = sum(window*v(tin)*cos(w*t))/sum(window)
let tin_im = sum(window*v(tin)*sin(w*t))/sum(window)
let gain = sqrt(out_re^2 + out_im^2)/sqrt(tin_re^2 + tin_im^2)
let gain_error_pct = 100*(gain/2 - 1)

let late = (t ge 189u) and (t lt 199u)
let late_re = sum(late*v(out)*cos(w*t))/sum(late)
let late_im = sum(late*v(out)*sin(w*t))/sum(late)
let amplitude = 2*sqrt(late_re^2 + late_im^2)
* reading scale of the datasheet
let scale = 1.16
let reading = scale*(atb_replica - atb_detector)
let reading_error_pct = 100*(reading/amplitude - 1)
print gain_error_pct amplitude reading reading_error_pct
.endc

.end
