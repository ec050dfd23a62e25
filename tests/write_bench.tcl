#==============================================================================
# write_bench.tcl    Known answers for the write bench's measures
#==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench write.tcl]

# the bench's fail exits; here it must only raise
proc fail {message} {
    error $message
}

set work [file join $root build tests write]
file mkdir $work
set failures 0

proc check {name got expected {tolerance 1e-12}} {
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
# Synthetic cell waveforms
#------------------------------------------------------------------------------

# Wordline and cell nodes as ramps that cross the thresholds at set times
# (1 V supply), measured by the bench's own control lines.
proc measure {wordline q qb lines} {
    global work
    set deck [list "write bench measure test"]
    lappend deck ".subckt cell15 ref" "Vq q ref pwl($q)" "Vqb qb ref pwl($qb)" ".ends"
    lappend deck ".subckt column ref" "xc15 ref cell15" ".ends"
    lappend deck "Vwl wl15 0 pwl($wordline)" "xcol 0 column"
    lappend deck ".control" "let answer = -100" "let margin = -100" "tran 5p 6n"
    lappend deck {*}$lines
    lappend deck "echo \"answer = \$&answer\"" ".endc" ".end"
    set f [open [file join $work measure.sp] w]
    puts $f [join $deck \n]
    close $f
    set log [exec ngspice -b [file join $work measure.sp] 2>@1]
    if {![regexp {answer = (\S+)} $log -> value] || ![string is double -strict $value]} {
        error "no answer from ngspice:\n$log"
    }
    return $value
}

set t_edge 0.5e-9
set period 10e-9

# wordline 0 to 1 V from 0.9 to 1.1 ns, so 50 % at 1.0 ns; it falls through
# 50 % at 3.0 ns
set wordline "0 0 0.9n 0 1.1n 1 2.9n 1 3.1n 0"

# falling node below 10 % at 1.3 ns, rising node above 90 % at 1.5 ns
set rising_late  "0 0 1.1n 0 1.5n 0.9 1.6n 1"
set falling_mid  "0 1 1.2n 1 1.3222222n 0.1 1.4n 0"
check "flip, rising node last" \
    [measure $wordline $rising_late $falling_mid [flip 15 1 1 1.0 answer]] 0.5e-9 1e-12

# the other order: rising node at 1.2 ns, falling node at 1.6 ns
set rising_early "0 0 1.1n 0 1.2n 0.9 1.3n 1"
set falling_late "0 1 1.5n 1 1.6n 0.1 1.7n 0"
check "flip, falling node last" \
    [measure $wordline $rising_early $falling_late [flip 15 1 1 1.0 answer]] 0.6e-9 1e-12

# a write of 0 swaps the roles of q and qb
check "flip of a 0" \
    [measure $wordline $falling_late $rising_early [flip 15 1 0 1.0 answer]] 0.6e-9 1e-12

# rising node stuck at 80 %: no flip
set rising_short "0 0 1.1n 0 1.6n 0.8"
check "no flip" \
    [measure $wordline $rising_short $falling_mid [flip 15 1 1 1.0 answer]] -1 0

# margin at the close: q 0.8 V and qb 0.2 V at 3.0 ns
set q_settled  "0 0 2n 0.8"
set qb_settled "0 1 2n 0.2"
check "margin of a 1" \
    [measure $wordline $q_settled $qb_settled [concat [judge 15 1 1 1.0] [list "let answer = margin"]]] 0.6 1e-9
check "margin of a 0" \
    [measure $wordline $q_settled $qb_settled [concat [judge 15 1 0 1.0] [list "let answer = margin"]]] -0.6 1e-9

#------------------------------------------------------------------------------
# Results from the log
#------------------------------------------------------------------------------

set good {qs: final = 2
qs: chosen = 1
qs: trim_fail = 0
qs: user_code = 1
qs: trim_flip = 2.1E-10
qs: flip_first = 3.5E-10
qs: flip_again = 3.5E-10
qs: trim_pulse = 5.5E-10
qs: normal_pulse = 5.4E-09
qs: points = 2900}

set parsed [parse_results $good 1]
check "parsed code" [dict get $parsed final] 2 0
check "parsed flip" [dict get $parsed flip_first] 3.5e-10 0
set sampled [string map {"qs: flip_again = 3.5E-10\n" "" "qs: user_code = 1\n" ""} $good]
check "sampled run, no repeat" [dict get [parse_results $sampled] flip_first] 3.5e-10 0
check "sampled run, no code search" [dict exists [parse_results $sampled] user_code] 0 0

refuses "garbled figure" {parse_results [string map {"= 2900" "= 29x0"} $good]} "garbled points*"
refuses "missing figure" {parse_results [string map {"qs: trim_pulse" "qs: pulse"} $good]} "ngspice gave no trim_pulse"
refuses "repeat missing" {parse_results $sampled 1} "ngspice gave no user_code"
refuses "lowest code missing" {parse_results [string map {"qs: user_code = 1\n" ""} $good] 1} "ngspice gave no user_code"
refuses "directed repeat missing" {parse_results [string map {"qs: flip_again = 3.5E-10\n" ""} $good] 1} "ngspice gave no flip_again"
refuses "repeat differs" {parse_results [string map {"flip_again = 3.5E-10" "flip_again = 3.6E-10"} $good] 1} "code 2 run twice*"
refuses "user cell stuck" {parse_results [string map {"3.5E-10" "-1"} $good]} "the user cell did not flip*"
refuses "repeat stuck" {parse_results [string map {"flip_again = 3.5E-10" "flip_again = -1"} $good] 1} "the user cell did not flip*"
refuses "trim cell stuck" {parse_results [string map {"trim_flip = 2.1E-10" "trim_flip = -1"} $good]} "the trim cell did not flip*"
refuses "error line" {parse_results "qs: error wordline 16 never closes in cycle 1\n$good"} "wordline 16 never closes*"
refuses "empty log" {parse_results ""} "ngspice gave no final"

#------------------------------------------------------------------------------
# Settings
#------------------------------------------------------------------------------

set saved [array get env]
set env(SIGNOFF_HEADER)  [info script]
set env(SIGNOFF_NETLIST) [info script]
set env(SIGNOFF_DIR)     $work
set env(PDK_ROOT)        $work

set env(SIGNOFF_VDD) abc
refuses "supply not a number" {settings {}} "SIGNOFF_VDD is not a number*"
set env(SIGNOFF_VDD) 0.95
refuses "unknown mode" {settings {sweep}} "unknown mode sweep*"
settings {}
check "retention range top" $top 1.08 0
check "retention range period" $period 20e-9 0
set env(SIGNOFF_VDD) 1.08
settings {directed}
check "normal range top" $top 1.32 0
check "normal range period" $period 10e-9 0
unset env(SIGNOFF_HEADER)
refuses "no header" {settings {}} "SIGNOFF_HEADER is not set"
array set env $saved

if {$failures} {
    puts "$failures failures"
    exit 1
}
puts "all write bench checks passed"
