#==============================================================================
# retention.tcl    Hold noise margin at the settled array ground
#==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require snm

#------------------------------------------------------------------------------
# Settled ground from the log
#------------------------------------------------------------------------------

# The array ground in mV, from the values that the control script prints.
# An error line, a missing or garbled value, a ground outside the rails or
# one still moving is an error.
set max_drift 2e-3
proc settled_ground {log vdd} {
    global max_drift
    if {[regexp -line -nocase {^\s*(error|.*simulation\(s\) aborted|.*timestep too small|.*no convergence).*$} $log line]} {
        error "ngspice reported '[string trim $line]'"
    }
    if {![regexp -line {^vssa\s*=\s*(\S+)\s*$} $log -> value]} {
        error "no settled array ground in the log"
    }
    if {![string is double -strict $value]} {
        error "garbled array ground '$value'"
    }
    if {$value < -0.05 || $value > $vdd} {
        error "array ground $value V lies outside the rails"
    }
    if {![regexp -line {^vssa_drift\s*=\s*(\S+)\s*$} $log -> drift]
            || ![string is double -strict $drift]} {
        error "no drift of the array ground in the log"
    }
    if {$drift > $max_drift} {
        error "array ground still moves by $drift V over the last 10 ms"
    }
    return [expr {$value * 1e3}]
}

if {[info exists argv0] && [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "retention bench: $name is not set"
        exit 1
    }
}
set work $env(SIGNOFF_DIR)
set vdd  $env(SIGNOFF_VDD)
set step 0.001
if {![string is double -strict $vdd] || $vdd <= 0} {
    puts stderr "retention bench: SIGNOFF_VDD is not a supply: $vdd"
    exit 1
}

#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

# The column holds a checkerboard with its footer off and settles for 100 ms,
# which the slowest samples at ss, -40 C need, from the state an access
# leaves. A DC point would be quicker, but in some samples it converges with
# one cell at its trip point, whose crowbar current lifts the ground. The two halves of the cell under test then sit on the
# settled ground and share one input sweep, as in the read noise-margin
# bench, with the wordline closed and the bitline precharged.
set states {}
for {set row 0} {$row < 17} {incr row} {
    set high [expr {$row % 2 ? "{vdd}" : 0}]
    set low  [expr {$row % 2 ? 0 : "{vdd}"}]
    lappend states "v(xcol.xc$row.q)=$high v(xcol.xc$row.qb)=$low"
}

set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @COLUMN@ [file join $root spice qs_bitcol.spice] @VDD@ $vdd @STEP@ $step \
        @STATES@ [join $states "\n.ic "]] {Hold noise margin at the settled array ground
.include @HEADER@
.include @NETLIST@
.include @COLUMN@

Vdd   vdd  0 {vdd}

* one column in standby
Xcol  bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vss_a 0 qs_bitcol
Xpre  bl blb 0 vdd qs_precharge
Xva   vss_a 0 vdd 0 qs_vssa
* the state that an access leaves: ground and footer low, bitlines high
.ic v(vss_a)=0 v(xva.fm)=0 v(xva.cm)=0 v(xva.foot)=0 v(xva.act_n)={vdd}
.ic v(bl)={vdd} v(blb)={vdd}
.ic @STATES@

* halves of the cell under test, hold condition
Vgnd  gnd_a 0 0
Vin   in    0 0
XA    in outa bl 0 vdd gnd_a 0 qs_halfcell
XB    in outb bl 0 vdd gnd_a 0 qs_halfcell

.control
set num_threads=1
tran 1n 100m 0 100u uic
let last = length(v(vss_a)) - 1
let vssa = v(vss_a)[last]
meas tran earlier find v(vss_a) at=90m
let vssa_drift = abs(vssa - earlier)
print vssa vssa_drift
alter Vgnd dc = $&vssa
dc Vin 0 @VDD@ @STEP@
wrdata curve_a.dat v(outa)
wrdata curve_b.dat v(outb)
quit
.endc
.end
}]

set channel [open [file join $work retention.sp] w]
puts $channel $deck
close $channel
file delete -force [file join $work curve_a.dat] [file join $work curve_b.dat]

#------------------------------------------------------------------------------
# Simulation
#------------------------------------------------------------------------------

cd $work
if {[catch {exec ngspice -b -o retention.log retention.sp 2>@1}]} {
    puts stderr "retention bench: ngspice stopped with an error, see [file join $work retention.log]"
    exit 1
}

set channel [open retention.log r]
set log [read $channel]
close $channel
if {[catch {settled_ground $log $vdd} vssa_mv]} {
    puts stderr "retention bench: $vssa_mv, see [file join $work retention.log]"
    exit 1
}

#------------------------------------------------------------------------------
# Margin
#------------------------------------------------------------------------------

puts [format "vssa_mv = %.2f" $vssa_mv]
if {[catch {snm::report curve_a.dat curve_b.dat} message]} {
    puts stderr $message
    exit 1
}
