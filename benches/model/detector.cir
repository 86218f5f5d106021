* ------------------------------------------------------------------------
* detector.cir   detector reading and hold decay at two amplitudes
* ------------------------------------------------------------------------

* The model command sets the tone's end as .param release. The record
* runs 90 us beyond it.

*----------------------------------------------------------------
* Options
*----------------------------------------------------------------
* The bleed currents are a few tens of nA, so abstol is set well below them.
.option abstol=1e-13
.csparam tstop = {release + 90u}

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
* Tones of 200 and 500 mVpp at 1 MHz from 50 Ohm, ending at release
vsup   vdd    0   {vdd}
vgnd   vss    0   0
bsmall src_small 0 v = {vdd/2} + (time < {release} ? 0.1*sin(2*pi*1e6*time) : 0)
blarge src_large 0 v = {vdd/2} + (time < {release} ? 0.25*sin(2*pi*1e6*time) : 0)
rsmall src_small out_small 50
rlarge src_large out_large 50

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
* Each detector has the test bus meter on det and rep.
xdiv   vdd vss vhi vmid vlo vdet forvel_divider
xsmall out_small vdet det_small rep_small vdd vss forvel_detector
xlarge out_large vdet det_large rep_large vdd vss forvel_detector
rmds   det_small 0 1g
cmds   det_small 0 10p
rmrs   rep_small 0 1g
cmrs   rep_small 0 10p
rmdl   det_large 0 1g
cmdl   det_large 0 10p
rmrl   rep_large 0 1g
cmrl   rep_large 0 10p

.save v(out_small) v(det_small) v(rep_small) v(out_large) v(det_large) v(rep_large)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
.control
let tend = tstop
tran 20n $&tend 0 20n
wrdata detector.dat v(out_small) v(det_small) v(rep_small) v(out_large) v(det_large) v(rep_large)
.endc

.end
