* ------------------------------------------------------------------------
* amp.cir   open-loop response of the amplifier at two loads
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsup   vdd   0   {vdd}
vgnd   vss   0   0

xdiv   vdd vss vhi vmid vlo vdet forvel_divider
xfilt  vmid vfilt vss forvel_vfilter
xvref  vfilt vref vdd vss forvel_vref
cwvref vref vss 20f

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
* The loop is closed at DC through a large inductor and opened for the
* signal by a large capacitor to vref. Both amplifiers see the 2 pF load.
* The light load is the 10 kOhm load with the 40 kOhm gain-2 divider; the
* heavy one adds the gain-4 feedback path (13.3 kOhm).
vin    inp   vref dc 0 ac 1

xlight vdd vss inp inn_light out_light forvel_amp
llight out_light inn_light 1g
clight inn_light vref 1
cload_light out_light 0 2p
rload_light out_light vref 8k

xheavy vdd vss inp inn_heavy out_heavy forvel_amp
lheavy out_heavy inn_heavy 1g
cheavy inn_heavy vref 1
cload_heavy out_heavy 0 2p
rload_heavy out_heavy vref 4.5k

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
.control
ac dec 40 1k 2g
let a_light = abs(v(out_light))
let a_heavy = abs(v(out_heavy))
let phase_light = 180/pi*cph(v(out_light))
let phase_heavy = 180/pi*cph(v(out_heavy))
meas ac a0_light find a_light at=1e3
meas ac a0_heavy find a_heavy at=1e3
meas ac fu_light when a_light=1
meas ac fu_heavy when a_heavy=1
meas ac phase_fu_light find phase_light when a_light=1
meas ac phase_fu_heavy find phase_heavy when a_heavy=1
print a0_light a0_heavy fu_light fu_heavy phase_fu_light phase_fu_heavy
.endc

.end
