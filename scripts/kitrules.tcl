#==============================================================================
# kitrules.tcl    LU.b and wide-line spacing on a flat CIF layout
#==============================================================================

package provide kitrules 1.0

namespace eval kitrules {
    # LU.b: every point of N+ outside NWell within this distance of a tie
    variable tie_reach 20.0
    variable sample    0.25

    # wide-line rules: layer, width above, run above, space at least
    variable wide_rules {
        {MET1 0.30  1.0  0.22}
        {MET2 0.39  1.0  0.24}
        {MET3 0.39  1.0  0.24}
        {MET4 0.39  1.0  0.24}
        {MET5 0.39  1.0  0.24}
        {MET1 10.0 10.0  0.60}
        {MET2 10.0 10.0  0.60}
        {MET3 10.0 10.0  0.60}
        {MET4 10.0 10.0  0.60}
        {MET5 10.0 10.0  0.60}
        {MET7 5.0  50.0  5.00}
    }
    variable epsilon 1e-6
}

#------------------------------------------------------------------------------
# CIF input
#------------------------------------------------------------------------------

# Boxes of a flat CIF file (Magic's "cif flat"), by layer, in um as
# {x0 y0 x1 y1}. Symbols, calls and polygons are refused, because the rules
# are measured on flat Manhattan boxes only.
proc kitrules::read_cif {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "kitrules: no layout file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # comments may hold semicolons, so they go first
    regsub -all {\([^()]*\)} $text "" text
    set layers [dict create]
    set layer ""
    set scale ""
    set boxes 0
    set inside 0
    set calls 0
    foreach record [split $text ";"] {
        set record [string trim $record]
        if {$record eq ""} continue
        set words [regexp -all -inline {\S+} $record]
        switch -regexp -- [lindex $words 0] {
            {^DS$} {
                lassign $words - number a b
                if {![string is double -strict $a] || ![string is double -strict $b] || $b == 0} {
                    error "kitrules: $path: bad scale in '$record'"
                }
                set scale [expr {0.01 * $a / $b}]
                set inside 1
            }
            {^DF$} { set inside 0 }
            {^E$} - {^End$} - {^[0-9]} { }
            {^C$} {
                # the one call that places the flat symbol, untransformed
                if {$inside || [llength $words] != 2 || [incr calls] > 1} {
                    error "kitrules: $path: call '$record', only one flat symbol is read"
                }
            }
            {^L$} {
                if {[llength $words] != 2} { error "kitrules: $path: bad layer record '$record'" }
                set layer [lindex $words 1]
            }
            {^L[A-Za-z]} {
                set layer [string range [lindex $words 0] 1 end]
            }
            {^B$} {
                if {$scale eq ""} { error "kitrules: $path: box before any DS scale" }
                if {$layer eq ""} { error "kitrules: $path: box before any layer" }
                if {[llength $words] != 5} { error "kitrules: $path: bad box '$record'" }
                lassign $words - length width cx cy
                foreach value [list $length $width $cx $cy] {
                    if {![string is integer -strict $value]} {
                        error "kitrules: $path: '$value' is no coordinate in '$record'"
                    }
                }
                if {$length <= 0 || $width <= 0} { error "kitrules: $path: empty box '$record'" }
                set x0 [expr {($cx - $length / 2.0) * $scale}]
                set y0 [expr {($cy - $width / 2.0) * $scale}]
                dict lappend layers $layer [list $x0 $y0 \
                    [expr {$x0 + $length * $scale}] [expr {$y0 + $width * $scale}]]
                incr boxes
            }
            {^P$} - {^W$} - {^R$} {
                error "kitrules: $path: '[lindex $words 0]' record, only flat boxes are read"
            }
            default {
                error "kitrules: $path: unknown record '$record'"
            }
        }
    }
    if {$boxes == 0} { error "kitrules: $path holds no box" }
    return $layers
}

#------------------------------------------------------------------------------
# Geometry
#------------------------------------------------------------------------------

proc kitrules::overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}
}

# pieces of box a left after taking box b away
proc kitrules::subtract {a b} {
    if {![overlaps $a $b]} { return [list $a] }
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set pieces {}
    if {$by0 > $ay0} { lappend pieces [list $ax0 $ay0 $ax1 $by0] }
    if {$by1 < $ay1} { lappend pieces [list $ax0 $by1 $ax1 $ay1] }
    set low  [expr {max($ay0, $by0)}]
    set high [expr {min($ay1, $by1)}]
    if {$bx0 > $ax0} { lappend pieces [list $ax0 $low $bx0 $high] }
    if {$bx1 < $ax1} { lappend pieces [list $bx1 $low $ax1 $high] }
    return $pieces
}

proc kitrules::subtract_all {boxes cutters} {
    foreach cutter $cutters {
        set left {}
        foreach box $boxes { lappend left {*}[subtract $box $cutter] }
        set boxes $left
    }
    return $boxes
}

proc kitrules::distance {x y box} {
    lassign $box x0 y0 x1 y1
    set dx [expr {max($x0 - $x, 0.0, $x - $x1)}]
    set dy [expr {max($y0 - $y, 0.0, $y - $y1)}]
    expr {hypot($dx, $dy)}
}

