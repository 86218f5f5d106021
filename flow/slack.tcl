# ------------------------------------------------------------------------
# slack.tcl   worst slack of the routed block at both corners
# ------------------------------------------------------------------------

# ---------------------------------------------------------------- design
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

read_db   $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(FORVEL_SDC)

# ---------------------------------------------------------------- report
set report $::env(REPORTS_DIR)/forvel_slack.rpt
set worst  ""

check_setup -verbose > $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        set slack [worst_slack -$side -corner $corner]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            error "no constrained $side path at corner $corner"
        }
        puts "forvel slack $corner $side [format %.4f $slack]"
        report_checks -corner $corner -path_delay $side -format full_clock_expanded \
            -fields {slew cap input_pins} -digits 4 >> $report
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
}

puts "forvel worst_slack [format %.4f $worst]"
