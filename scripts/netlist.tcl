#==============================================================================
# netlist.tcl    Leaf schematic to SPICE subcircuit
#==============================================================================
# usage: tclsh scripts/netlist.tcl xschem/CELL.sch build/cells/CELL.spice

if {[llength $argv] != 2} {
    puts stderr "usage: netlist.tcl CELL.sch OUT.spice"
    exit 2
}
lassign $argv schematic output
if {![file readable $schematic]} {
    puts stderr "netlist: no schematic $schematic"
    exit 2
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "netlist: PDK_ROOT is not set"
    exit 2
}
set cell [file rootname [file tail $schematic]]
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]

# private folders, so parallel runs never share xschem state
set work [file normalize [file join [file dirname $output] .xschem.$cell]]
file delete -force $work
file mkdir $work [file join $work home .xschem]
set env(HOME) [file join $work home]

# xschem exits 10 on a clean batch netlist, so judge it by its output
catch {
    exec xschem -n -s -q -x --rcfile $rcfile --tcl "set undo_type memory\; append XSCHEM_LIBRARY_PATH :[file normalize [file dirname $schematic]]" \
        -o $work [file normalize $schematic] 2>@1
} log
set raw [file join $work $cell.spice]
if {![file exists $raw]} {
    puts stderr "netlist: xschem wrote no netlist for $cell\n$log"
    exit 1
}

# top level becomes a subcircuit, child definitions are dropped
# because every leaf comes from its own netlist in build/cells
set in [open $raw]
set text [read $in]
close $in
set lines {}
set subckt 0
set ends 0
set child 0
foreach line [split $text \n] {
    if {[regexp {^\.subckt } $line]} {
        set child 1
        continue
    } elseif {$child} {
        if {[regexp {^\.ends} $line]} {
            set child 0
        }
        continue
    } elseif {[regexp {^\*\*\.subckt } $line]} {
        set line [string range $line 2 end]
        incr subckt
    } elseif {[regexp {^\*\*\.ends} $line]} {
        set line .ends
        incr ends
    } elseif {$line eq ".end" || [regexp {^\*\* s(ch|ym)_path|^\* expanding} $line]} {
        continue
    }
    lappend lines $line
}
if {$subckt != 1 || $ends != 1} {
    puts stderr "netlist: $cell has no single subcircuit in the xschem output"
    exit 1
}
if {[regexp -line {^X\S*\s.*\mnet[0-9]+\M} $text]} {
    puts stderr "netlist: $cell has an unlabelled net (a pin off its label)"
    exit 1
}

file mkdir [file dirname $output]
set out [open $output w]
puts $out "* generated from $schematic by scripts/netlist.tcl"
puts -nonewline $out [join $lines \n]
close $out
file delete -force $work
