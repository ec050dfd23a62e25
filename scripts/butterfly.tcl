#==============================================================================
# butterfly.tcl    Butterfly curve with its noise-margin squares
#==============================================================================
# usage: tclsh scripts/butterfly.tcl CURVE_A CURVE_B OUT.png TITLE
#
# CURVE_A and CURVE_B are the two half-cell sweeps that bench/snm.tcl writes.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require snm
package require chart

if {[llength $argv] != 4} {
    puts stderr "usage: butterfly.tcl CURVE_A CURVE_B OUT.png TITLE"
    exit 2
}
lassign $argv path_a path_b output title

# Largest square of one lobe as two opposite corners {x y}. The search runs
# over the same breakpoints as snm::lobes, in its rotated axes.
proc square {rotated_a rotated_b sign} {
    set u_low  [expr {max([lindex $rotated_a 0 0], [lindex $rotated_b 0 0])}]
    set u_high [expr {min([lindex $rotated_a end 0], [lindex $rotated_b end 0])}]
    set breaks [lsort -real -unique [concat \
        [lmap point $rotated_a {lindex $point 0}] [lmap point $rotated_b {lindex $point 0}]]]
    set best 0.0
    set best_u {}
    foreach u $breaks {
        if {$u < $u_low || $u > $u_high} continue
        set side [expr {$sign * ([snm::interpolate $rotated_a $u] - [snm::interpolate $rotated_b $u]) / 2.0}]
        if {$side > $best} {
            set best $side
            set best_u $u
        }
    }
    set v_a [snm::interpolate $rotated_a $best_u]
    set v_b [snm::interpolate $rotated_b $best_u]
    return [list $best \
        [list [expr {($best_u + $v_a) / 2}] [expr {($v_a - $best_u) / 2}]] \
        [list [expr {($best_u + $v_b) / 2}] [expr {($v_b - $best_u) / 2}]]]
}

if {[catch {
    set curve_a [snm::read_curve $path_a]
    set curve_b [snm::read_curve $path_b]
    lassign [snm::lobes $curve_a $curve_b] upper_mv lower_mv
} message]} {
    puts stderr $message
    exit 1
}
set rotated_a [snm::rotate $curve_a 0]
set rotated_b [snm::rotate $curve_b 1]
lassign [square $rotated_a $rotated_b 1] upper corner_a1 corner_b1
lassign [square $rotated_a $rotated_b -1] lower corner_a2 corner_b2

# the drawing must show the margin that snm.tcl reports
foreach {side reported} [list $upper $upper_mv $lower $lower_mv] {
    if {abs($side * 1e3 - $reported) > 0.01} {
        puts stderr [format "butterfly: square of %.3f mV against %.3f mV from snm::lobes" [expr {$side * 1e3}] $reported]
        exit 1
    }
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

set full [lindex [snm::range $curve_a 0] 1]
set step [expr {$full > 1.0 ? 0.2 : 0.1}]
set chart [chart::create 420 420 $title [list 0 $full] [list 0 $full] \
    "node A (V)" "node B (V)"]
chart::ticks chart $step $step %.1f %.1f
chart::line chart $curve_a #1f4e9c
chart::line chart [lmap point $curve_b {list [lindex $point 1] [lindex $point 0]}] #c0392b

foreach {corner_a corner_b} [list $corner_a1 $corner_b1 $corner_a2 $corner_b2] {
    lassign $corner_a x0 y0
    lassign $corner_b x1 y1
    chart::box chart [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}] #2e8b57
}
chart::legend chart [list "half A" #1f4e9c "half B, mirrored" #c0392b \
    [format "squares %.1f and %.1f mV" $upper_mv $lower_mv] #2e8b57] right
if {[catch {chart::write $chart $output} message]} {
    puts stderr $message
    exit 1
}
foreach {name corner_a corner_b} [list upper $corner_a1 $corner_b1 lower $corner_a2 $corner_b2] {
    puts [format "%s square %.4f,%.4f to %.4f,%.4f V" $name {*}$corner_b {*}$corner_a]
}
puts [format "butterfly: snm_mv = %.2f, %s" [expr {min($upper_mv, $lower_mv)}] $output]
