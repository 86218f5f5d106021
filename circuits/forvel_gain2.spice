* ------------------------------------------------------------------------
* forvel_gain2.spice   fixed gain-2 divider R1' and R2'
* ------------------------------------------------------------------------

.subckt forvel_gain2 out tap vref vss

* R1', four 5 kOhm segments
xa1 out  a1   vss rppd w=1u l=19u b=0 $ 20 kOhm in all, so the divider loads the output lightly
xa2 a1   a2   vss rppd w=1u l=19u b=0
xa3 a2   a3   vss rppd w=1u l=19u b=0
xa4 a3   tap  vss rppd w=1u l=19u b=0

* R2', interleaved with R1' when drawn
xb1 tap  b1   vss rppd w=1u l=19u b=0 $ equal segments, so the ratio is set by matching alone
xb2 b1   b2   vss rppd w=1u l=19u b=0
xb3 b2   b3   vss rppd w=1u l=19u b=0
xb4 b3   vref vss rppd w=1u l=19u b=0

.ends forvel_gain2
