#==============================================================================
# chart.tcl    X-Y charts for the datasheet, drawn through ImageMagick
#==============================================================================

package provide chart 1.0

namespace eval chart {
    variable colours {#1f4e9c #c0392b #2e8b57 #8e44ad #d68910 #555555}
}

#------------------------------------------------------------------------------
# Frame and scales
#------------------------------------------------------------------------------

# A chart is a dict: pixel size, plot area, data ranges and the MVG text.
proc chart::create {width height title x_range y_range x_label y_label} {
    lassign $x_range x_low x_high
    lassign $y_range y_low y_high
    if {$x_high <= $x_low || $y_high <= $y_low} {
        error "chart: empty range for '$title'"
    }
    set chart [dict create width $width height $height \
        left 78 right [expr {$width - 16}] top 40 bottom [expr {$height - 48}] \
        x_low $x_low x_high $x_high y_low $y_low y_high $y_high mvg ""]
    dict append chart mvg "viewbox 0 0 $width $height\nfill white\nrectangle 0,0 $width,$height\n"
    dict append chart mvg "font DejaVu-Sans\nfill black\nstroke none\nfont-size 14\n"
    dict append chart mvg "text 12,22 '[quote $title]'\nfont-size 12\n"
    dict with chart {
        dict append chart mvg "text [expr {($left + $right) / 2 - 4 * [string length $x_label]}],[expr {$height - 10}] '[quote $x_label]'\n"
        dict append chart mvg "push graphic-context\ntranslate 16,[expr {($top + $bottom) / 2 + 4 * [string length $y_label]}]\nrotate -90\ntext 0,0 '[quote $y_label]'\npop graphic-context\n"
        dict append chart mvg "fill none\nstroke black\nstroke-width 1\nrectangle $left,$top $right,$bottom\n"
    }
    return $chart
}

# Tick labels read 0 rather than -0
proc chart::label {format value} {
    if {abs($value) < 1e-9} {
        set value 0.0
    }
    return [format $format $value]
}

proc chart::quote {text} {
    return [string map {' \\'} $text]
}

proc chart::x {chart value} {
    dict with chart {
        return [expr {$left + ($value - $x_low) * ($right - $left) / double($x_high - $x_low)}]
    }
}

proc chart::y {chart value} {
    dict with chart {
        return [expr {$bottom - ($value - $y_low) * ($bottom - $top) / double($y_high - $y_low)}]
    }
}

#------------------------------------------------------------------------------
# Axes
#------------------------------------------------------------------------------

# Numeric ticks on both axes, with a light grid
proc chart::ticks {chartName x_step y_step {x_format %g} {y_format %g}} {
    upvar 1 $chartName chart
    dict with chart {}
    set mvg "font-size 11\n"
    for {set value [expr {ceil($x_low / $x_step - 1e-9) * $x_step}]} {$value <= $x_high + 1e-9} {set value [expr {$value + $x_step}]} {
        set px [format %.1f [x $chart $value]]
        append mvg "fill none\nstroke #dddddd\nline $px,$top $px,$bottom\n"
        append mvg "fill black\nstroke none\ntext [expr {$px - 10}],[expr {$bottom + 15}] '[label $x_format $value]'\n"
    }
    for {set value [expr {ceil($y_low / $y_step - 1e-9) * $y_step}]} {$value <= $y_high + 1e-9} {set value [expr {$value + $y_step}]} {
        set py [format %.1f [y $chart $value]]
        append mvg "fill none\nstroke #dddddd\nline $left,$py $right,$py\n"
        append mvg "fill black\nstroke none\ntext [expr {$left - 42}],[expr {$py + 4}] '[label $y_format $value]'\n"
    }
    dict append chart mvg $mvg
}

# Category names under the x axis, at 1, 2, ... with the range 0.5 to N + 0.5
proc chart::categories {chartName names y_step {y_format %g}} {
    upvar 1 $chartName chart
    dict with chart {}
    set mvg "font-size 11\n"
    set index 0
    foreach name $names {
        incr index
        set px [x $chart $index]
        append mvg "fill black\nstroke none\ntext [format %.1f [expr {$px - 3.2 * [string length $name]}]],[expr {$bottom + 15}] '[quote $name]'\n"
    }
    for {set value [expr {ceil($y_low / $y_step - 1e-9) * $y_step}]} {$value <= $y_high + 1e-9} {set value [expr {$value + $y_step}]} {
        set py [format %.1f [y $chart $value]]
        append mvg "fill none\nstroke #dddddd\nline $left,$py $right,$py\n"
        append mvg "fill black\nstroke none\ntext [expr {$left - 42}],[expr {$py + 4}] '[label $y_format $value]'\n"
    }
    dict append chart mvg $mvg
}

#------------------------------------------------------------------------------
# Marks
#------------------------------------------------------------------------------

proc chart::line {chartName points colour {width 1.5} {dash ""}} {
    upvar 1 $chartName chart
    set pixels [lmap point $points {
        lassign $point px py
        format "%.1f,%.1f" [x $chart $px] [y $chart $py]
    }]
    set mvg "fill none\nstroke $colour\nstroke-width $width\n"
    if {$dash ne ""} {
        append mvg "stroke-dasharray $dash\n"
    }
    append mvg "polyline [join $pixels { }]\n"
    if {$dash ne ""} {
        append mvg "stroke-dasharray none\n"
    }
    dict append chart mvg $mvg
}

proc chart::dots {chartName points colour {radius 3}} {
    upvar 1 $chartName chart
    set mvg "fill $colour\nstroke none\n"
    foreach point $points {
        lassign $point px py
        set cx [x $chart $px]
        set cy [y $chart $py]
        append mvg [format "circle %.1f,%.1f %.1f,%.1f\n" $cx $cy [expr {$cx + $radius}] $cy]
    }
    dict append chart mvg $mvg
}

proc chart::box {chartName x0 y0 x1 y1 colour} {
    upvar 1 $chartName chart
    dict append chart mvg [format "fill none\nstroke %s\nstroke-width 1.5\nrectangle %.1f,%.1f %.1f,%.1f\n" \
        $colour [x $chart $x0] [y $chart $y1] [x $chart $x1] [y $chart $y0]]
}

# Horizontal limit line with its label at the right or left end
proc chart::limit {chartName value label {colour #888888} {side right}} {
    upvar 1 $chartName chart
    dict with chart {}
    set py [format %.1f [y $chart $value]]
    set px [expr {$side eq "left" ? $left + 6 : $right - 7 * [string length $label] - 4}]
    dict append chart mvg "fill none\nstroke $colour\nstroke-width 1\nstroke-dasharray 6 4\nline $left,$py $right,$py\nstroke-dasharray none\n"
    dict append chart mvg "fill $colour\nstroke none\nfont-size 11\ntext $px,[expr {$py - 4}] '[quote $label]'\n"
}

# Legend rows in a corner of the plot area: left, right or lower-left
proc chart::legend {chartName entries {corner left}} {
    upvar 1 $chartName chart
    dict with chart {}
    set row 0
    set mvg "font-size 11\n"
    set first [expr {$corner eq "lower-left" ? $bottom - 10 - 15 * ([llength $entries] / 2) : $top + 16}]
    foreach {label colour} $entries {
        set px [expr {$corner eq "right" ? $right - 190 : $left + 10}]
        set py [expr {$first + 15 * $row}]
        append mvg "fill $colour\nstroke none\nrectangle $px,[expr {$py - 8}] [expr {$px + 10}],[expr {$py + 1}]\n"
        append mvg "fill black\ntext [expr {$px + 15}],$py '[quote $label]'\n"
        incr row
    }
    dict append chart mvg $mvg
}

proc chart::note {chartName px py text} {
    upvar 1 $chartName chart
    dict append chart mvg "fill black\nstroke none\nfont-size 11\ntext [format %.1f,%.1f [x $chart $px] [y $chart $py]] '[quote $text]'\n"
}

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

# A small palette keeps the PNG near 20 kB.
proc chart::write {chart output} {
    set mvgfile [file rootname $output].mvg
    set channel [open $mvgfile w]
    puts -nonewline $channel [dict get $chart mvg]
    close $channel
    set status [catch {exec convert mvg:$mvgfile -colors 32 -strip PNG8:$output} message]
    file delete $mvgfile
    if {$status} {
        error "chart: ImageMagick failed on $output: $message"
    }
}
