#==============================================================================
# icarus_cells.tcl    Kit cell models readable by Icarus
#==============================================================================
# tclsh scripts/icarus_cells.tcl OUT.v

# Icarus stops at the kit's 'ifnone' edge paths, so each is dropped with the
# path line below it. Functions and the other timing checks are kept.
if {[llength $argv] != 1} {
    puts stderr "usage: icarus_cells.tcl OUT.v"
    exit 2
}
set folder [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set kept {}
foreach name {sg13g2_udp.v sg13g2_stdcell.v} {
    set path [file join $folder $name]
    if {![file readable $path]} {
        puts stderr "icarus_cells: missing $path"
        exit 1
    }
    set in [open $path]
    set skip 0
    foreach line [split [read $in] \n] {
        if {$skip} {
            set skip 0
        } elseif {[regexp {^\s*ifnone\s*$} $line]} {
            set skip 1
        } else {
            lappend kept $line
        }
    }
    close $in
}
file mkdir [file dirname [lindex $argv 0]]
set out [open [lindex $argv 0] w]
puts $out [join $kept \n]
close $out
