* ------------------------------------------------------------------------
* forvel_analog.spice   analog path with references, detector and test bus
* ------------------------------------------------------------------------

.subckt forvel_analog vdd vss in tin vb out atb tin_sel tin_selb gain2 gain2b atb_det atb_rep atb_vref

* references
xdiv   vdd vss vhi vmid vlo vdet forvel_divider
xfilt  vmid vfilt vss forvel_vfilter
xvref  vfilt vref vdd vss forvel_vref
xbal   vb vbp vhi vlo vref vdd vss forvel_balance

* inputs
xinp   in  in_node  vref vss forvel_input
xtin   tin tin_node vref vss forvel_input

* amplifier and gain setting
xcore  vdd vss in_node tin_node out vref vb vbp tin_sel tin_selb gain2 gain2b forvel_core

* detector
xdet   out vdet det rep vdd vss forvel_detector

* test bus
xtbdet  det  atb atb_det  vdd vss forvel_tgate
xtbrep  rep  atb atb_rep  vdd vss forvel_tgate
xtbvref vref atb atb_vref vdd vss forvel_tgate

* wires
cwvref vref vss 20f
cwvbp  vbp  vss 10f
cwatb  atb  vss 20f

.ends forvel_analog
