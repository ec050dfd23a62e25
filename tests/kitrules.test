#==============================================================================
# kitrules.test    LU.b and wide-line spacing tests
#==============================================================================
# usage: tclsh tests/kitrules.test [CORE.cif]

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require kitrules

set core [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build layout qs_colio.cif]}]
set argv {}

proc case {name} {
    return [file join $::root tests cases kitrules $name.cif]
}

# exit status and output of the command line
proc command {path} {
    set status [catch {exec tclsh [file join $::root scripts kitrules.tcl] $path 2>@1} output options]
    if {$status} {
        regsub {\nchild process exited abnormally$} $output "" output
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

proc status {name} {
    return [lindex [command [case $name]] 0]
}

proc worst {name} {
    format %.3f [lindex [kitrules::check_lub [kitrules::read_cif [case $name]]] 0]
}

#------------------------------------------------------------------------------
# LU.b
#------------------------------------------------------------------------------

test lub-known {far edge of the N+ 19.9 um from the tie} -body {
    worst lub_inside
} -result 19.900

test lub-known-diagonal {distance is straight, not along the axes} -body {
    list [worst lub_diagonal_inside] [worst lub_diagonal_outside]
} -result {19.799 20.082}

test lub-worst-orders {worst of two N+ areas in both orders} -body {
    list [worst lub_order_near_first] [worst lub_order_far_first]
} -result {12.000 12.000}

test lub-limit {19.9 um passes, 20.1 um fails} -body {
    list [status lub_inside] [status lub_outside]
} -result {0 1}

test lub-limit-diagonal {19.80 um passes, 20.08 um fails} -body {
    list [status lub_diagonal_inside] [status lub_diagonal_outside]
} -result {0 1}

test lub-ties {no tie, or a tie without contact, fails; N+ in NWell is exempt} -body {
    list [status lub_no_tie] [status lub_uncontacted] [status lub_in_well]
} -result {1 1 0}

test lub-report {command line names the area and its distance} -body {
    command [case lub_outside]
} -result [list 1 "LU.b: N+ (19.100 0.000 21.100 1.000) reaches 20.100 um from the nearest tie, over 20.0 um\nlub_worst_um = 20.100\nlub_violations = 1\nwide_space_violations = 0"]

#------------------------------------------------------------------------------
# Wide-line spacing
#------------------------------------------------------------------------------

test m1-space {Metal1: 0.23 um passes, 0.21 um fails, in both orientations} -body {
    lmap name {m1_space_inside m1_space_outside m1_turned_inside m1_turned_outside} { status $name }
} -result {0 1 0 1}

test m1-width {Metal1: 0.29 um wide is not wide, 0.31 um is} -body {
    list [status m1_narrow] [status m1_wide]
} -result {0 1}

test m1-run {Metal1: a run of 0.95 um is exempt, 1.05 um is not} -body {
    list [status m1_short_run] [status m1_long_run]
} -result {0 1}

test m2-m5-space {Metal2 to Metal5: 0.25 um passes, 0.23 um fails} -body {
    lmap layer {m2 m3 m4 m5} { list [status ${layer}_space_inside] [status ${layer}_space_outside] }
} -result {{0 1} {0 1} {0 1} {0 1}}

test m2-width {Metal2: 0.38 um wide is not wide, 0.40 um is} -body {
    list [status m2_narrow] [status m2_wide]
} -result {0 1}

test m2-run {Metal2: a run of 0.95 um is exempt, 1.05 um is not} -body {
    list [status m2_short_run] [status m2_long_run]
} -result {0 1}

test ten-um {past 10 um of width and run: 0.65 um passes, 0.55 um fails} -body {
    lmap name {m2_ten_inside m2_ten_outside m1_ten_outside m5_ten_outside} { status $name }
} -result {0 1 1 1}

test ten-um-limits {9.9 um of width or of run keeps the 0.24 um rule} -body {
    list [status m2_ten_narrow] [status m2_ten_short_run]
} -result {0 0}

test tm2 {TopMetal2: 5.1 um passes, 4.9 um fails; 4.9 um wide or a 49 um run is exempt} -body {
    lmap name {tm2_space_inside tm2_space_outside tm2_narrow tm2_short_run} { status $name }
} -result {0 1 0 0}

test tm1 {TopMetal1 is not under these rules} -body {
    status tm1_untouched
} -result 0

test wide-report {command line names both boxes, the space and the run} -body {
    command [case m2_space_outside]
} -result [list 1 "MET2 wide: (0.000 0.000 0.450 2.500) (over 0.39 um) is 0.230 um from (0.680 0.500 0.880 2.000) over 1.500 um, under 0.24 um\nlub_worst_um = 0\nlub_violations = 0\nwide_space_violations = 1"]

#------------------------------------------------------------------------------
# Inputs that must fail
#------------------------------------------------------------------------------

test missing {a missing file fails} -body {
    command [case no_such_layout]
} -match glob -result {2 {kitrules: no layout file *no_such_layout.cif}}

test garbled {garbled, truncated or empty input fails} -body {
    lmap name {garbled_box truncated empty box_before_layer} { status $name }
} -result {2 2 2 2}

test unsupported {polygons and hierarchy are refused} -body {
    list [command [case polygon]] [status hierarchical]
} -match glob -result {{2 {*'P' record, only flat boxes are read}} 2}

#------------------------------------------------------------------------------
# Drawn core
#------------------------------------------------------------------------------

test core-clean {the drawn core passes both rules} -body {
    command $core
} -match glob -result {0 {lub_worst_um = *
lub_violations = 0
wide_space_violations = 0}}

# tcltest leaves the exit status at zero, so take the counts before cleanup
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "kitrules: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
