* ------------------------------------------------------------------------
* analog_circuits.inc   every analog block of the Forvel path
* ------------------------------------------------------------------------

.include ../circuits/forvel_analog.spice
.include ../circuits/forvel_core.spice
.include ../circuits/forvel_vref.spice
.include ../circuits/forvel_balance.spice
.include ../circuits/forvel_amp.spice
.include ../circuits/forvel_aux.spice
.include ../circuits/forvel_gain.spice
.include ../circuits/forvel_atten.spice
.include ../circuits/forvel_gain2.spice
.include ../circuits/forvel_tgate.spice
.include ../circuits/forvel_divider.spice
.include ../circuits/forvel_vfilter.spice
.include ../circuits/forvel_input.spice
.include ../circuits/forvel_detector.spice
