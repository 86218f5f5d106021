* ------------------------------------------------------------------------
* top_fixture.inc   whole circuit with its pin drives and loads
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include ../circuits/forvel.spice
.include ../circuits/forvel_serial.spice
.include analog_circuits.inc

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param vdd=1.2
.param v0=1 t_ramp=1n

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsup   vdd      0   pwl(0 {v0*vdd} {t_ramp} {vdd})
vgnd   vss      0   0

rsig   sig      in  50
rtsig  tsig     tin 50
rvb    vbs      vb  1k

*----------------------------------------------------------------
* Loads
*----------------------------------------------------------------
cload  out      0   2p
rload  out      mid 10k
vmid   mid      0   {vdd/2}
rmeter atb      0   1g
cmeter atb      0   10p

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
xdut   vdd vss in tin vb out atb sclk sdi csn rst_n forvel
