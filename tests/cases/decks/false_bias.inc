* ------------------------------------------------------------------------
* false_bias.inc   ideal input whose bias lands far below vref
* ------------------------------------------------------------------------

* Included ahead of ideal_cells.inc, whose forvel_input it replaces. The
* bias returns 0.4 V below vref, which puts g1 near 0.2 V as a false
* operating point of the extracted core once did.
.subckt forvel_input pin node vref vss
c3 pin  node {1/(2*pi*input_corner*1meg)}
e1 low  vss  vref vss 1
v1 low  bias 0.4
r3 node bias 1meg
.ends forvel_input
