#==============================================================================
# qs_colio_png.tcl    Picture of the drawn core from its flat CIF
#==============================================================================
# usage: tclsh layout/qs_colio_png.tcl build/layout/qs_colio.cif doc/qs_colio.png

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require kitrules

if {[llength $argv] != 2} {
    puts stderr "usage: qs_colio_png.tcl LAYOUT.cif PICTURE.png"
    exit 2
}
lassign $argv cif png
if {[catch {kitrules::read_cif $cif} layers]} {
    puts stderr $layers
    exit 2
}

# layers from the bottom up, each blended over what lies below
set pixels_per_um 12.0
set styles {
    NWELL {230 230 170 0.6}
    DIFF  {60 170 60 0.7}
    POLY  {210 40 40 0.7}
    MET1  {40 80 220 0.5}
    MET2  {200 60 200 0.45}
    MET3  {40 190 200 0.45}
    MET4  {240 150 30 0.5}
    MET5  {140 110 70 0.35}
    MET6  {120 120 120 0.35}
}

set x_max 0.0
set y_max 0.0
dict for {layer boxes} $layers {
    foreach box $boxes {
        set x_max [expr {max($x_max, [lindex $box 2])}]
        set y_max [expr {max($y_max, [lindex $box 3])}]
    }
}
set width  [expr {int(ceil($x_max * $pixels_per_um)) + 1}]
set height [expr {int(ceil($y_max * $pixels_per_um)) + 1}]
set image  [lrepeat [expr {$width * $height * 3}] 255]

foreach {layer style} $styles {
    if {![dict exists $layers $layer]} continue
    lassign $style red green blue alpha
    foreach box [dict get $layers $layer] {
        lassign $box x0 y0 x1 y1
        set i0 [expr {max(0, int(round($x0 * $pixels_per_um)))}]
        set i1 [expr {min($width, int(round($x1 * $pixels_per_um)))}]
        set j0 [expr {max(0, int(round($y0 * $pixels_per_um)))}]
        set j1 [expr {min($height, int(round($y1 * $pixels_per_um)))}]
        if {$i1 <= $i0} { set i1 [expr {min($width, $i0 + 1)}] }
        if {$j1 <= $j0} { set j1 [expr {min($height, $j0 + 1)}] }
        for {set j $j0} {$j < $j1} {incr j} {
            # picture rows run from the top down
            set row [expr {($height - 1 - $j) * $width * 3}]
            for {set i $i0} {$i < $i1} {incr i} {
                set at [expr {$row + 3 * $i}]
                foreach offset {0 1 2} value [list $red $green $blue] {
                    set old [lindex $image [expr {$at + $offset}]]
                    lset image [expr {$at + $offset}] [expr {int($alpha * $value + (1 - $alpha) * $old)}]
                }
            }
        }
    }
}

set ppm [file rootname $png].ppm
set channel [open $ppm wb]
puts -nonewline $channel "P6\n$width $height\n255\n"
puts -nonewline $channel [binary format c* $image]
close $channel
exec convert $ppm -strip $png
file delete $ppm
puts "qs_colio_png: wrote $png, $width x $height pixels, [file size $png] bytes"
