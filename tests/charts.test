#==============================================================================
# charts.test    Datasheet chart scripts
#==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build charts_test]
file delete -force $work
file mkdir $work

proc case {name} {
    return [file join $::root tests cases $name]
}

proc script {name args} {
    set status [catch {exec tclsh [file join $::root scripts $name.tcl] {*}$args 2>@1} output options]
    if {$status} {
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

proc written {name lines} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

#------------------------------------------------------------------------------
# Butterfly squares
#------------------------------------------------------------------------------

# The hand-worked pair of snm.test: the upper square runs from (0, 0.5) on
# curve B to (5/12, 11/12) on curve A, the lower one from (11/12, 19/60) to
# (0.6, 0).
test butterfly-squares {square corners of the piecewise-linear pair} -body {
    lassign [script butterfly [case pwl_a.dat] [case pwl_b.dat] [file join $work pwl.png] pwl] status output
    list $status [lrange [split $output \n] 0 1]
} -result {0 {{upper square 0.0000,0.5000 to 0.4167,0.9167 V} {lower square 0.9167,0.3167 to 0.6000,0.0000 V}}}

test butterfly-margin {the worse lobe, as snm.tcl gives it} -body {
    lassign [script butterfly [case pwl_a.dat] [case pwl_b.dat] [file join $work pwl.png] pwl] status output
    regexp -inline {snm_mv = \S+} $output
} -result {{snm_mv = 316.67,}}

test butterfly-missing {a missing curve fails} -body {
    lindex [script butterfly [case none.dat] [case pwl_b.dat] [file join $work none.png] none] 0
} -result 1

test butterfly-garbled {a garbled curve fails} -body {
    lindex [script butterfly [case garbled.dat] [case pwl_b.dat] [file join $work bad.png] bad] 0
} -result 1

#------------------------------------------------------------------------------
# Kick and flip by code
#------------------------------------------------------------------------------

# At 0.95 V tt is deeper at code 3 and sf at code 1, and the slowest flip
# comes first at code 2 and last at code 1, so each order is taken.
test kick-ranges {deepest and shallowest over the corners} -body {
    lassign [script kick_plot [case kick_code.txt] [file join $work kick.png] [file join $work flip.png] test] status output
    list $status [lsearch -all -inline -regexp [split $output \n] {^0\.95 }]
} -result {0 {{0.95   0     -12.0 to -4.0} {0.95   1     -90.0 to -60.0} {0.95   2     -130.0 to -100.0} {0.95   3     -210.0 to -160.0} {0.95   0     380 to 500} {0.95   1     340 to 370} {0.95   2     290 to 330} {0.95   3     240 to 270}}}

test kick-no-flip {a code that did not flip at one corner is named} -body {
    lassign [script kick_plot [case kick_code.txt] [file join $work kick.png] [file join $work flip.png] test] status output
    lsearch -inline -regexp [split $output \n] {^1\.32 +0 +no flip}
} -result {1.32   0     no flip at one corner}

test kick-missing {a missing table fails} -body {
    lindex [script kick_plot [case none.txt] [file join $work kick.png] [file join $work flip.png] test] 0
} -result 1

test kick-garbled {a figure that is not a number fails} -body {
    set path [written garbled_kick.txt [list [string map {bl_mv_code3=-210 bl_mv_code3=abc} \
        [lindex [split [string trim [read [set channel [open [case kick_code.txt]]]]] \n] 0]]]]
    close $channel
    lassign [script kick_plot $path [file join $work kick.png] [file join $work flip.png] test] status output
    list $status [string match "*no number for bl at code 3*" $output]
} -result {1 1}

test kick-one-supply {a table without 1.32 V fails} -body {
    set channel [open [case kick_code.txt]]
    set lines [lrange [split [string trim [read $channel]] \n] 0 1]
    close $channel
    lindex [script kick_plot [written low_only.txt $lines] [file join $work kick.png] [file join $work flip.png] test] 0
} -result 1

#------------------------------------------------------------------------------
# Sign-off tables and waveform window
#------------------------------------------------------------------------------

test table-missing {a missing table fails} -body {
    lindex [script datasheet_plots [file join $work none.csv] [file join $work none.csv] run $work] 0
} -result 1

test table-header {a file without the sign-off header fails} -body {
    set path [written no_header.csv {access,tt,1.0,ns,schematic}]
    lindex [script datasheet_plots $path $path run $work] 0
} -result 1

test table-garbled {a value that is not a number fails} -body {
    set path [written garbled.csv {row,where,value,unit,netlist {access,tt temp=-40 vdd=1.08,1.2.3,ns,schematic}}]
    lassign [script datasheet_plots $path $path run $work] status output
    list $status [string match "*not a number*" $output]
} -result {1 1}

test table-quoted {a quoted where field with a comma is read, and a missing row fails} -body {
    set path [written quoted.csv {row,where,value,unit,netlist {read_snm,"tt vdd=0.95, 3sigma of 40 samples",121.3,mV,schematic}}]
    lassign [script datasheet_plots $path $path run $work] status output
    list $status [string match "*no access row*" $output]
} -result {1 1}

test window-reversed {a window that ends before it starts fails} -body {
    lindex [script plot -window 30 10 [case pwl_a.dat] [file join $work w.png] title a] 0
} -result 2

# tcltest leaves the exit status at zero, so take the counts before cleanup
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "charts: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
