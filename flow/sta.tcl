# ============================================================================
# sta.tcl  worst setup and hold slack of the routed logic at one corner
# ============================================================================

read_db        $::env(CTRL_ODB)
read_liberty   $::env(CTRL_LIB)
read_sdc       $::env(CTRL_FINAL_SDC)

# ---------------------------------------------------------------- parasitics
if {[file exists $::env(CTRL_SPEF)]} {
    read_spef $::env(CTRL_SPEF)
} else {
    source $::env(PLATFORM_DIR)/setRC.tcl
    estimate_parasitics -placement
}
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
