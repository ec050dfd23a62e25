#==============================================================================
# qs_colio.tcl    Drawn column periphery, Magic batch script
#==============================================================================

# Run under magic -dnull -noconsole with the kit's magicrc. QS_ROOT names the
# project, QS_GDS the file to write and QS_CIF, if set, a flat CIF copy.

set root [expr {[info exists env(QS_ROOT)] ? $env(QS_ROOT) : [pwd]}]
set out  [expr {[info exists env(QS_GDS)] ? $env(QS_GDS) : "build/layout/qs_colio.gds"}]
set top  qs_colio

proc fail {message} {
    puts stderr "qs_colio: $message"
    exit 1
}

#------------------------------------------------------------------------------
# Netlists
#------------------------------------------------------------------------------

# lines of a SPICE file with continuations joined
proc spice_lines {file} {
    if {![file readable $file]} { fail "no netlist $file" }
    set channel [open $file]
    set lines {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

proc um {value} {
    if {![regexp -nocase {^([0-9.eE+-]+)(u)?$} $value -> number unit]} {
        fail "size $value is no number"
    }
    return [expr {$unit eq "" ? $number * 1e6 : $number}]
}

# devices of one leaf: name -> {kind nets w l}
proc read_leaf {file} {
    set ports {}
    set devices [dict create]
    foreach line [spice_lines $file] {
        set words [split [regsub -all {\s+} $line " "]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set ports [lrange $words 2 end]
            continue
        }
        if {[string index $first 0] ne "x"} continue
        set params [dict create]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        foreach key {w l} {
            if {![dict exists $params $key]} { fail "[lindex $words 0] in $file has no $key" }
        }
        if {[dict exists $params m] && [dict get $params m] != 1} {
            fail "[lindex $words 0] in $file has m=[dict get $params m]"
        }
        if {[dict exists $params ng] && [dict get $params ng] != 1} {
            fail "[lindex $words 0] in $file has ng=[dict get $params ng]"
        }
        switch -- $model {
            sg13_lv_nmos { set kind n }
            sg13_lv_pmos { set kind p }
            cap_cmim     { set kind c }
            default      { fail "[lindex $words 0] in $file is a $model, which is not drawn here" }
        }
        dict set devices [lindex $words 0] [list $kind $nodes \
            [um [dict get $params w]] [um [dict get $params l]]]
    }
    if {$ports eq ""} { fail "no .subckt in $file" }
    return [list $ports $devices]
}

# flat device table of the core: INSTANCE.DEVICE -> {kind {d g s b} w l}
set devices [dict create]
set core_ports {}
foreach line [spice_lines [file join $root spice qs_colio.spice]] {
    set words [regsub -all {\s+} $line " "]
    if {[string match -nocase ".subckt*" $words]} {
        set core_ports [lrange [split $words] 2 end]
        continue
    }
    if {![string match -nocase "x*" $words]} continue
    set words    [split $words]
    set instance [lindex $words 0]
    set leaf     [lindex $words end]
    lassign [read_leaf [file join $root build cells $leaf.spice]] ports leaf_devices
    set actual [lrange $words 1 end-1]
    if {[llength $actual] != [llength $ports]} { fail "$instance has the wrong port count for $leaf" }
    set map [dict create]
    foreach port $ports net $actual { dict set map $port $net }
    dict for {name device} $leaf_devices {
        lassign $device kind nodes w l
        set nets {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } else {
                lappend nets [string tolower ${instance}_$node]
            }
        }
        dict set devices $instance.$name [list $kind $nets $w $l]
    }
}
if {$core_ports eq ""} { fail "no .subckt in spice/qs_colio.spice" }

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------

# Rows from the bottom up, each logic stage in one row driving the row above
# it. The kick inputs of the write driver and the boost bank share one row,
# and the precharge and sense amplifier sit between the boost bank and the
# top edge. A row holds at most three groups of one device type, PMOS, NMOS
# and PMOS again where its bl and blb halves are mirror images. A name in
# parentheses is drawn mirrored; "dummy" copies the input device beside it
# with every terminal on vss.
set rows {
    {Xwdrv.XPDI Xwdrv.XPWI Xwdrv.XNDI Xwdrv.XNWI}
    {Xwdrv.XPS0B Xwdrv.XPS0A Xwdrv.XPS1A Xwdrv.XPS1B Xwdrv.XNS0A Xwdrv.XNS0B Xwdrv.XNS1B Xwdrv.XNS1A}
    {Xwdrv.XPGA Xwdrv.XPGB Xbst.XPKI Xbst.XPDI Xwdrv.XNGA Xwdrv.XNGB Xbst.XNKI Xbst.XNDI}
    {Xwdrv.XPHW0 Xwdrv.XPHS0 Xwdrv.XNPG0 Xwdrv.XNPS0 (Xwdrv.XNPS1) (Xwdrv.XNPG1) (Xwdrv.XPHS1) (Xwdrv.XPHW1)}
    {Xbst.XPK0B Xbst.XPK0A Xbst.XPK1A Xbst.XPK1B Xbst.XNK0B Xbst.XNK0A Xbst.XNK1A Xbst.XNK1B}
    {Xbst.XPA0C Xbst.XPA0 Xbst.XPA1 Xbst.XPA1C Xbst.XNA0C Xbst.XNA0 Xbst.XNA1 Xbst.XNA1C}
    {Xbst.XPB0C Xbst.XPB0 Xbst.XPB1 Xbst.XPB1C Xbst.XNB0C Xbst.XNB0 Xbst.XNB1 Xbst.XNB1C}
    {Xpre.XPBL Xpre.XPEQ (Xpre.XPBLB)}
    {dummy Xsa.XIA1 Xsa.XIB1 (Xsa.XIB2) (Xsa.XIA2) dummy}
    {Xsa.XNA Xsa.XT1 (Xsa.XT2) (Xsa.XNB)}
    {Xsa.XRC Xsa.XRA Xsa.XPA Xsa.XRE (Xsa.XPB) (Xsa.XRB) (Xsa.XRD)}
}

# rules in um
set grid        0.005
set device_gap  0.40    ;# diffusion to diffusion
set tap_gap     0.60
set well_gap    0.60    ;# more between the last PMOS and the first NMOS
set track_pitch 0.70    ;# drops of both rows meet in one channel; wider for less coupling
set trunk_pitch 0.45
set wire        0.20
set via_end     0.15    ;# metal past a via centre
set row_margin  0.45    ;# row edge to first track
set shield      0.30
set cap_gap     0.60
set tap_width   1.00
set tap_height  0.60
set tap_y       0.25    ;# tap diffusion above the gate labels
set gate_drop   0.45    ;# gate label to its via

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

# every device placed exactly once
set placed [dict create]
foreach names $rows {
    set previous p
    set turns 0
    foreach name $names {
        set name [string trim $name ()]
        if {$name eq "dummy"} continue
        if {![dict exists $devices $name]} { fail "floorplan names $name, which the netlist lacks" }
        if {[dict exists $placed $name]} { fail "$name is placed twice" }
        set kind [lindex [dict get $devices $name] 0]
        if {$kind ne $previous} { incr turns }
        if {$turns > 2} { fail "$name splits its row into more than three groups" }
        set previous $kind
        dict set placed $name 1
    }
}
dict for {name device} $devices {
    if {[lindex $device 0] ne "c" && ![dict exists $placed $name]} { fail "$name has no place in the floorplan" }
}

# a row's items: {name kind nets w l mirrored}
proc row_items {names} {
    global devices
    set items {}
    foreach entry $names {
        set mirrored [string match "(*)" $entry]
        set name [string trim $entry ()]
        if {$name eq "dummy"} {
            set item {}
        } else {
            lassign [dict get $devices $name] kind nets w l
            set item [list $name $kind $nets $w $l $mirrored]
        }
        lappend items $item
    }
    # dummies copy the nearest real device
    for {set i 0} {$i < [llength $items]} {incr i} {
        if {[lindex $items $i] ne ""} continue
        set near [expr {$i == 0 ? 1 : $i - 1}]
        lassign [lindex $items $near] name kind nets w l
        lset items $i [list dummy$i $kind {vss vss vss vss} $w $l 0]
    }
    return $items
}

#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------

proc box_um {x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    box_um [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# a square via with its two metals around it
proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vertical wire of one metal, ending past a via at each end
proc vwire {layer x y0 y1 {width 0.2}} {
    global via_end
    set half [expr {$width / 2.0}]
    if {abs($y1 - $y0) < 0.5} {
        set middle [expr {($y0 + $y1) / 2.0}]
        set y0 [expr {$middle - 0.25}]
        set y1 [expr {$middle + 0.25}]
    }
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $via_end}] \
        [expr {$x + $half}] [expr {max($y0, $y1) + $via_end}]
}

proc hwire {layer y x0 x1} {
    global via_end
    if {abs($x1 - $x0) < 0.5} {
        set middle [expr {($x0 + $x1) / 2.0}]
        set x0 [expr {$middle - 0.25}]
        set x1 [expr {$middle + 0.25}]
    }
    rect $layer [expr {min($x0, $x1) - $via_end}] [expr {$y - 0.1}] \
        [expr {max($x0, $x1) + $via_end}] [expr {$y + 0.1}]
}

# device cells, one per kind and size, with their terminals read back from
# the generator's labels: {half_width left_x right_x gate_y contact_y top}
set cell_geometry [dict create]
proc device_cell {kind w l} {
    global cell_geometry
    set name [format "%smos_w%s_l%s" $kind [string map {. p} [format %.3f $w]] \
        [string map {. p} [format %.3f $l]]]
    if {[dict exists $cell_geometry $name]} { return $name }

    # the gate gets its via below the cell, clear of the drain and source
    set generator [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set parameters [dict merge [sg13g2::${generator}_defaults] \
        [list w $w l $l nf 1 m 1 topc 0 botc 1 viagate 0]]
    set parameters [sg13g2::${generator}_check $parameters]
    cellname create $name
    load $name
    sg13g2::${generator}_draw $parameters

    units microns
    select top cell
    lassign [box values] x0 y0 x1 y1
    foreach terminal {D S G} {
        if {[catch {findlabel $terminal}]} { fail "generator drew no $terminal on $name" }
        set at($terminal) [lrange [box values] 0 1]
    }
    units internal
    set margin [expr {$kind eq "p" ? 0.31 : 0.0}]
    dict set cell_geometry $name [list [expr {$x1 - $margin}] [lindex $at(D) 0] \
        [lindex $at(S) 0] [lindex $at(G) 1] [lindex $at(D) 1] $y1]
    return $name
}

# MIM unit: Metal5 plate, MIM, one Vmim and the TopMetal1 plate
proc cap_cell {w l} {
    set name [format "cmim_w%s_l%s" [string map {. p} [format %.3f $w]] \
        [string map {. p} [format %.3f $l]]]
    if {[cellname list exists $name] ne "0" && [cellname list exists $name] ne ""} {
        return $name
    }
    cellname create $name
    load $name
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    rect metal5 [expr {-$hw - 0.6}] [expr {-$hl - 0.6}] [expr {$hw + 0.6}] [expr {$hl + 0.6}]
    rect mimcap [expr {-$hw}] [expr {-$hl}] $hw $hl
    # Vmim is cut 0.36 inside its area, so the area is kept at least 1.14 um
    set hc [expr {max(0.575, min($hw, $hl) - 0.04)}]
    if {$hc > min($hw, $hl)} { fail "MIM unit $w x $l is too small for its contact" }
    rect mimcc [expr {-$hc}] [expr {-$hc}] $hc $hc
    set ht [expr {max(0.82, $hw + 0.2)}]
    rect metal6 [expr {-$ht}] [expr {-$ht}] $ht $ht
    return $name
}

proc place {cell x y} {
    box_um $x $y $x $y
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

#------------------------------------------------------------------------------
# Cells
#------------------------------------------------------------------------------

set row_items {}
foreach names $rows {
    set items {}
    foreach item [row_items $names] {
        lassign $item name kind nets w l mirrored
        lappend item [device_cell $kind $w $l]
        lappend items $item
    }
    lappend row_items $items
}
set nrows [llength $row_items]

set cap_columns [dict create]
dict for {name device} $devices {
    lassign $device kind nets w l
    if {$kind ne "c"} continue
    lassign $nets plate bottom
    if {$plate ni {bl blb}} { fail "$name has its top plate on $plate, not on a bitline" }
    dict lappend cap_columns $plate [list $name $bottom $w $l [cap_cell $w $l]]
}
if {[lsort [dict keys $cap_columns]] ne {bl blb}} { fail "both bitlines need a cap column" }

load $top

#------------------------------------------------------------------------------
# Plan: rows, terminals, channel tracks and trunks
#------------------------------------------------------------------------------

# x from the row's left edge: {width wells taps devices}, with wells as
# {start end} of each NWell, taps as {kind x} and devices as {item origin}
proc row_plan {items} {
    global device_gap tap_gap tap_width well_gap cell_geometry
    set first [lindex $items 0 1]
    set last  [lindex $items end 1]
    set taps [list [list $first [expr {$tap_width / 2.0}]]]
    set x [expr {$tap_width + $tap_gap}]
    set wells {}
    set well_start [expr {$first eq "p" ? 0.0 : ""}]
    set previous $first
    set placed {}
    foreach item $items {
        set kind [lindex $item 1]
        if {$kind ne $previous} {
            set edge [expr {$x - ($device_gap + $well_gap) / 2.0}]
            if {$kind eq "n"} {
                lappend wells [list $well_start $edge]
            } else {
                set well_start [expr {$edge + $well_gap}]
            }
            set x [expr {$x + $well_gap}]
        }
        set half [lindex [dict get $cell_geometry [lindex $item 6]] 0]
        lappend placed [list $item [expr {$x + $half}]]
        set x [expr {$x + 2 * $half + $device_gap}]
        set previous $kind
    }
    set x [expr {$x - $device_gap + $tap_gap}]
    lappend taps [list $last [expr {$x + $tap_width / 2.0}]]
    set width [expr {$x + $tap_width}]
    if {$last eq "p"} { lappend wells [list $well_start $width] }
    return [list $width $wells $taps $placed]
}

proc row_width {items} {
    return [lindex [row_plan $items] 0]
}

proc supply_of {kind} {
    expr {$kind eq "n" ? "vss" : "vdd"}
}

set widest 0.0
foreach items $row_items {
    set widest [expr {max($widest, [row_width $items])}]
}

# one-unit and two-unit weights interleaved down each column
proc column_order {units} {
    set groups [dict create]
    foreach unit $units { dict lappend groups [lindex $unit 1] $unit }
    set nets [lsort -command {apply {{a b} {
        upvar groups groups
        expr {[llength [dict get $groups $b]] - [llength [dict get $groups $a]]}
    }}} [dict keys $groups]]
    if {[llength $nets] != 2} { fail "a cap column needs exactly two weights" }
    set outer [dict get $groups [lindex $nets 0]]
    set inner [dict get $groups [lindex $nets 1]]
    set order {}
    while {[llength $outer] || [llength $inner]} {
        if {[llength $outer]} { lappend order [lindex $outer 0]; set outer [lrange $outer 1 end] }
        if {[llength $inner]} { lappend order [lindex $inner 0]; set inner [lrange $inner 1 end] }
    }
    return [list $order [lindex $nets 0] [lindex $nets 1]]
}

# the other net of a mirrored pair, or nothing
proc partner {net} {
    if {$net eq "bl"} { return blb }
    if {$net eq "blb"} { return bl }
    foreach {from to} {_blb _bl _bl _blb _pb _p _p _pb qb_n q_n q_n qb_n 0m 1m 1m 0m} {
        if {[string match *$from $net]} {
            return "[string range $net 0 end-[string length $from]]$to"
        }
    }
    return ""
}

# A group of tracks runs from bl at one end to blb at the other, the nets
# between in the order of their drops from left to right. Each bitline's
# neighbours are then the mirror images of the other's, so that a net drawn
# mirrored couples equally into both.
proc apart {nets drops} {
    set mean [dict create]
    foreach net $nets {
        set xs [lmap drop $drops { expr {[lindex $drop 0] eq $net ? [lindex $drop 1] : [continue]} }]
        set total 0.0
        foreach x $xs { set total [expr {$total + $x}] }
        dict set mean $net [expr {[llength $xs] ? $total / [llength $xs] : 0.0}]
    }
    set middle {}
    foreach net $nets { if {$net ni {bl blb}} { lappend middle [list $net [dict get $mean $net]] } }
    set middle [lmap pair [lsort -real -index 1 [lsort -index 0 $middle]] { lindex $pair 0 }]
    if {"bl" in $nets} { set middle [linsert $middle 0 bl] }
    if {"blb" in $nets} { lappend middle blb }
    return $middle
}

# rows and channels from the bottom up; channel k lies above row k and takes
# the drain and source drops of row k below the gate drops of row k + 1
# drops of a row from its centre: {net x up|down}
proc row_drops {items} {
    global cell_geometry
    lassign [row_plan $items] width wells taps placed
    set centre [expr {$width / 2.0}]
    set drops {}
    foreach tap $taps {
        lassign $tap kind x
        lappend drops [list [supply_of $kind] [expr {$x - $centre}] up]
    }
    foreach entry $placed {
        lassign $entry item origin
        lassign $item name kind nets w l mirrored cell
        lassign $nets d g s
        if {$mirrored} { lassign [list $s $d] d s }
        lassign [dict get $cell_geometry $cell] half left right
        set origin [expr {$origin - $centre}]
        lappend drops [list $d [expr {$origin + $left}] up] [list $s [expr {$origin + $right}] up] \
            [list $g $origin down]
    }
    return $drops
}

# A net that leaves row k and enters row k + 1 through the same channel
# takes one track there. A drop from below to such a track and a drop from
# above to another one must not overlap, so where the two come within a
# Metal2 pitch the lower one's track goes below; a net caught in a loop of
# such orders keeps a track on each side.
proc shared_order {shared below above} {
    set after [dict create]
    foreach net $shared { dict set after $net {} }
    foreach up $below {
        lassign $up a xa dir
        if {$dir ne "up" || $a ni $shared} continue
        foreach down $above {
            lassign $down b xb dir
            if {$dir ne "down" || $b ni $shared || $a eq $b} continue
            if {abs($xa - $xb) < 0.5 && $b ni [dict get $after $a]} { dict lappend after $a $b }
        }
    }
    set order {}
    set left $shared
    while {[llength $left]} {
        set ready {}
        foreach net $left {
            set blocked 0
            foreach other $left {
                if {$other ne $net && $net in [dict get $after $other]} { set blocked 1; break }
            }
            if {!$blocked} { lappend ready $net }
        }
        if {[llength $ready] == 0} {
            # a loop: the first net left goes back to two tracks
            set left [lrange $left 1 end]
            continue
        }
        lappend order {*}$ready
        set left [lmap net $left { expr {$net in $ready ? [continue] : $net} }]
    }
    return $order
}

# The bitline trunks sit under the cap columns, cap_offset from the centre.
# The two columns sit apart by a plate gap and by TopMetal1's 1.64 um space.
set plate_half 0.0
set top_half 0.82
dict for {plate units} $cap_columns {
    foreach unit $units {
        lassign $unit name bottom w l
        set plate_half [expr {max($plate_half, max($w, $l) / 2.0 + 0.6)}]
        set top_half [expr {max($top_half, max($w, $l) / 2.0 + 0.2)}]
    }
}
set cap_offset [snap [expr {max($plate_half + $cap_gap / 2.0, $top_half + 0.82)}]]

# groups of tracks in each channel: {lower shared upper lower_drops upper_drops}
set plans {}
set groups_of [dict create]
for {set channel -1} {$channel < $nrows} {incr channel} {
    set lower {}
    set upper {}
    set lower_drops {}
    set upper_drops {}
    if {$channel >= 0} {
        foreach item [lindex $row_items $channel] {
            lassign [lindex $item 2] d g s
            lappend lower $d $s [supply_of [lindex $item 1]]
        }
        set lower_drops [lmap drop [row_drops [lindex $row_items $channel]] {
            expr {[lindex $drop 2] eq "up" ? $drop : [continue]}
        }]
        set lower [apart [lsort -unique $lower] $lower_drops]
    }
    if {$channel + 1 < $nrows} {
        foreach item [lindex $row_items [expr {$channel + 1}]] {
            lappend upper [lindex $item 2 1]
        }
        set upper_drops [lmap drop [row_drops [lindex $row_items [expr {$channel + 1}]]] {
            expr {[lindex $drop 2] eq "down" ? $drop : [continue]}
        }]
        set upper [apart [lsort -unique $upper] $upper_drops]
    }
    set shared {}
    if {$channel >= 0 && $channel + 1 < $nrows} {
        set both [lmap net $lower { expr {$net in $upper && $net ni {bl blb} ? $net : [continue]} }]
        set shared [shared_order $both [row_drops [lindex $row_items $channel]] \
            [row_drops [lindex $row_items [expr {$channel + 1}]]]]
    }
    foreach net [lsort -unique [concat $lower $upper]] { dict incr groups_of $net }
    lappend plans [list $lower $shared $upper $lower_drops $upper_drops]
}

# x extent of a net's track from the row centre, its trunk included
proc extent {net drops} {
    global cap_offset
    set xs [lmap drop $drops { expr {[lindex $drop 0] eq $net ? [lindex $drop 1] : [continue]} }]
    if {$net eq "bl"} { lappend xs [expr {-$cap_offset}] }
    if {$net eq "blb"} { lappend xs $cap_offset }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Levels of a group from the bottom up. A net and its mirror image share
# one level where their tracks lie apart, each on its own side of the
# centre line, so that both see the same neighbours; this holds for the
# bitlines, whose trunks are fixed, and for nets of one track.
proc levels {nets shared drops} {
    global groups_of core_ports
    set levels {}
    set done {}
    foreach net $nets {
        if {$net in $shared || $net in $done} continue
        set level [list $net]
        set other [partner $net]
        if {$other in $nets && $other ni $shared} {
            set alone 1
            foreach candidate [list $net $other] {
                if {$candidate in {bl blb}} continue
                if {[dict get $groups_of $candidate] > 1 || $candidate in $core_ports} { set alone 0 }
            }
            lassign [extent $net $drops] a0 a1
            lassign [extent $other $drops] b0 b1
            if {$alone && ($a1 + 0.5 < $b0 || $b1 + 0.5 < $a0)} {
                lappend level $other
                lappend done $other
            }
        }
        lappend done $net
        lappend levels $level
    }
    return $levels
}

set channel_levels {}
set bodies {}
set y $row_margin
for {set channel -1} {$channel < $nrows} {incr channel} {
    lassign [lindex $plans [expr {$channel + 1}]] lower shared upper lower_drops upper_drops
    set level [dict create]
    foreach nets [levels $lower $shared $lower_drops] {
        foreach net $nets { dict set level lower,$net [snap $y] }
        set y [expr {$y + $track_pitch}]
    }
    foreach net $shared {
        dict set level lower,$net [snap $y]
        dict set level upper,$net [snap $y]
        set y [expr {$y + $track_pitch}]
    }
    foreach nets [levels $upper $shared $upper_drops] {
        foreach net $nets { dict set level upper,$net [snap $y] }
        set y [expr {$y + $track_pitch}]
    }
    lappend channel_levels $level
    set y [expr {$y - $track_pitch + $row_margin}]

    if {$channel + 1 < $nrows} {
        set items [lindex $row_items [expr {$channel + 1}]]
        set gate_y [snap [expr {$y + $gate_drop + $via_end}]]
        set row_top $gate_y
        foreach item $items {
            lassign [dict get $cell_geometry [lindex $item 6]] half left right g_y sd_y top
            set row_top [expr {max($row_top, $gate_y - $g_y + $top)}]
        }
        set row_top [expr {max($row_top, $gate_y + $tap_y + $tap_height + 0.31)}]
        lappend bodies [list $gate_y $row_top $items]
        set y [expr {$row_top + $row_margin}]
    }
}
set rows_top $y

# tracks of each net: {channel key y}, a shared track once
set net_tracks [dict create]
for {set channel -1} {$channel < $nrows} {incr channel} {
    set level [lindex $channel_levels [expr {$channel + 1}]]
    dict for {key y} $level {
        lassign [split $key ,] side net
        if {$side eq "upper" && [dict exists $level lower,$net] && [dict get $level lower,$net] == $y} continue
        dict lappend net_tracks $net [list $channel $key $y]
    }
}

# nets of the cap columns have fixed trunks under their plates
set cap_plan {}
foreach plate {bl blb} side {-1 1} {
    lassign [column_order [dict get $cap_columns $plate]] order outer inner
    lappend cap_plan [list $plate $side $order $outer $inner]
}

set cap_nets {bl blb}
foreach column $cap_plan { lappend cap_nets [lindex $column 3] [lindex $column 4] }

set trunk_nets {}
dict for {net list} $net_tracks {
    if {$net eq "vss" || $net in $cap_nets} continue
    if {[llength $list] > 1 || $net in $core_ports} { lappend trunk_nets $net }
}
foreach net $core_ports {
    if {![dict exists $net_tracks $net]} { fail "port $net reaches no device" }
}

set net_offsets [dict create]
foreach items $row_items {
    foreach drop [row_drops $items] {
        lassign $drop net offset
        dict lappend net_offsets $net $offset
    }
}

# trunk spans; trunks that never overlap share a slot
set spans [dict create]
foreach net $trunk_nets {
    set ys {}
    foreach track [dict get $net_tracks $net] { lappend ys [lindex $track 2] }
    set offsets [dict get $net_offsets $net]
    set total 0.0
    foreach offset $offsets { set total [expr {$total + $offset}] }
    dict set spans $net [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] \
        [expr {$total / [llength $offsets]}]]
}
# ports within one channel first, so that each gets the slot over its own
# drops (pch_n over the precharge row's centre line)
set trunk_nets [lsort -command {apply {{a b} {
    upvar spans spans
    lassign [dict get $spans $a] a_low a_high
    lassign [dict get $spans $b] b_low b_high
    set a_short [expr {$a_high - $a_low < 1.0}]
    set b_short [expr {$b_high - $b_low < 1.0}]
    if {$a_short != $b_short} { return [expr {$a_short ? -1 : 1}] }
    expr {$a_low < $b_low ? -1 : 1}
}}} $trunk_nets]

proc cap_trunks {pitch} {
    global cap_offset cap_plan
    set centre [expr {$pitch / 2.0}]
    set fixed [dict create]
    foreach column $cap_plan {
        lassign $column plate side order outer inner
        set x [expr {$centre + $side * $cap_offset}]
        dict set fixed $plate [snap $x]
        dict set fixed $outer [snap [expr {$x + $side * 0.9}]]
        dict set fixed $inner [snap [expr {$x - $side * 0.9}]]
    }
    return $fixed
}

proc free_slots {pitch} {
    global shield trunk_pitch wire
    set slots {}
    set reserved [dict values [cap_trunks $pitch]]
    set first [expr {$shield + 0.21 + $wire / 2.0 + 0.05}]
    set centre [expr {$pitch / 2.0}]
    set count [expr {int(floor(($centre - $first) / $trunk_pitch))}]
    for {set k -$count} {$k <= $count} {incr k} {
        set x [expr {$centre + $k * $trunk_pitch}]
        set clear 1
        foreach r $reserved { if {abs($x - $r) < $trunk_pitch} { set clear 0 } }
        if {$clear} { lappend slots [snap $x] }
    }
    return $slots
}


# each trunk takes the free slot nearest the middle of its vias, one clear
# slot away from any trunk beside it where it can, so that neither its tracks
# nor its parallel runs add much load; the second net of a mirrored pair
# takes the mirror image of the first one's slot, so that both couple
# equally into bl and blb
proc pack_trunks {pitch slots} {
    global trunk_nets spans shield trunk_pitch bitline_low
    set placement [dict create]
    set cap_x [cap_trunks $pitch]
    set fixed [concat [dict values $cap_x] [list [expr {$shield / 2.0}] [expr {$pitch - $shield / 2.0}]]]
    foreach net $trunk_nets {
        lassign [dict get $spans $net] low high offset
        set mean [expr {$pitch / 2.0 + $offset}]
        set ranked [lsort -real -index 1 [lmap slot $slots {list $slot [expr {abs($slot - $mean)}]}]]
        set free {}
        set spaced {}
        foreach pair $ranked {
            set slot [lindex $pair 0]

            # beside the bitlines only the centre line, equally far from both
            if {$high > $bitline_low && abs($slot - $pitch / 2.0) > 0.01} {
                set near 0
                foreach bitline {bl blb} {
                    if {abs($slot - [dict get $cap_x $bitline]) < 1.7} { set near 1 }
                }
                if {$near} continue
            }

            set distance 1e9
            foreach x $fixed { set distance [expr {min($distance, abs($slot - $x))}] }
            set clear 1
            dict for {other at} $placement {
                lassign [dict get $spans $other] a b
                if {$low - 0.6 < $b && $high + 0.6 > $a} {
                    if {$at == $slot} { set clear 0; break }
                    set distance [expr {min($distance, abs($slot - $at))}]
                }
            }
            if {!$clear} continue
            lappend free $slot
            if {$distance > 2 * $trunk_pitch - 1e-6} { lappend spaced $slot }
        }
        if {[llength $free] == 0} { return "" }
        if {$high - $low < 1.0} { set spaced {} }
        set other [partner $net]
        if {[dict exists $placement $other]} {
            set mirror [snap [expr {$pitch - [dict get $placement $other]}]]
            if {$mirror in $free} { set spaced [list $mirror] }
        }
        dict set placement $net [lindex [expr {[llength $spaced] ? $spaced : $free}] 0]
    }
    return $placement
}

set bitline_low 1e9
foreach bitline {bl blb} {
    foreach track [dict get $net_tracks $bitline] {
        set bitline_low [expr {min($bitline_low, [lindex $track 2])}]
    }
}

set pitch [expr {ceil(($widest + 1.0) / 0.1) * 0.1}]
set pitch [expr {max($pitch, 2 * ($cap_offset + $plate_half + 0.9))}]
while {[set trunk_x [pack_trunks $pitch [free_slots $pitch]]] eq ""} {
    set pitch [expr {$pitch + $trunk_pitch}]
}
set pitch [snap $pitch]
set centre [expr {$pitch / 2.0}]
set trunk_x [dict merge $trunk_x [cap_trunks $pitch]]

#------------------------------------------------------------------------------
# Devices, taps and drops
#------------------------------------------------------------------------------

set track_vias [dict create]   ;# channel,key -> x of every via on the track

proc track_of {channel key} {
    global channel_levels
    return [dict get [lindex $channel_levels [expr {$channel + 1}]] $key]
}

# Metal2 to Metal3 on a track; on a shared track a drop from the other side
# that lands within a via pitch is joined on Metal2 instead
set track_cuts [dict create]
proc track_via {channel side net x y} {
    global track_vias track_cuts
    set key $channel,$y,$net
    if {[dict exists $track_cuts $key]} {
        foreach other [dict get $track_cuts $key] {
            if {abs($other - $x) < 0.45} {
                rect metal2 [expr {min($x, $other) - 0.1}] [expr {$y - 0.15}] \
                    [expr {max($x, $other) + 0.1}] [expr {$y + 0.15}]
                return
            }
        }
    }
    via via2 $x $y
    dict lappend track_cuts $key $x
    dict lappend track_vias $channel,$side,$net $x
}

proc up_drop {channel net x y {below 0.0}} {
    set track [track_of $channel lower,$net]
    rect metal2 [expr {$x - 0.1}] [expr {$y - $below}] [expr {$x + 0.1}] [expr {$track + 0.15}]
    track_via $channel lower $net $x $track
}

proc tap {kind x y} {
    global tap_width tap_height
    # the guard-ring types: Magic puts nBuLay under an ntap's whole well, and
    # reads short wells under nBuLay back as pnp devices
    lassign [expr {$kind eq "n" ? {psd psc} : {nsd nsc}}] diffusion contact
    rect $diffusion [expr {$x - $tap_width / 2.0}] $y [expr {$x + $tap_width / 2.0}] [expr {$y + $tap_height}]
    rect metal1 [expr {$x - 0.2}] [expr {$y + 0.05}] [expr {$x + 0.2}] [expr {$y + $tap_height - 0.05}]
    rect $contact [expr {$x - 0.08}] [expr {$y + 0.12}] [expr {$x + 0.08}] [expr {$y + 0.28}]
    via via1 $x [expr {$y + 0.43}]
    return [expr {$y + 0.43}]
}

set row 0
foreach body $bodies {
    lassign $body gate_y row_top items
    lassign [row_plan $items] width wells taps placed
    set x0 [snap [expr {($pitch - $width) / 2.0}]]

    # a well at either end of the row runs on to the column's edge
    foreach well $wells {
        lassign $well start end
        set left  [expr {$start == 0.0 ? 0.0 : $x0 + $start}]
        set right [expr {$end == $width ? $pitch : $x0 + $end}]
        rect nwell $left [expr {$gate_y - 0.09}] $right $row_top
    }

    foreach entry $taps {
        lassign $entry kind x
        set x [expr {$x0 + $x}]
        up_drop $row [supply_of $kind] $x [tap $kind $x [expr {$gate_y + $tap_y}]] $via_end
    }

    foreach entry $placed {
        lassign $entry item origin
        lassign $item name kind nets w l mirrored cell
        lassign $nets d g s b
        if {$b ne [supply_of $kind]} { fail "$name has its body on $b, not [supply_of $kind]" }
        lassign [dict get $cell_geometry $cell] half left right g_y sd_y top
        set origin_x [snap [expr {$x0 + $origin}]]
        set origin_y [snap [expr {$gate_y - $g_y}]]
        place $cell $origin_x $origin_y
        identify [string map {. _} $name]
        if {$mirrored} { lassign [list $s $d] d s }

        # the generator's contact pads on narrow devices are below the
        # Metal1 minimum area, so each one is lengthened upwards
        foreach contact [list $left $right] net [list $d $s] {
            set cx [expr {$origin_x + $contact}]
            set cy [expr {$origin_y + $sd_y}]
            rect metal1 [expr {$cx - 0.13}] [expr {$cy - 0.03}] [expr {$cx + 0.13}] [expr {$cy + 0.25}]
            up_drop $row $net $cx $cy
        }

        # gate: Metal1 down to a via, then Metal2 down to its track
        set via_y [expr {$gate_y - $gate_drop}]
        rect metal1 [expr {$origin_x - 0.13}] [expr {$via_y - 0.15}] [expr {$origin_x + 0.13}] $gate_y
        via via1 $origin_x $via_y
        set track [track_of [expr {$row - 1}] upper,$g]
        rect metal2 [expr {$origin_x - 0.1}] [expr {$track - 0.15}] [expr {$origin_x + 0.1}] [expr {$via_y + 0.15}]
        track_via [expr {$row - 1}] upper $g $origin_x $track
    }
    incr row
}

#------------------------------------------------------------------------------
# Boost caps
#------------------------------------------------------------------------------

# The caps sit over the rows of their plate drivers, their Metal5 plates
# above the rows' Metal4, so that the plate trunks stay short.
set core_top 0.0
foreach column $cap_plan {
    lassign $column plate side order outer inner
    set x [expr {$centre + $side * $cap_offset}]
    set ys {}
    foreach net [list $outer $inner] {
        foreach track [dict get $net_tracks $net] { lappend ys [lindex $track 2] }
    }
    set height [expr {-$cap_gap}]
    foreach unit $order { set height [expr {$height + [lindex $unit 3] + 1.2 + $cap_gap}] }
    set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys] - $height) / 2.0}]
    set first_y ""
    foreach unit $order {
        lassign $unit name bottom w l cell
        set plate_half [expr {$l / 2.0 + 0.6}]
        set y [expr {$y + $plate_half}]
        if {$first_y eq ""} { set first_y $y }
        place $cell $x $y
        set bottom_x [dict get $trunk_x $bottom]
        via via4 $bottom_x $y
        dict lappend trunk_ends $bottom $y
        set y [expr {$y + $plate_half + $cap_gap}]
    }

    # top plates joined on TopMetal1, down to the bitline trunk through a pad
    set pad_y [expr {$y + 0.6}]
    rect metal5 [expr {$x - 0.6}] [expr {$pad_y - 0.6}] [expr {$x + 0.6}] [expr {$pad_y + 0.6}]
    rect via5 [expr {$x - 0.31}] [expr {$pad_y - 0.31}] [expr {$x + 0.31}] [expr {$pad_y + 0.31}]
    rect metal6 [expr {$x - $top_half}] [expr {$first_y - $top_half}] [expr {$x + $top_half}] [expr {$pad_y + 0.82}]
    via via4 $x $pad_y
    dict lappend trunk_ends $plate $pad_y
    set core_top [expr {max($core_top, $pad_y + 0.82 + 0.6)}]
}

