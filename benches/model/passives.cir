* ------------------------------------------------------------------------
* passives.cir   R1, the gain-2 divider and the input coupling
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
* Every resistor sits at mid-rail, as in the amplifier, with 10 mV across R1
* and 20 mV across the gain-2 divider.
vsup   vdd   0   {vdd}
vgnd   vss   0   0
vmid   mid   0   {vdd/2}

vr1    r1_out mid dc 10m
xatten r1_out r1_tap vss forvel_atten
vr1tap r1_tap mid dc 0

vg2    g2_out mid dc 20m
xgain2 g2_out g2_tap mid vss forvel_gain2

* detector idle, for the replica level
xdiv   vdd vss vhi vmid vlo vdet forvel_divider
xdet   mid vdet det rep vdd vss forvel_detector
rmeter rep 0 1g

* mid-rail follower, driven with a test current at its output
xfilt  vmid vfilt vss forvel_vfilter
xvref  vfilt vref vdd vss forvel_vref
cwvref vref vss 20f
itest  0 vref dc 0 ac 1

* input coupling from 50 Ohm, node loaded by the M1 side's input network
vsig   sig   0   dc 0 ac 1
rsig   sig   in  50
xinput in node mid vss forvel_input

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
.control
op
let r1 = 10m/i(vr1tap)
let r1_prime = (v(g2_out) - v(g2_tap))/(-i(vg2))
let r2_prime = (v(g2_tap) - v(mid))/(-i(vg2))
let detector_rep = v(rep)
print r1 r1_prime r2_prime detector_rep
ac dec 40 100 100meg
let coupling = abs(v(node))
meas ac coupling_hf find coupling at=10e6
* The follower's output impedance is partly inductive at 1 MHz, and only
* its resistive part changes the size of the gain.
let r_vref_ac = real(v(vref))
meas ac r_vref find r_vref_ac at=1e6
let coupling_db = db(coupling/coupling_hf)
meas ac f_highpass when coupling_db=-3 rise=1
print f_highpass r_vref
.endc

.end
