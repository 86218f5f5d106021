* ------------------------------------------------------------------------
* forvel_input.spice   input coupling and mid-rail bias
* ------------------------------------------------------------------------

.subckt forvel_input pin node vref vss

xcc pin  node cap_cmim w=73u l=73u      $ 8 pF, keeps the input divider against the M1 gate small
xrb node vref vss rhigh w=0.5u l=216u   $ 700 kOhm, 28 kHz high-pass with 8 pF

.ends forvel_input
