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
tran 2n 45u 0 2n uic
wrdata powerup.dat v(out) v(tin)
.endc

.end
