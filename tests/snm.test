#==============================================================================
# snm.test    Noise-margin extraction tests
#==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require snm

proc case {name} {
    return [file join $::root tests cases $name.dat]
}

proc lobes {a b} {
    return [lmap value [snm::lobes [snm::read_curve [case $a]] [snm::read_curve [case $b]]] {
        format %.2f $value
    }]
}

proc command {args} {
    set status [catch {exec tclsh [file join $::root scripts snm.tcl] {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list $code $output]
    }
    return [list 0 $output]
}

#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

# Worked by hand: lower-left corner on curve B at (0, 0.5), upper-right on
# curve A at (5/12, 11/12), so 5/12 V; the lower lobe runs from (0.6, 0)
# to (11/12, 19/60), so 19/60 V.
test known-lobes {each lobe of the piecewise-linear pair} -body {
    lobes pwl_a pwl_b
} -result {416.67 316.67}

test known-swapped {swapping the curves swaps the lobes} -body {
    lobes pwl_b pwl_a
} -result {316.67 416.67}

test worse-lower {worse lobe is the lower one} -body {
    format %.2f [snm::margin [case pwl_a] [case pwl_b]]
} -result 316.67

test worse-upper {worse lobe is the upper one} -body {
    format %.2f [snm::margin [case pwl_b] [case pwl_a]]
} -result 316.67

test command-figure {command line prints the figure} -body {
    command [case pwl_a] [case pwl_b]
} -result [list 0 "upper lobe 416.67 mV, lower lobe 316.67 mV\nsnm_mv = 316.67"]

#------------------------------------------------------------------------------
# Inputs that must fail
#------------------------------------------------------------------------------

test missing-file {a missing curve fails} -body {
    snm::margin [case no_such_curve] [case pwl_b]
} -returnCodes error -match glob -result {snm: no curve file *no_such_curve.dat}

test garbled-line {a simulator message among the data fails} -body {
    snm::margin [case garbled] [case pwl_b]
} -returnCodes error -match glob -result {*garbled.dat line 4: expected two numbers*}

test truncated-line {a file cut inside a line fails} -body {
    snm::margin [case pwl_a] [case truncated_line]
} -returnCodes error -match glob -result {*truncated_line.dat line 19: expected two numbers*}

test truncated-sweep {a sweep cut short fails} -body {
    snm::margin [case truncated_sweep] [case pwl_b]
} -returnCodes error -match glob -result {snm: curve A is swept over 0.0000..0.5500 V but must cover*}

test not-a-number {a nan point fails} -body {
    snm::margin [case nan] [case pwl_b]
} -returnCodes error -match glob -result {*nan.dat line 12: 'nan' is not a voltage}

test output-rises {an output that rises fails} -body {
    snm::margin [case nonmonotonic] [case pwl_b]
} -returnCodes error -match glob -result {*nonmonotonic.dat line 16: output rises*}

test input-repeats {an input that does not rise fails} -body {
    snm::margin [case input_repeat] [case pwl_b]
} -returnCodes error -match glob -result {*input_repeat.dat line 9: input 0.3 does not rise*}

test too-short {four points are too few} -body {
    snm::margin [case short] [case pwl_b]
} -returnCodes error -match glob -result {*short.dat has 4 points, at least 5 needed}

test no-lobes {a curve mirrored onto itself has no lobe} -body {
    snm::margin [case unity] [case unity]
} -returnCodes error -match glob -result {snm: the curves do not form two lobes*}

test monostable {a single crossing is no butterfly} -body {
    snm::margin [case weak] [case weak]
} -returnCodes error -result {snm: the curves cross once and form no lobes, the pair is monostable}

test command-missing {command line exits non-zero on a missing file} -body {
    command [case no_such_curve] [case pwl_b]
} -match glob -result {1 {snm: no curve file *}}

test command-garbled {command line exits non-zero on garbled data} -body {
    command [case garbled] [case pwl_b]
} -match glob -result {1 {snm: *garbled.dat line 4*}}

#------------------------------------------------------------------------------
# Summary and exit status
#------------------------------------------------------------------------------

# tcltest leaves the exit status at zero, so take the counts before cleanup
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "snm: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
