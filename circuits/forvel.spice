* ------------------------------------------------------------------------
* forvel.spice   Forvel top level
* ------------------------------------------------------------------------

.subckt forvel vdd vss in tin vb out atb sclk sdi csn rst_n

* serial port
xser  sclk sdi csn rst_n tin_sel gain2 atb_det atb_rep atb_vref vdd vss forvel_serial

* mux complements
xitin tin_selb tin_sel vdd vss sg13g2_inv_1
xig2  gain2b   gain2   vdd vss sg13g2_inv_1

* analog path
xana  vdd vss in tin vb out atb tin_sel tin_selb gain2 gain2b atb_det atb_rep atb_vref forvel_analog

* wires
cwts  tin_selb vss 2f
cwg2  gain2b   vss 2f

.ends forvel
