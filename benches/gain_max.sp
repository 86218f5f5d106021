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

.save v(out) v(in)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
.control
ac lin 1 1e6 1e6
let gain = abs(v(out)/v(in))
print gain
.endc

.end
