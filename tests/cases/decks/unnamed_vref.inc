* ------------------------------------------------------------------------
* unnamed_vref.inc   ideal analog path without a node named vref
* ------------------------------------------------------------------------

* ngspice keeps the first definition of a subcircuit, so this one, included
* ahead of ideal_cells.inc, replaces its forvel_analog.
.subckt forvel_analog vdd vss in tin vb out atb tin_sel tin_selb gain2 gain2b atb_det atb_rep atb_vref
xdiv    vdd vss vhi vmid vlo vdet forvel_divider
xvref   vmid ref vdd vss forvel_vref
xbal    vb vbp vhi vlo ref vdd vss forvel_balance
xinp    in  in_node  ref vss forvel_input
xtin    tin tin_node ref vss forvel_input
xcore   vdd vss in_node tin_node out ref vb vbp tin_sel tin_selb gain2 gain2b forvel_core
xdet    out vdet det rep vdd vss forvel_detector
xtbdet  det atb atb_det  vdd vss forvel_tgate
xtbrep  rep atb atb_rep  vdd vss forvel_tgate
xtbvref ref atb atb_vref vdd vss forvel_tgate
.ends forvel_analog