# room above the rows for the Metal2 stubs of the bitlines and shields
set core_top [snap [expr {max($core_top, $rows_top + 2.6)}]]

#------------------------------------------------------------------------------
# Tracks, trunks and shields
#------------------------------------------------------------------------------

set shield_x [list [expr {$shield / 2.0}] [expr {$pitch - $shield / 2.0}]]
dict for {net list} $net_tracks {
    foreach track $list {
        lassign $track channel key y
        set xs {}
        foreach side {lower upper} {
            if {[dict exists $track_vias $channel,$side,$net] && [track_of $channel $side,$net] == $y} {
                lappend xs {*}[dict get $track_vias $channel,$side,$net]
            }
        }
        if {$net eq "vss"} {
            lappend xs {*}$shield_x
            foreach x $shield_x { via via3 $x $y }
        } elseif {[dict exists $trunk_x $net]} {
            set x [dict get $trunk_x $net]
            lappend xs $x
            via via3 $x $y
            dict lappend trunk_ends $net $y
        }
        hwire metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

dict for {net x} $trunk_x {
    if {![dict exists $trunk_ends $net]} continue
    set ys [dict get $trunk_ends $net]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    # bitlines run on to the array above
    if {$net in {bl blb}} { set high [expr {$core_top - $via_end}] }
    vwire metal4 $x $low $high
}
foreach x $shield_x {
    rect metal4 [expr {$x - $shield / 2.0}] 0 [expr {$x + $shield / 2.0}] $core_top
}

# the array's bitlines and shields are on Metal2, so both come down to it
# in the strip above the rows and meet the array at the top edge
set stub_y [expr {$core_top - 1.0}]
foreach net {bl blb} {
    set x [dict get $trunk_x $net]
    via via3 $x $stub_y
    via via2 $x $stub_y
    rect metal3 [expr {$x - 0.1}] [expr {$stub_y - 0.4}] [expr {$x + 0.1}] [expr {$stub_y + 0.4}]
    rect metal2 [expr {$x - 0.1}] [expr {$stub_y - 0.15}] [expr {$x + 0.1}] $core_top
}
foreach x $shield_x {
    rect metal2 [expr {$x - $shield / 2.0}] $rows_top [expr {$x + $shield / 2.0}] $core_top
    foreach y [list [expr {$rows_top + 0.5}] $stub_y] {
        via via3 $x $y
        via via2 $x $y
        rect metal3 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    }
}

#------------------------------------------------------------------------------
# Ports, in the order of spice/qs_colio.spice
#------------------------------------------------------------------------------

set index 0
foreach net $core_ports {
    incr index
    if {$net eq "vss"} {
        set x [lindex $shield_x 0]
        set y [expr {$core_top - 0.5}]
    } else {
        set x [dict get $trunk_x $net]
        set y [tcl::mathfunc::max {*}[dict get $trunk_ends $net]]
        if {$net in {bl blb}} { set y [expr {$core_top - 0.2}] }
    }
    box_um [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $net c metal4
    port make $index
}

box_um 0 0 $pitch $core_top
property FIXED_BBOX [box values]
puts [format "qs_colio: pitch %.2f um, height %.2f um, %d rows, %d trunks" \
    $pitch $core_top $nrows [llength $trunk_nets]]

file mkdir [file dirname $out]
gds write $out

# flat CIF for the project's own rule script; Magic adds the extension
if {[info exists env(QS_CIF)]} {
    cif flat [file rootname $env(QS_CIF)]
}
quit -noprompt
