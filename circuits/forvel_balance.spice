* ------------------------------------------------------------------------
* forvel_balance.spice   balance servo for the gain element PMOS gate
* ------------------------------------------------------------------------

.subckt forvel_balance vb vbp vhi vlo vref vdd vss

* The replicas are full copies of forvel_gain, not narrower cells, and must be
* changed with it, fingers included: the drawn element has two NMOS and four
* PMOS fingers. The NMOS threshold moves about 11 mV between 2.8u and 5u
* fingers at slow_cold, which a replica with other fingers would carry into
* the balance near gain 2.

* replicas
* The follower's offset moves vref off vmid, and the element's source and
* body sit on vref. Replicas referred to vmid would see the element's
* gate-source voltages shifted by that offset in opposite directions, so
* their midpoint, bodies and servo reference are all on vref as well.
xrn vhi vb  mid vref sg13_lv_nmos w=6.4u l=2u ng=2 as=2.2p ad=2.2p ps=13.6u pd=13.6u $ copy of the element NMOS
xrp mid vbp vlo vref sg13_lv_pmos w=30.6u l=2u ng=4 as=6.9p ad=5.2p ps=34.6u pd=17.3u $ copy of the element PMOS

* servo, midpoint on the inverting input
* The mirror is about twenty-five times the follower's in area, and the pair
* four times, so that the random offset (about 1 mV sigma) moves the
* balance by about 3% sigma across the 60 mV replica span.
xservo vdd vss vref mid vbp forvel_aux
+ slices=1 pair_fingers=4 pair_length=8u mirror_fingers=4 mirror_width=4.7u mirror_length=4u
+ cm_side=30u rm_length=20u

* The midpoint conductance falls to about 1 uS near gain 1.01, which would put
* its pole inside the loop. Cc carries vbp straight onto the midpoint above that
* pole. Keep it small: a larger Cc feeds vbp almost directly into the inverting
* input and raises the overshoot near gain 3.
xcc vbp mid cap_cmim w=8u l=8u $ 0.1 pF

* wire
cmid mid vss 5f

.ends forvel_balance
