* ------------------------------------------------------------------------
* forvel_detector.spice   output peak detector and its replica
* ------------------------------------------------------------------------

.subckt forvel_detector in vdet det rep vdd vss

* coupling and gate bias
xcc in   gate cap_cmim w=58u l=58u      $ 5 pF, 36 to 52 times the follower gate
xrb gate vdet vss rhigh w=0.5u l=463u   $ 1.5 MOhm, 21 kHz corner with xcc

* followers
* Each follower sits in its own n-well tied to its source, so the source
* follows the gate with unity slope. Replica density is 8/3 of the detector's
* (eight times the bleed on three times the width), the k of the reading.
xfd vss  gate det det sg13_lv_pmos w=16u l=2u ng=8  as=3.64p ad=3.04p ps=23.6u pd=19.0u $ weak inversion at the peak current, L against DIBL and mismatch
xfr vss  vdet rep rep sg13_lv_pmos w=48u l=2u ng=24 as=9.72p ad=9.12p ps=61.7u pd=57.1u $ same finger as xfd

* hold
* The hold time constant is set with the 10 pF of the test bus meter in
* place, because the reading is taken with det on the bus.
xch1 det vss cap_cmim w=75u l=75u       $ 17 pF with xch2, 12 to 23 us with the meter
xch2 det vss cap_cmim w=75u l=75u
xcr  rep vss cap_cmim w=26u l=26u       $ 1 pF, keeps rep quiet while the bus is open

* bleed reference
* rppd and rhigh in series so that the bleed rises with temperature about as
* fast as nUt, which keeps the hold time constant inside its window.
xmb  bias bias vdd vdd sg13_lv_pmos w=32u l=10u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u $ 16 bleed units
xrr  bias mid  vss rppd  w=0.5u l=950u  $ 0.48 MOhm
xrh  mid  vss  vss rhigh w=0.5u l=151u  $ 0.49 MOhm, about 0.9 uA through the reference

* bleeds
xbd  det  bias vdd vdd sg13_lv_pmos w=2u  l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, 50 nA
xbr  rep  bias vdd vdd sg13_lv_pmos w=16u l=10u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19.0u $ eight units, so rep recovers quickly from the bus charge

* wire
cgate gate vss 5f
cbias bias vss 5f
cmid  mid  vss 5f

.ends forvel_detector
