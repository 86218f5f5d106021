* ------------------------------------------------------------------------
* ideal_kit.inc   plain resistors and capacitors for the kit's cells
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- resistors
* Sheet resistances are those the project's cells are sized with
.subckt rppd 1 2 bn w=0.5u l=0.5u b=0
r1 1 2 {260*l/w}
.ends rppd

.subckt rhigh 1 2 bn w=0.5u l=0.96u b=0
r1 1 2 {1620*l/w}
.ends rhigh

* ---------------------------------------------------------------- capacitors
.subckt cap_cmim plus minus w=7u l=7u
c1 plus minus {1.5e-3*w*l}
.ends cap_cmim
