* ------------------------------------------------------------------------
* forvel_serial.spice   serial port between kit cells and Icarus
* ------------------------------------------------------------------------

.subckt forvel_serial sclk sdi csn rst_n tin_sel gain2 atb_det atb_rep atb_vref vdd vss

* ---------------------------------------------------------------- pin buffers
xin_sclk   sclk_in   sclk   vdd vss sg13g2_buf_1   $ one bridge input to drive
xin_sdi    sdi_in    sdi    vdd vss sg13g2_buf_1   $ one bridge input to drive
xin_csn    csn_in    csn    vdd vss sg13g2_buf_1   $ one bridge input to drive
xin_rst_n  rst_n_in  rst_n  vdd vss sg13g2_buf_1   $ one bridge input to drive

csclk_in   sclk_in   vss 2f   $ wire
csdi_in    sdi_in    vss 2f   $ wire
ccsn_in    csn_in    vss 2f   $ wire
crst_n_in  rst_n_in  vss 2f   $ wire

* ---------------------------------------------------------------- logic
* Thresholds at mid-supply on both sides leave no unknown band, because the
* buffered pins already have clean rail-to-rail edges.
ain  [sclk_in sdi_in csn_in rst_n_in] [sclk_d sdi_d csn_d rst_n_d] forvel_serial_in
actl [sclk_d sdi_d csn_d rst_n_d] [tin_sel_d gain2_d atb_sel1_d atb_sel0_d] forvel_serial_ctl
aout [tin_sel_d gain2_d atb_sel1_d atb_sel0_d] [tin_sel_a gain2_a atb_sel1_a atb_sel0_a] forvel_serial_out

.model forvel_serial_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
.model forvel_serial_ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/forvel_ctl.vvp"]
.model forvel_serial_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}

ctin_sel_a  tin_sel_a  vss 2f   $ wire
cgain2_a    gain2_a    vss 2f   $ wire
catb_sel1_a atb_sel1_a vss 4f   $ wire, two decoder inputs
catb_sel0_a atb_sel0_a vss 4f   $ wire, two decoder inputs

* ---------------------------------------------------------------- output drivers
xout_tin   tin_sel   tin_sel_a             vdd vss sg13g2_buf_1     $ one TG control inverter
xout_gain  gain2     gain2_a               vdd vss sg13g2_buf_1     $ one TG control inverter

* ---------------------------------------------------------------- test bus decode
xdec_det   atb_det   atb_sel1_a atb_sel0_a vdd vss sg13g2_nor2b_1   $ 01, one TG control inverter
xdec_rep   atb_rep   atb_sel0_a atb_sel1_a vdd vss sg13g2_nor2b_1   $ 10, one TG control inverter
xdec_vref  atb_vref  atb_sel1_a atb_sel0_a vdd vss sg13g2_and2_1    $ 11, one TG control inverter

.ends forvel_serial
