#==============================================================================
# flow.tcl    Trim logic through the stock OpenROAD flow
#==============================================================================

package require json

set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build trim flow]
}
if {[info exists env(FLOW_HOME)]} {
    set flow $env(FLOW_HOME)
} else {
    set flow /opt/orfs/flow
}
set config [file join $root flow qs_trim config.mk]
set libs   [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]

proc give_up {message} {
    puts stderr "flow: $message"
    exit 1
}

# place and route from a clean folder
file delete -force $work
file mkdir $work
set env(QS_ROOT) $root
if {[catch {exec make -C $flow DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 \
                > [file join $work make.log] 2>@1}]} {
    give_up "the flow stopped, see [file join $work make.log]"
}
set results [file join $work results ihp-sg13g2 qs_trim base]
set logs    [file join $work logs ihp-sg13g2 qs_trim base]

# routing violations
set report [file join $logs 5_2_route.json]
if {![file readable $report]} {
    give_up "no routing report $report"
}
set in [open $report]
set metrics [json::json2dict [read $in]]
close $in
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    give_up "no violation count in $report"
}
set violations [dict get $metrics detailedroute__route__drc_errors]

# slack at each corner, 5 % derate from the SDC
set env(TRIM_ODB)  [file join $results 6_final.odb]
set env(TRIM_SDC)  [file join $results 6_final.sdc]
set env(TRIM_SPEF) [file join $results 6_final.spef]
set setup {}
set hold  {}
foreach corner {slow_1p08V_125C fast_1p32V_m40C} {
    set env(TRIM_LIB) [file join $libs sg13g2_stdcell_$corner.lib]
    if {[catch {exec openroad -exit -no_init [file join $root flow qs_trim slack.tcl] 2>@1} log]} {
        give_up "timing at $corner failed\n$log"
    }
    if {![regexp -line {^setup_ns (\S+)$} $log -> value] || ![string is double -strict $value]} {
        give_up "no setup slack at $corner\n$log"
    }
    lappend setup $value
    if {![regexp -line {^hold_ns (\S+)$} $log -> value] || ![string is double -strict $value]} {
        give_up "no hold slack at $corner\n$log"
    }
    lappend hold $value
    puts stderr "flow: $corner setup [format %.3f [lindex $setup end]] ns, hold [format %.3f [lindex $hold end]] ns"
}

puts "route_violations = $violations"
puts "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}$setup]]"
puts "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}$hold]]"