proc kitrules::layer {layers name} {
    expr {[dict exists $layers $name] ? [dict get $layers $name] : {}}
}

#------------------------------------------------------------------------------
# LU.b
#------------------------------------------------------------------------------

# Substrate ties are contacted p+ diffusion outside NWell. Returns the worst
# distance of any sampled point of N+ outside NWell from its nearest tie
# (-1 with no such N+), and a list of the N+ pieces beyond reach.
proc kitrules::check_lub {layers} {
    variable tie_reach
    variable sample
    variable epsilon

    set diffusion [layer $layers DIFF]
    set implant   [layer $layers PSD]
    set wells     [layer $layers NWELL]
    set contacts  [layer $layers CONT]

    set ties {}
    foreach box $diffusion {
        foreach cover $implant {
            if {![overlaps $box $cover]} continue
            lassign $box ax0 ay0 ax1 ay1
            lassign $cover bx0 by0 bx1 by1
            set tie [list [expr {max($ax0, $bx0)}] [expr {max($ay0, $by0)}] \
                [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}]]
            foreach piece [subtract_all [list $tie] $wells] {
                foreach contact $contacts {
                    if {[overlaps $piece $contact]} { lappend ties $piece; break }
                }
            }
        }
    }

    set nplus [subtract_all [subtract_all $diffusion $implant] $wells]
    set worst -1.0
    set beyond {}
    foreach piece $nplus {
        lassign $piece x0 y0 x1 y1
        set columns [expr {max(1, int(ceil(($x1 - $x0) / $sample)))}]
        set rows    [expr {max(1, int(ceil(($y1 - $y0) / $sample)))}]
        set piece_worst 0.0
        for {set i 0} {$i <= $columns} {incr i} {
            set x [expr {$x0 + ($x1 - $x0) * $i / $columns}]
            for {set j 0} {$j <= $rows} {incr j} {
                set y [expr {$y0 + ($y1 - $y0) * $j / $rows}]
                set nearest Inf
                foreach tie $ties {
                    set nearest [expr {min($nearest, [distance $x $y $tie])}]
                }
                set piece_worst [expr {max($piece_worst, $nearest)}]
            }
        }
        set worst [expr {max($worst, $piece_worst)}]
        if {$piece_worst > $tie_reach + $epsilon} {
            lappend beyond [list $piece $piece_worst]
        }
    }
    return [list $worst $beyond]
}

#------------------------------------------------------------------------------
# Wide-line spacing
#------------------------------------------------------------------------------

# Every box wider than a rule's width is held to its space against each box
# of the same layer that faces it over more than the rule's run. A line is
# taken as the boxes of the flat CIF, so a wide line cut into narrow boxes
# is not seen as wide.
proc kitrules::check_wide {layers} {
    variable wide_rules
    variable epsilon

    set violations {}
    foreach rule $wide_rules {
        lassign $rule name width run space
        set boxes [layer $layers $name]
        foreach a $boxes {
            lassign $a ax0 ay0 ax1 ay1
            set a_width [expr {min($ax1 - $ax0, $ay1 - $ay0)}]
            if {$a_width <= $width + $epsilon} continue
            foreach b $boxes {
                if {$b eq $a} continue
                lassign $b bx0 by0 bx1 by1
                set gap_x [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
                set gap_y [expr {max($by0 - $ay1, $ay0 - $by1)}]
                if {$gap_x > 0 && $gap_y < 0} {
                    set gap $gap_x
                    set facing [expr {min($ay1, $by1) - max($ay0, $by0)}]
                } elseif {$gap_y > 0 && $gap_x < 0} {
                    set gap $gap_y
                    set facing [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
                } else {
                    continue
                }
                if {$facing > $run + $epsilon && $gap < $space - $epsilon} {
                    lappend violations [list $name $width $run $space $a $b $gap $facing]
                }
            }
        }
    }
    return $violations
}

#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

proc kitrules::box_text {box} {
    format "(%.3f %.3f %.3f %.3f)" {*}$box
}

# Prints the figures and each violation; returns the number of violations
proc kitrules::report {path} {
    variable tie_reach
    set layers [read_cif $path]

    lassign [check_lub $layers] worst beyond
    foreach item $beyond {
        lassign $item piece distance
        puts [format "LU.b: N+ %s reaches %.3f um from the nearest tie, over %.1f um" \
            [box_text [lindex $item 0]] $distance $tie_reach]
    }
    set wide [check_wide $layers]
    foreach item $wide {
        lassign $item name width run space a b gap facing
        puts [format "%s wide: %s (over %.2f um) is %.3f um from %s over %.3f um, under %.2f um" \
            $name [box_text $a] $width $gap [box_text $b] $facing $space]
    }

    if {$worst < 0} {
        puts "lub_worst_um = 0"
    } else {
        puts [format "lub_worst_um = %.3f" $worst]
    }
    puts "lub_violations = [llength $beyond]"
    puts "wide_space_violations = [llength $wide]"
    return [expr {[llength $beyond] + [llength $wide]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: kitrules.tcl LAYOUT.cif"
        exit 2
    }
    if {[catch {kitrules::report [lindex $argv 0]} count]} {
        puts stderr $count
        exit 2
    }
    exit [expr {$count > 0}]
}
