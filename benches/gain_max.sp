Forvel gain_max: gain at 1 MHz with Vb at the supply
* ------------------------------------------------------------------------
* gain_max.sp   gain at 1 MHz with Vb at the supply
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include path_fixture.inc

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsig   sig  0  dc 0 ac 1
vtsig  tsig 0  0
vvb    vbs  0  {vdd}

.save v(out) v(in) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.vref)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
.control
* operating point of the core
op
let g1_error = v(xdut.xcore.g1) - v(xdut.vref)
let g2_error = v(xdut.xcore.g2) - v(xdut.vref)
let op_good = abs(g1_error) <= 0.05 & abs(g2_error) <= 0.05
if op_good = 0
  echo "false operating point at vb vdd V: g1 - vref $&g1_error V, g2 - vref $&g2_error V"
  quit 1
end
destroy

ac lin 1 1e6 1e6
let gain = abs(v(out)/v(in))
print gain
.endc

.end
