* ------------------------------------------------------------------------
* element.cir   gain element conductance and tap capacitance against Vb
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsup   vdd   0   {vdd}
vgnd   vss   0   0
vx     x     0   0
evb    vb    0   x 0 {vdd}

*----------------------------------------------------------------
* References
*----------------------------------------------------------------
xdiv   vdd vss vhi vmid vlo vdet forvel_divider
xfilt  vmid vfilt vss forvel_vfilter
xvref  vfilt vref vdd vss forvel_vref
xbal   vb vbp vhi vlo vref vdd vss forvel_balance
cwvref vref vss 20f
cwvbp  vbp  vss 10f

*----------------------------------------------------------------
* Probes
*----------------------------------------------------------------
* Each element sits 10 mV above or below a copy of vref, so that the
* follower carries no probe current and the even-order terms cancel in
* the difference. One pair has both devices, one the NMOS alone (PMOS
* gate at vdd) and one the PMOS alone (NMOS gate at vss).
eref   ref   0   vref 0 1

vboth_hi tboth_hi ref dc  10m
vboth_lo tboth_lo ref dc -10m
vn_hi    tn_hi    ref dc  10m
vn_lo    tn_lo    ref dc -10m
vp_hi    tp_hi    ref dc  10m
vp_lo    tp_lo    ref dc -10m

xboth_hi tboth_hi ref vb  vbp vdd vss forvel_gain
xboth_lo tboth_lo ref vb  vbp vdd vss forvel_gain
xn_hi    tn_hi    ref vb  vdd vdd vss forvel_gain
xn_lo    tn_lo    ref vb  vdd vdd vss forvel_gain
xp_hi    tp_hi    ref vss vbp vdd vss forvel_gain
xp_lo    tp_lo    ref vss vbp vdd vss forvel_gain

* One more element, tap at vref, takes a test tone for its capacitance.
vtap     ttap     ref dc 0 ac 1
xtap     ttap     ref vb  vbp vdd vss forvel_gain

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
.control
dc vx 0 1 0.015625
let g_both = (i(vboth_lo) - i(vboth_hi))/20m
let g_n    = (i(vn_lo) - i(vn_hi))/20m
let g_p    = (i(vp_lo) - i(vp_hi))/20m
wrdata element.dat v(vb) v(vref) v(vbp) g_both g_n g_p v(vdd)

* tap capacitance at every fourth point of the sweep
* The counter is kept in the constants plot, which every AC run can see.
setplot const
let point = 0
while const.point <= 64
  alter vx dc = const.point/64
  ac lin 1 10meg 10meg
  let index = const.point
  let g_tap = -real(i(vtap))
  let c_tap = -imag(i(vtap))/(2*pi*10meg)
  echo "tap $&index $&g_tap $&c_tap"
  destroy
  let const.point = const.point + 4
end
.endc

.end
