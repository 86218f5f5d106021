Forvel gain2_mc: gain-2 test setting at 1 MHz, one mismatch sample a run
* ------------------------------------------------------------------------
* gain2_mc.sp   gain-2 test setting, one mismatch sample a run
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include path_fixture.inc

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* Test mode: tone on tin, fixed gain 2. Vb at the supply, where the gain
* element loads vref most.
.param tsv=1 g2v=1

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsig   sig  0  0
vtsig  tsig 0  dc 0 ac 1
vvb    vbs  0  {vdd}

.save v(out) v(tin) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.vref)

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
let gain = abs(v(out)/v(tin))
let error_pct = 100*(gain/2 - 1)
print gain error_pct
.endc

.end
