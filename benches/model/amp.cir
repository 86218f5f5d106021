* ------------------------------------------------------------------------
* amp.cir   open-loop gain of the amplifier at two loads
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
op
let offset_light = v(inn_light) - v(vref)
let offset_heavy = v(inn_heavy) - v(vref)
let op_good = abs(offset_light) <= 50m & abs(offset_heavy) <= 50m
if op_good = 0
  echo "amp: inn_light sits $&offset_light V and inn_heavy $&offset_heavy V from vref, more than 50 mV"
  quit 1
end

ac lin 1 1k 1k
let a0_light = abs(v(out_light))
let a0_heavy = abs(v(out_heavy))
print a0_light a0_heavy
.endc

.end
