Forvel mid-rail follower: step, output impedance and offset
* ------------------------------------------------------------------------
* vref_step.sp   mid-rail follower step, impedance and offset
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------
.include ../circuits/forvel_aux.spice
.include ../circuits/forvel_vref.spice
.include ../circuits/forvel_gain.spice

* ------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------
.options nopage

* ------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------
.param vdd=1.2
.param step=20m
.param delay=200n
.param edge=2n

* ------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------
vsup  vdd  0 {vdd}
vload vdda 0 {vdd}
vout  out  0 {vdd/2}

* mid-rail divider, stepped at its foot
* The supply filter ahead of the real follower is left off, so that the 2 ns
* edge reaches the follower through the 15 kOhm of the string.
vfoot foot 0 pulse(0 {2*step} {delay} {edge} {edge} 1 2)
xrtop vdda vmid 0 rppd w=1u l=116.5u
xrbot vmid foot 0 rppd w=1u l=116.5u

* gain element fully on, tap held by R1
xgain tap  vref vdda 0 vdda 0 forvel_gain
xr1   out  tap  0 rppd w=1u l=38.7u

* gain-2 divider
xr1b  out  tap2 0 rppd w=1u l=77.6u
xr2b  tap2 vref 0 rppd w=1u l=77.6u

* input bias resistors, coupling capacitors and 50 Ohm sources
xrb1  in1  vref 0 rhigh w=0.5u l=216u
xcc1  pin1 in1     cap_cmim w=73u l=73u
rs1   pin1 0    50
xrb2  in2  vref 0 rhigh w=0.5u l=216u
xcc2  pin2 in2     cap_cmim w=73u l=73u
rs2   pin2 0    50

* impedance probe, active in the AC run only
iprobe 0 vref dc 0 ac 1

* wire
cvref vref 0 20f

* ------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------
xvref vmid vref vdd 0 forvel_vref

* ------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------
.control
save v(vref) v(vmid) v(vdd) i(vsup)

* offset and supply
op
let offset = (v(vref) - v(vmid))*1e3
let supply = -i(vsup)*1e6
let half = v(vdd)/2
let vrefdc = v(vref)
if abs(vrefdc - half) gt 50m
  echo "operating point failed: vref $&vrefdc V"
  quit 1
end
set offset = $&offset
set supply = $&supply

* output impedance at 1 MHz
ac lin 1 1meg 1meg
let zout = mag(v(vref))
set zout = $&zout

* step response
tran 0.2n 1.5u 0 0.5n
let before = (time ge 150n)*(time le 195n)
let late   = (time ge 1.3u)
let after  = (time ge 200n)
let vstart = mean(v(vref)*before)/mean(before)
let vfinal = mean(v(vref)*late)/mean(late)
let vpeak  = vecmax(v(vref)*after)
let rise   = (vfinal - vstart)*1e3
if (rise lt 15) or (rise gt 25)
  echo "step not measured: vref moved $&rise mV"
  quit 1
end
let overshoot = (vpeak - vfinal)/(vfinal - vstart)*100

* The final value only counts once vref has stopped moving, so the
* window before it must agree to 2 % of the step.
let earlier = (time ge 1.1u)*(time le 1.3u)
let vearlier = mean(v(vref)*earlier)/mean(earlier)
let drift = (vfinal - vearlier)/(vfinal - vstart)*100
if abs(drift) gt 2
  echo "vref has not settled: it moves $&drift % of the step from 1.1-1.3 us to 1.3-1.5 us"
  quit 1
end

echo "follower supply current $supply uA, step $&rise mV"
echo "overshoot_pct = $&overshoot"
echo "zout_ohm = $zout"
echo "offset_mv = $offset"
.endc

.end
