Forvel supply: idle supply current of the whole circuit
* ------------------------------------------------------------------------
* supply.sp   idle supply current of the whole circuit
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include top_fixture.inc

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsig   sig   0  0
vtsig  tsig  0  0
vvb    vbs   0  0
vsclk  sclk  0  0
vsdi   sdi   0  0
vcsn   csn   0  {vdd}
vrst   rst_n 0  {vdd}

.save i(vsup)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
* Taken from a transient, since a failed operating point falls back to
* a transient one without saying so.
.control
tran 10n 3u 0 10n
meas tran idd avg i(vsup) from=2u to=3u
let idd_ma = -idd*1e3
print idd_ma
.endc

.end
