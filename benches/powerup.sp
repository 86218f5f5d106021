Forvel powerup: gain-2 setting after a supply ramp with a tone applied
* ------------------------------------------------------------------------
* powerup.sp   gain-2 setting after a supply ramp with a tone
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include path_fixture.inc

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param tsv=1 g2v=1 v0=0 t_ramp=10u tone=0.05

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsig   sig  0  0
vtsig  tsig 0  sin(0 {tone} 1e6)
vvb    vbs  0  0

.save v(out) v(tin)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
* Everything starts from zero, so the bias-free cores must start by
* themselves; the gain is read 30 us after the ramp ends.
.control
tran 2n 45u 40u 2n uic
linearize v(out) v(tin)
let t = time
let w = 2*pi*1e6
let out_re = mean(v(out)*cos(w*t))
let out_im = mean(v(out)*sin(w*t))
let tin_re = mean(v(tin)*cos(w*t))
let tin_im = mean(v(tin)*sin(w*t))
let gain = sqrt(out_re^2 + out_im^2)/sqrt(tin_re^2 + tin_im^2)
let gain_error_pct = 100*(gain/2 - 1)
print gain gain_error_pct
.endc

.end
