#==============================================================================
# plot.tcl    Stacked waveform plot from ngspice wrdata
#==============================================================================
# usage: tclsh scripts/plot.tcl ?-window FROM TO? WAVES OUT.png TITLE NAME...
#
# WAVES holds ngspice wrdata columns, a time and a value for each NAME. The
# window, in ns, draws only that part of the run, and a NAME of - leaves its
# column out. The drawing goes through
# ImageMagick's vector format, which needs no display.

set window {}
if {[lindex $argv 0] eq "-window"} {
    set window [lrange $argv 1 2]
    set argv [lrange $argv 3 end]
    if {[llength $window] != 2 || ![string is double -strict [lindex $window 0]]
            || ![string is double -strict [lindex $window 1]]
            || [lindex $window 1] <= [lindex $window 0]} {
        puts stderr "plot: -window needs two times in ns, the first below the second"
        exit 2
    }
}
if {[llength $argv] < 4} {
    puts stderr "usage: plot.tcl ?-window FROM TO? WAVES OUT.png TITLE NAME..."
    exit 2
}
set names  [lassign $argv waves output title]
set traces [llength $names]
if {![file readable $waves]} {
    puts stderr "plot: no waveform file $waves"
    exit 1
}

#------------------------------------------------------------------------------
# Read
#------------------------------------------------------------------------------
set time {}
for {set i 0} {$i < $traces} {incr i} { set value($i) {} }
set in [open $waves]
set number 0
while {[gets $in line] >= 0} {
    incr number
    set fields [regexp -all -inline {\S+} $line]
    if {![llength $fields]} continue
    if {[llength $fields] != 2 * $traces} {
        puts stderr "plot: $waves line $number has [llength $fields] columns, not [expr {2 * $traces}]"
        exit 1
    }
    foreach field $fields {
        if {![string is double -strict $field]} {
            puts stderr "plot: $waves line $number holds '$field', not a number"
            exit 1
        }
    }
    set t [lindex $fields 0]
    if {[llength $window] && ($t < [lindex $window 0] * 1e-9 || $t > [lindex $window 1] * 1e-9)} {
        continue
    }
    lappend time $t
    for {set i 0} {$i < $traces} {incr i} {
        lappend value($i) [lindex $fields [expr {2 * $i + 1}]]
    }
}
close $in
if {[llength $time] < 2} {
    puts stderr "plot: $waves holds no waveform[expr {[llength $window] ? " in the window" : ""}]"
    exit 1
}

#------------------------------------------------------------------------------
# Draw
#------------------------------------------------------------------------------
set width  1200
set panel  60
set left   110
set right  20
set top    40
set kept {}
for {set i 0} {$i < $traces} {incr i} {
    if {[lindex $names $i] ne "-"} { lappend kept $i }
}
set shown  [llength $kept]
set height [expr {$top + $shown * $panel + 40}]
set start  [lindex $time 0]
set stop   [lindex $time end]
set scale  [expr {($width - $left - $right) / ($stop - $start)}]

set full 0.0
foreach i $kept {
    foreach v $value($i) { if {$v > $full} { set full $v } }
}
if {$full <= 0} { set full 1.0 }

set mvg "viewbox 0 0 $width $height\nfill white\nrectangle 0,0 $width,$height\n"
append mvg "fill black\nstroke none\nfont DejaVu-Sans\nfont-size 16\ntext $left,24 '$title'\n"
append mvg "font-size 13\n"
set row 0
foreach i $kept {
    incr row
    set base [expr {$top + $row * $panel - 10}]
    append mvg "fill black\nstroke none\ntext 10,[expr {$base - 15}] '[lindex $names $i]'\n"
    append mvg "fill none\nstroke gray\nstroke-width 0.5\nline $left,$base [expr {$width - $right}],$base\n"
    set points {}
    foreach t $time v $value($i) {
        set x [expr {$left + ($t - $start) * $scale}]
        set y [expr {$base - ($panel - 20) * $v / $full}]
        lappend points [format "%.1f,%.1f" $x $y]
    }
    append mvg "stroke blue\nstroke-width 1\npolyline [join $points { }]\n"
}

# time axis in ns
set axis [expr {$top + $shown * $panel + 10}]
append mvg "fill black\nstroke none\n"
set span [expr {($stop - $start) * 1e9}]
set tick [expr {$span > 200 ? 50 : ($span > 50 ? 10 : 2)}]
for {set ns [expr {ceil($start * 1e9 / $tick) * $tick}]} {$ns <= $stop * 1e9} {set ns [expr {$ns + $tick}]} {
    set x [expr {$left + ($ns * 1e-9 - $start) * $scale}]
    if {$x > $width - 80} break
    append mvg "text [format %.1f [expr {$x - 8}]],[expr {$axis + 15}] '[format %g $ns]'\n"
}
append mvg "text [expr {$width - 60}],[expr {$axis + 15}] 'ns'\n"

set mvgfile [file rootname $output].mvg
set out [open $mvgfile w]
puts -nonewline $out $mvg
close $out
if {[catch {exec convert mvg:$mvgfile -colors 16 -strip PNG8:$output} message]} {
    puts stderr "plot: ImageMagick failed: $message"
    exit 1
}
file delete $mvgfile
