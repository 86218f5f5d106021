Forvel gain1_step: small step response at gain 1 (Vb = 0)
* ------------------------------------------------------------------------
* gain1_step.sp   small step response at gain 1 (Vb = 0)
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include path_fixture.inc

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param step_v=0.05 t_step=100n t_edge=0.1n

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsig   sig  0  pwl(0 0 {t_step} 0 {t_step+t_edge} {step_v})
vtsig  tsig 0  0
vvb    vbs  0  0

.save v(out) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.vref)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
* The input high-pass (about 6 us) droops the settled level by a few
* percent over the window, so scripts/measure.py takes the level at the
* peak from a straight line through two late windows.
.control
* operating point of the core
op
let g1_error = v(xdut.xcore.g1) - v(xdut.vref)
let g2_error = v(xdut.xcore.g2) - v(xdut.vref)
let op_good = abs(g1_error) <= 0.05 & abs(g2_error) <= 0.05
if op_good = 0
  echo "false operating point at vb 0 V: g1 - vref $&g1_error V, g2 - vref $&g2_error V"
  quit 1
end
destroy

tran 0.02n 500n 0 0.02n
wrdata gain1_step.dat v(out)
.endc

.end
