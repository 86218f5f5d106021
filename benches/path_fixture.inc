* ------------------------------------------------------------------------
* path_fixture.inc   analog path with its pin drives and loads
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include analog_circuits.inc

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param vdd=1.2
.param tsv=0 g2v=0 detv=0 repv=0 refv=0
.param v0=1 t_ramp=1n

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsup   vdd      0   pwl(0 {v0*vdd} {t_ramp} {vdd})
vgnd   vss      0   0

rsig   sig      in  50
rtsig  tsig     tin 50
rvb    vbs      vb  1k

* Static logic levels follow the supply, so a supply ramp carries them along.
etsel  tin_sel  0   vdd 0 {tsv}
etselb tin_selb 0   vdd 0 {1-tsv}
eg2    gain2    0   vdd 0 {g2v}
eg2b   gain2b   0   vdd 0 {1-g2v}
eadet  atb_det  0   vdd 0 {detv}
earep  atb_rep  0   vdd 0 {repv}
earef  atb_vref 0   vdd 0 {refv}

*----------------------------------------------------------------
* Loads
*----------------------------------------------------------------
cload  out      0   2p
rload  out      mid 10k
vmid   mid      0   {vdd/2}
rmeter atb      0   1g
cmeter atb      0   10p

*----------------------------------------------------------------
* Initial guesses
*----------------------------------------------------------------
* The DC iteration of the extracted path can wander into states far from
* mid-rail, where the device models return no number, so the core's
* inputs, the tap, vref and the output start at mid-rail. The benches
* still check g1 and g2 against vref after each operating point.
.nodeset v(xdut.vref)={vdd/2} v(xdut.xcore.g1)={vdd/2} v(xdut.xcore.g2)={vdd/2}
+ v(xdut.xcore.tap1)={vdd/2} v(out)={vdd/2}

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
xdut   vdd vss in tin vb out atb tin_sel tin_selb gain2 gain2b atb_det atb_rep atb_vref forvel_analog
