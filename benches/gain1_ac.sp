Forvel gain1_ac: small-signal response at gain 1 (Vb = 0)
* ------------------------------------------------------------------------
* gain1_ac.sp   small-signal response at gain 1 (Vb = 0)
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
vvb    vbs  0  0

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
  echo "false operating point at vb 0 V: g1 - vref $&g1_error V, g2 - vref $&g2_error V"
  quit 1
end
destroy

ac dec 40 100k 1g
let gain = abs(v(out)/v(in))
meas ac gain_1mhz find gain at=1e6
meas ac gain_peak max gain
let peaking_db = 20*log10(gain_peak/gain_1mhz)
let gain_db = db(gain/gain_1mhz)
meas ac bw when gain_db=-3 fall=last
let bw_mhz = bw/1e6
print peaking_db bw_mhz
.endc

.end
