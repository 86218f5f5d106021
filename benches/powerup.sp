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
* The gain is read over the last 5 us, t_hold after the ramp ends.
.param tsv=1 g2v=1 v0=0 t_ramp=10u t_hold=35u tone=0.05
* signoff sets t_hold only in a deck that names it in braces on its own.
.csparam t_settle = {t_hold}
.csparam t_stop = {t_ramp + t_hold}

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsig   sig  0  0
vtsig  tsig 0  sin(0 {tone} 1e6)
vvb    vbs  0  0

.save v(out) v(tin) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.vref)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
* Everything starts from zero, so the bias-free cores must start by
* themselves.
.control
tran 2n $&t_stop 0 2n uic
wrdata powerup.dat v(out) v(tin)

* operating point of the core after start-up, over whole tone periods
let g1_diff = v(xdut.xcore.g1) - v(xdut.vref)
let g2_diff = v(xdut.xcore.g2) - v(xdut.vref)
let read_from = t_stop - 5u
meas tran g1_error avg g1_diff from=$&read_from to=$&t_stop
meas tran g2_error avg g2_diff from=$&read_from to=$&t_stop
let op_good = abs(g1_error) <= 0.05 & abs(g2_error) <= 0.05
if op_good = 0
  echo "false operating point after start-up: g1 - vref $&g1_error V, g2 - vref $&g2_error V"
  quit 1
end
.endc

.end
