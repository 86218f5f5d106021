* ------------------------------------------------------------------------
* passives.cir   R1 with Cff, gain-2 divider, input coupling, follower
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
* Every resistor sits at mid-rail, as in the amplifier, with 10 mV across R1
* and 20 mV across the gain-2 divider.
vsup   vdd   0   {vdd}
vgnd   vss   0   0
vmid   mid   0   {vdd/2}

vr1    r1_out mid dc 10m ac 1
xatten r1_out r1_tap vss forvel_atten
vr1tap r1_tap mid dc 0

vg2    g2_out mid dc 20m
xgain2 g2_out g2_tap mid vss forvel_gain2

* mid-rail follower, driven with a test current at its output
xdiv   vdd vss vhi vmid vlo vdet forvel_divider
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
print r1 r1_prime r2_prime

ac dec 40 100 1g
let coupling = abs(v(node))
meas ac coupling_hf find coupling at=10e6
let coupling_db = db(coupling/coupling_hf)
meas ac f_highpass when coupling_db=-3 rise=1

* Cff from the current into the tap, which vr1tap holds at mid-rail
let c_ff_ac = imag(i(vr1tap))/(2*pi*real(frequency))
meas ac c_ff find c_ff_ac at=10e6
print f_highpass c_ff

* The follower's output impedance is fitted over frequency by the model
* command, so its whole curve is written.
wrdata follower.dat real(v(vref)) imag(v(vref))
.endc

.end
