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
.param step_v=0.05 t_step=100n

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsig   sig  0  pwl(0 0 {t_step} 0 {t_step+2n} {step_v})
vtsig  tsig 0  0
vvb    vbs  0  0

.save v(out)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
* The input high-pass (about 6 us) droops the settled level by a few
* percent over the window, so the level at the peak (about 15 ns after
* the edge) is taken from a straight line through two late samples.
.control
tran 0.2n 500n 0 0.2n
meas tran v_before avg v(out) from=50n to=95n
meas tran v_peak max v(out) from=100n to=300n
meas tran v_late1 avg v(out) from=340n to=360n
meas tran v_late2 avg v(out) from=440n to=460n
let slope = (v_late2 - v_late1)/100n
let v_final = v_late1 + slope*(115n - 350n)
let overshoot_pct = 100*(v_peak - v_final)/(v_final - v_before)
print overshoot_pct
.endc

.end
