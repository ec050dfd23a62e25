#==============================================================================
# retention_bench.tcl    Known answers for the settled-ground reading
#==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench retention.tcl]
set failures 0

proc check {name got expected tolerance} {
    global failures
    if {abs($got - $expected) <= $tolerance} {
        puts "ok    $name: $got"
    } else {
        puts "FAIL  $name: got $got, expected $expected"
        incr failures
    }
}

proc refuses {name script pattern} {
    global failures
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        puts "ok    $name: $message"
    } else {
        puts "FAIL  $name: no refusal matching '$pattern'"
        incr failures
    }
}

#------------------------------------------------------------------------------
# Log lines
#------------------------------------------------------------------------------

set good "Circuit: Hold noise margin at the settled array ground\nvssa = 4.611706e-01\nvssa_drift = 1.2e-04\nNo. of Data Rows : 951"

check "ground in mV" [settled_ground $good 0.95] 461.1706 1e-6
check "ground near zero" [settled_ground "vssa = 2.5e-03\nvssa_drift = 0" 1.32] 2.5 1e-9

refuses "empty log" {settled_ground "" 0.95} "no settled array ground*"
refuses "garbled value" {settled_ground "vssa = 4.6x1e-01" 0.95} "garbled array ground*"
refuses "above the supply" {settled_ground "vssa = 1.2\nvssa_drift = 0" 0.95} "*outside the rails"
refuses "below ground" {settled_ground "vssa = -0.3\nvssa_drift = 0" 0.95} "*outside the rails"
refuses "no drift" {settled_ground "vssa = 4.611706e-01" 0.95} "no drift*"
refuses "still moving" {settled_ground [string map {1.2e-04 2.5e-03} $good] 0.95} "*still moves*"
refuses "error line" {settled_ground "Error: no convergence in dc\n$good" 0.95} "ngspice reported*"
refuses "timestep" {settled_ground "$good\ndoAnalyses: TRAN:  Timestep too small" 0.95} "ngspice reported*"

if {$failures} {
    puts "$failures failures"
    exit 1
}
puts "all retention bench checks passed"
