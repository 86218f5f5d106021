Forvel gain1_loop: loop gain at gain 1 (Vb = 0), Tian probe at the M2 gate
* ------------------------------------------------------------------------
* gain1_loop.sp   loop gain at gain 1 with a Tian probe
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include analog_circuits.inc

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param vdd=1.2

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsup   vdd      0   {vdd}
vgnd   vss      0   0
vsig   sig      0   0
rsig   sig      in  50
vtsig  tsig     0   0
rtsig  tsig     tin 50
vvb    vbs      0   0
rvb    vbs      vb  1k
vts    tin_sel  0   0
vtsb   tin_selb 0   {vdd}
vg2    gain2    0   0
vg2b   gain2b   0   {vdd}
vadet  atb_det  0   0
varep  atb_rep  0   0
varef  atb_vref 0   0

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
* The analog path wired as in forvel_analog and forvel_core, with the
* loop opened between TG1 and the M2 gate for the probe.
xdiv   vdd vss vhi vmid vlo vdet forvel_divider
xfilt  vmid vfilt vss forvel_vfilter
xvref  vfilt vref vdd vss forvel_vref
xbal   vb vbp vhi vlo vref vdd vss forvel_balance
xinp   in  in_node  vref vss forvel_input
xtin   tin tin_node vref vss forvel_input
xdet   out vdet det rep vdd vss forvel_detector
xtbdet  det  atb atb_det  vdd vss forvel_tgate
xtbrep  rep  atb atb_rep  vdd vss forvel_tgate
xtbvref vref atb atb_vref vdd vss forvel_tgate

xtgin  in_node  g1 tin_selb vdd vss forvel_tgate
xtgtin tin_node g1 tin_sel  vdd vss forvel_tgate
xamp   vdd vss g1 g2 out forvel_amp
xatten out tap1 vss forvel_atten
xgain  tap1 vref vb vbp vdd vss forvel_gain
xgain2 out tap2 vref vss forvel_gain2
xtg1   tap1 g2_fb gain2b vdd vss forvel_tgate
xtg2   tap2 g2_fb gain2  vdd vss forvel_tgate
* Wiring loads of the drawn core, from its extraction (z and mir lie inside
* forvel_amp and carry none here, so this margin is a schematic figure).
cwg1   g1   vss 5f
cwg2   g2   vss 6f
cwtap1 tap1 vss 12f
cwout  out  vss 27f
cwvref vref vss 20f
cwvbp  vbp  vss 10f
cwatb  atb  vss 20f

*----------------------------------------------------------------
* Probe
*----------------------------------------------------------------
vprobe g2_fb g2  dc 0 ac 0
iprobe 0     g2  dc 0 ac 0

.save v(g2) v(g2_fb) i(vprobe) v(g1) v(vref)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
* Middlebrook's double injection as arranged by Tian: one run with the
* voltage source, one with the current source.
.control
* operating point of the core
op
let g1_error = v(g1) - v(vref)
let g2_error = v(g2) - v(vref)
let op_good = abs(g1_error) <= 0.05 & abs(g2_error) <= 0.05
if op_good = 0
  echo "false operating point at vb 0 V: g1 - vref $&g1_error V, g2 - vref $&g2_error V"
  quit 1
end
destroy

alter vprobe acmag=1
ac dec 40 100k 2g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100k 2g
let tv = -ac1.v(g2_fb)/ac1.v(g2)
let ti = -ac2.i(vprobe)/(1 + ac2.i(vprobe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_cross when loop_db=0 fall=1
meas ac phase_cross find loop_deg when loop_db=0 fall=1
meas ac loop_dc_db find loop_db at=100k
let phase_margin_deg = 180 + phase_cross
let crossover_mhz = f_cross/1e6
print phase_margin_deg crossover_mhz loop_dc_db
.endc

.end
