# ------------------------------------------------------------------------
# constraint.sdc   serial port timing against the tester
# ------------------------------------------------------------------------

current_design forvel_ctl

# ---------------------------------------------------------------- clocks
create_clock -name sclk -period 100 [get_ports sclk]

# The tester moves csn only while sclk is low. It falls half a period before
# the first rising edge and rises at least half a period after the last one.
# csn is therefore timed as a 200 ns clock with both edges midway between
# sclk rises, which leaves 50 ns to every path between the two clocks.
create_clock -name csn -period 200 -waveform {50 150} [get_ports csn]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------- ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# sdi changes on the falling edge of sclk, within 10 ns of it, so it is
# set up 40 ns ahead of the rising edge that samples it.
set_input_delay -clock sclk -clock_fall -max 10 [get_ports sdi]
set_input_delay -clock sclk -clock_fall -min 0  [get_ports sdi]

# The outputs are static in operation. They change only when a frame is
# loaded on the rising edge of csn, and the transmission gates they drive
# are given half a csn period to follow.
set_output_delay -clock csn -max 100 [all_outputs]
set_output_delay -clock csn -min 0   [all_outputs]

# ---------------------------------------------------------------- reset
# rst_n is asynchronous. The tester releases it while sclk is low and csn is
# high, so its release has no clock edge to meet. The bound keeps the reset
# net to the registers short, and removal is dropped with the hold checks.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports rst_n]

# ---------------------------------------------------------------- clear arcs
# csn high clears the bit count while the load on the same csn edge still
# reads it. The timer follows clear-to-Q arcs only when asked, and without
# them this race would not be checked as the hold path that it is.
set ::sta_preset_clear_arcs_enabled 1

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
