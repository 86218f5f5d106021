* ------------------------------------------------------------------------
* forvel_aux.spice   bias-free aux amplifier core
* ------------------------------------------------------------------------

.subckt forvel_aux vdd vss inp inn out
+ slices=7 pair_fingers=2 pair_length=4u mirror_fingers=3 mirror_width=1.2u mirror_length=0.8u
+ cm_side=9u rm_length=25u

* The defaults are the follower's. The balance servo takes one output slice
* and a long, wide mirror, because its offset is divided by only 30 mV of
* replica drain voltage.

* Lengths come in tracking pairs (M1 with M6, M3 with M5). The current ratio
* of M1 to M6 follows that of M3 to M5 to within 15% over the corners, which
* holds the systematic offset under 2 mV. Every NMOS finger is 1u wide because
* the NMOS threshold shifts with finger width.

* input pair
xm1 z   inp vss vss sg13_lv_nmos w={pair_fingers*1u} l={pair_length} ng={pair_fingers} as={pair_fingers*0.3p} ad={pair_fingers*0.3p} ps={2*(pair_fingers*1u+0.3u)} pd={2*(pair_fingers*1u+0.3u)} $ 13 uA at typical, 8 um2 keeps the offset sigma near 3 mV
xm2 mir inn vss vss sg13_lv_nmos w={pair_fingers*1u} l={pair_length} ng={pair_fingers} as={pair_fingers*0.3p} ad={pair_fingers*0.3p} ps={2*(pair_fingers*1u+0.3u)} pd={2*(pair_fingers*1u+0.3u)} $ matches M1

* mirror
xm3 z   mir vdd vdd sg13_lv_pmos w={mirror_fingers*mirror_width} l={mirror_length} ng={mirror_fingers} as={mirror_fingers*mirror_width*0.3u} ad={mirror_fingers*mirror_width*0.3u} ps={2*(mirror_fingers*mirror_width+0.3u)} pd={2*(mirror_fingers*mirror_width+0.3u)} $ W centers the offset over the corners
xm4 mir mir vdd vdd sg13_lv_pmos w={mirror_fingers*mirror_width} l={mirror_length} ng={mirror_fingers} as={mirror_fingers*mirror_width*0.3u} ad={mirror_fingers*mirror_width*0.3u} ps={2*(mirror_fingers*mirror_width+0.3u)} pd={2*(mirror_fingers*mirror_width+0.3u)} $ matches M3

* output inverter, one slice is 1u of M6 and 3.6u of M5
xm5 out z vdd vdd sg13_lv_pmos w={slices*3.6u} l=0.4u ng={2*slices} as={slices*1.08p} ad={slices*1.08p} ps={2*(slices*3.6u+0.3u)} pd={2*(slices*3.6u+0.3u)} $ shortest L with 80 mV overdrive at slow_cold
xm6 out z vss vss sg13_lv_nmos w={slices*1u}   l=1u   ng={slices}   as={slices*0.3p}  ad={slices*0.3p}  ps={2*(slices*1u+0.3u)}   pd={2*(slices*1u+0.3u)}   $ ratio to M5 as M2 to M4

* Miller network
xrm z  zm  vss rppd     w=1u        l={rm_length} $ left-half-plane zero near p2
xcm zm out     cap_cmim w={cm_side} l={cm_side}   $ sets the crossover

* wire
cz   z   vss 3f
cmir mir vss 3f
czm  zm  vss 2f

.ends forvel_aux
