* ------------------------------------------------------------------------
* forvel_vref.spice   mid-rail follower for the gain element return
* ------------------------------------------------------------------------

.subckt forvel_vref vmid vref vdd vss

* Seven slices are needed for |Zout| under 75 Ohm at 1 MHz at slow_hot, where
* the bias-free output stage is weakest, so that corner sets the current.
xcore vdd vss vmid vref vref forvel_aux
+ slices=7 pair_fingers=2 pair_length=4u mirror_fingers=3 mirror_width=1.2u mirror_length=0.8u
+ cm_side=9u rm_length=25u

.ends forvel_vref
