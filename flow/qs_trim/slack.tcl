#==============================================================================
# slack.tcl    Worst slack of the routed trim logic, one corner
#==============================================================================

# one corner loaded at a time, so no clock mixes two corners' latencies
read_db     $::env(TRIM_ODB)
read_liberty $::env(TRIM_LIB)
read_sdc    $::env(TRIM_SDC)
read_spef   $::env(TRIM_SPEF)
set_propagated_clock [all_clocks]

puts "setup_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "hold_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"
