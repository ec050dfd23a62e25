#==============================================================================
# snm.tcl    Read noise margin of one cell sample
#==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require snm

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "snm bench: $name is not set"
        exit 1
    }
}
set work $env(SIGNOFF_DIR)
set vdd  $env(SIGNOFF_VDD)
set step 0.001

#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

# Both halves share one input sweep but keep their own devices, so each
# curve carries its own mismatch draw and the loop stays open.
set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @VDD@ $vdd @STEP@ $step] {Read noise margin, two open half cells
.include @HEADER@
.include @NETLIST@

* read condition
Vdd   vdd  0 {vdd}
Vbl   bl   0 {vdd}
Vwl   wl   0 {vdd}
Vin   in   0 0

* halves
XA    in outa bl wl vdd 0 0 qs_halfcell
XB    in outb bl wl vdd 0 0 qs_halfcell

.control
set num_threads=1
dc Vin 0 @VDD@ @STEP@
wrdata curve_a.dat v(outa)
wrdata curve_b.dat v(outb)
quit
.endc
.end
}]

set channel [open [file join $work snm.sp] w]
puts $channel $deck
close $channel
file delete -force [file join $work curve_a.dat] [file join $work curve_b.dat]

#------------------------------------------------------------------------------
# Simulation
#------------------------------------------------------------------------------

cd $work
if {[catch {exec ngspice -b -o snm.log snm.sp 2>@1}]} {
    puts stderr "snm bench: ngspice stopped with an error, see [file join $work snm.log]"
    exit 1
}

# a DC point that fails to converge ends the sweep early with an error line
set channel [open snm.log r]
set log [read $channel]
close $channel
if {[regexp -line -nocase {^\s*(error|.*simulation\(s\) aborted|.*timestep too small).*$} $log line]} {
    puts stderr "snm bench: ngspice reported '[string trim $line]', see [file join $work snm.log]"
    exit 1
}

#------------------------------------------------------------------------------
# Margin
#------------------------------------------------------------------------------

if {[catch {snm::report curve_a.dat curve_b.dat} message]} {
    puts stderr $message
    exit 1
}
