#==============================================================================
# snm.tcl    Static noise margin from two half-cell curves
#==============================================================================

package provide snm 1.0

namespace eval snm {
    variable min_points  5
    variable span_slack  1e-3
    variable rise_slack  1e-6
    variable lobe_floor  1e-4
    variable max_volts   10.0
}

#------------------------------------------------------------------------------
# Curve files
#------------------------------------------------------------------------------

# One point a line: input voltage, output voltage, in volts, as ngspice's
# wrdata writes a DC sweep of one vector. Lines starting with # are comments.
proc snm::read_curve {path} {
    variable min_points
    variable rise_slack
    variable max_volts

    if {![file isfile $path] || ![file readable $path]} {
        error "snm: no curve file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set points {}
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "snm: $path line $number: expected two numbers, got '$line'"
        }
        foreach value $fields {
            if {![string is double -strict $value]
                    || [catch {expr {abs($value) <= $max_volts}} sane] || !$sane} {
                error "snm: $path line $number: '$value' is not a voltage"
            }
        }
        lappend points [lmap value $fields {expr {double($value)}}]
        lappend lines $number
    }

    if {[llength $points] < $min_points} {
        error "snm: $path has [llength $points] points, at least $min_points needed"
    }

    # inverter curve: input rising, output never rising
    lassign [lindex $points 0] last_in last_out
    foreach point [lrange $points 1 end] number [lrange $lines 1 end] {
        lassign $point in out
        if {$in <= $last_in} {
            error "snm: $path line $number: input $in does not rise past $last_in"
        }
        if {$out > $last_out + $rise_slack} {
            error "snm: $path line $number: output rises from $last_out to $out, not an inverter curve"
        }
        set last_in $in
        set last_out $out
    }
    return $points
}

proc snm::range {points column} {
    set values [lmap point $points {lindex $point $column}]
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

#------------------------------------------------------------------------------
# Butterfly in rotated axes
#------------------------------------------------------------------------------

# Curve A is drawn as y = fA(x) and curve B mirrored as x = fB(y). In the
# axes u = x - y and v = x + y both become single-valued functions v(u), and
# a square with its corners on the two curves has side (vA - vB) / 2.
proc snm::rotate {points mirror} {
    set rotated {}
    foreach point $points {
        lassign $point in out
        if {$mirror} {
            lappend rotated [list [expr {$out - $in}] [expr {$out + $in}]]
        } else {
            lappend rotated [list [expr {$in - $out}] [expr {$in + $out}]]
        }
    }
    return [lsort -real -index 0 $rotated]
}

# Linear interpolation of v at u, the curve sorted by u
proc snm::interpolate {rotated u} {
    set low 0
    set high [expr {[llength $rotated] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rotated $middle 0] <= $u} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $rotated $low] u0 v0
    lassign [lindex $rotated $high] u1 v1
    if {$u1 == $u0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
}

#------------------------------------------------------------------------------
# Lobes and margin
#------------------------------------------------------------------------------

# Largest square of each lobe in mV, upper-left lobe first
proc snm::lobes {curve_a curve_b} {
    variable span_slack
    variable lobe_floor

    # each sweep must cover the levels the other curve drives it to,
    # which also catches a sweep cut short
    foreach {name driven driver} [list A $curve_a $curve_b B $curve_b $curve_a] {
        lassign [range $driven 0] in_low in_high
        lassign [range $driver 1] out_low out_high
        if {$in_low > $out_low + $span_slack || $in_high < $out_high - $span_slack} {
            error [format "snm: curve %s is swept over %.4f..%.4f V but must cover %.4f..%.4f V" \
                $name $in_low $in_high $out_low $out_high]
        }
    }

    set rotated_a [rotate $curve_a 0]
    set rotated_b [rotate $curve_b 1]
    set u_low  [expr {max([lindex $rotated_a 0 0], [lindex $rotated_b 0 0])}]
    set u_high [expr {min([lindex $rotated_a end 0], [lindex $rotated_b end 0])}]

    # both differences are piecewise linear, so the breakpoints hold the maxima
    set breaks [lsort -real -unique [concat \
        [lmap point $rotated_a {lindex $point 0}] \
        [lmap point $rotated_b {lindex $point 0}]]]
    set upper 0.0
    set lower 0.0
    set upper_at {}
    set lower_at {}
    foreach u $breaks {
        if {$u < $u_low || $u > $u_high} {
            continue
        }
        set side [expr {([interpolate $rotated_a $u] - [interpolate $rotated_b $u]) / 2.0}]
        if {$side > $upper} {
            set upper $side
            set upper_at $u
        }
        if {-$side > $lower} {
            set lower [expr {-$side}]
            set lower_at $u
        }
    }

    # A single crossing also leaves a region on each side of it, but in the
    # wrong order, so the lobes must lie upper-left then lower-right.
    if {$upper < $lobe_floor || $lower < $lobe_floor} {
        error [format "snm: the curves do not form two lobes (largest squares %.3f and %.3f mV)" \
            [expr {$upper * 1e3}] [expr {$lower * 1e3}]]
    }
    if {$upper_at >= $lower_at} {
        error "snm: the curves cross once and form no lobes, the pair is monostable"
    }
    return [list [expr {$upper * 1e3}] [expr {$lower * 1e3}]]
}

# Read margin in mV, the worse lobe
proc snm::margin {path_a path_b} {
    set curve_a [read_curve $path_a]
    set curve_b [read_curve $path_b]
    return [tcl::mathfunc::min {*}[lobes $curve_a $curve_b]]
}

# Both lobes and the margin, printed as the benches read them
proc snm::report {path_a path_b} {
    lassign [lobes [read_curve $path_a] [read_curve $path_b]] upper lower
    puts [format "upper lobe %.2f mV, lower lobe %.2f mV" $upper $lower]
    puts [format "snm_mv = %.2f" [expr {min($upper, $lower)}]]
}

#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/snm.tcl CURVE_A CURVE_B"
        exit 2
    }
    if {[catch {snm::report {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
