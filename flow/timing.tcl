# Routed timing at one corner

foreach name {RESULTS_DIR REPORTS_DIR TIMING_CORNER TIMING_LIBERTY SEQUENCER_SDC} {
    if {![info exists ::env($name)]} { error "timing: $name is not set" }
}
set corner $::env(TIMING_CORNER)

# Load the routed block with its extracted parasitics
read_db $::env(RESULTS_DIR)/6_final.odb
foreach liberty $::env(TIMING_LIBERTY) {
    read_liberty $liberty
}
read_spef $::env(RESULTS_DIR)/6_final.spef

# Read the constraints against the built tree
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# Stop on an unconstrained path, a port without a delay or a missing clock
if {![check_setup -verbose]} { error "timing: check_setup found problems at $corner" }

# Keep the worst paths for the reader
set report $::env(REPORTS_DIR)/sequencer_timing_$corner.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $report

# Print the worst slacks, which are infinite where nothing is timed
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach {kind value} [list setup $setup hold $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "timing: no $kind slack at $corner ($value)"
    }
}
puts [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
