#==============================================================================
# wiring.test    Bitline and kick wiring report tests
#==============================================================================
# usage: tclsh tests/wiring.test [CORE.spice]

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wiring.tcl]

set core [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build layout pex qs_colio.spice]}]
set argv {}

proc case {name} {
    return [file join $::root tests cases wiring $name.spice]
}

# exit status and output of the command line
proc command {args} {
    set status [catch {exec tclsh [file join $::root scripts wiring.tcl] {*}$args 2>@1} output options]
    if {$status} {
        regsub {\nchild process exited abnormally$} $output "" output
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

proc status {args} {
    return [lindex [command {*}$args] 0]
}

# figures rounded to 3 decimals, picked by name
proc figures {name args} {
    set report [wiring::report [case $name]]
    return [lmap key $args { format %.3f [dict get $report $key] }]
}

#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

test known-wiring {totals of bl, blb and kick, units in f, p and exponent form} -body {
    figures known wiring_bl_fF wiring_blb_fF wiring_kick_fF
} -result {3.200 4.100 1.150}

test known-pch {pch_n into each bitline, both orders of the pair summed} -body {
    figures known pch_n_bl_fF pch_n_blb_fF pch_n_mismatch_pct
} -result {0.400 0.600 50.000}

test known-plates {own plates only, a plate into the other bitline left out} -body {
    figures known plates_bl_fF plates_blb_fF plates_mismatch_pct
} -result {1.000 1.200 20.000}

test worst-orders {the worst bitline and the mismatch in both orders} -body {
    list [figures bl_worst wiring_bitline_worst_fF pch_n_mismatch_pct plates_mismatch_pct] \
        [figures blb_worst wiring_bitline_worst_fF pch_n_mismatch_pct plates_mismatch_pct]
} -result {{8.300 50.000 100.000} {8.300 50.000 100.000}}

test worst-sides {bl and blb are not swapped} -body {
    list [figures bl_worst wiring_bl_fF plates_bl_fF] [figures blb_worst wiring_bl_fF plates_bl_fF]
} -result {{8.300 2.000} {5.200 1.000}}

test mismatch-limit {9 % passes a 10 % limit, 11 % fails it} -body {
    list [status -mismatch 10 [case matched]] [status -mismatch 10 [case unmatched]] \
        [status [case unmatched]]
} -result {0 1 0}

test report-format {one figure a line, named with its unit} -body {
    command [case known]
} -result [list 0 [join {
    "wiring_bl_fF             = 3.200"
    "wiring_blb_fF            = 4.100"
    "wiring_kick_fF           = 1.150"
    "wiring_bitline_worst_fF  = 4.100"
    "pch_n_bl_fF              = 0.400"
    "pch_n_blb_fF             = 0.600"
    "pch_n_mismatch_pct       = 50.000"
    "plates_bl_fF             = 1.000"
    "plates_blb_fF            = 1.200"
    "plates_mismatch_pct      = 20.000"} \n]]

#------------------------------------------------------------------------------
# Inputs that must fail
#------------------------------------------------------------------------------

test missing {a missing file fails} -body {
    command [case no_such_core]
} -match glob -result {2 {wiring: no netlist *no_such_core.spice}}

test garbled {garbled, truncated or empty input fails} -body {
    lmap name {garbled_value garbled_field no_subckt no_ends truncated empty} { status [case $name] }
} -result {2 2 2 2 2 2}

test incomplete {a core without kick or without a MIM unit on blb fails} -body {
    list [command [case no_kick]] [command [case no_unit]]
} -result {{2 {wiring: port kick missing from the subcircuit}} {2 {wiring: no MIM unit on blb}}}

test arguments {a bad limit or a missing file name fails} -body {
    list [status -mismatch ten [case known]] [status]
} -result {2 2}

#------------------------------------------------------------------------------
# Drawn core
#------------------------------------------------------------------------------

test core-report {the extracted core gives every figure} -body {
    lindex [command $core] 0
} -result 0

# tcltest leaves the exit status at zero, so take the counts before cleanup
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "wiring: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
