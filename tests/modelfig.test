#==============================================================================
# modelfig.test    Model bench figure tests
#==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require modelfig

proc case {name} {
    set f [open [file join $::root tests cases model $name.log]]
    set text [read $f]
    close $f
    return $text
}

#------------------------------------------------------------------------------
# Simulator output
#------------------------------------------------------------------------------

test echoed-known {echoed numbers by name} -body {
    dict get [modelfig::echoed [case ngspice_ok] {c_sae c_wl}] c_sae
} -result 1.82801E-14

test echoed-missing {a name the deck never echoed fails} -body {
    modelfig::echoed [case ngspice_ok] {c_wl c_kick}
} -returnCodes error -match glob -result "*no c_kick*"

test echoed-empty {an echo without a value fails} -body {
    modelfig::echoed [case ngspice_garbled] {c_wl c_sae}
} -returnCodes error -match glob -result "*c_sae is not a number*"

test echoed-error {an error line of the deck fails} -body {
    modelfig::echoed [case ngspice_error] {c_wl}
} -returnCodes error -match glob -result "*wordline 16 never closes*"

test printed-known {printed read times by name} -body {
    dict values [modelfig::printed [case ngspice_ok] {read4_ns read5_ns}]
} -result {2.8593800000e+00 2.8441900000e+00}

test printed-nan {a printed nan fails} -body {
    modelfig::printed [case ngspice_garbled] {read4_ns}
} -returnCodes error -match glob -result "*read4_ns is not a number*"

test printed-missing {a read time not printed fails} -body {
    modelfig::printed [case ngspice_ok] {read6_ns}
} -returnCodes error -match glob -result "*printed no read6_ns*"

#------------------------------------------------------------------------------
# Model reads
#------------------------------------------------------------------------------

test reads-known {rows, words and access times of the model} -body {
    modelfig::model_reads [case icarus_ok]
} -result {{0 5555 3.0000} {15 AAAA 3.3000} {10 5555 3.3000} {5 AAAA 3.3000} {0 5555 3.3000}}

test reads-unfinished {a model run that did not finish fails} -body {
    modelfig::model_reads [case icarus_unfinished]
} -returnCodes error -match glob -result "*did not finish*"

test reads-unknown {an unknown dout fails} -body {
    modelfig::model_reads [case icarus_unknown]
} -returnCodes error -match glob -result "*gave dout xxxx*"

test reads-garbled {a garbled read line fails} -body {
    modelfig::model_reads [case icarus_garbled]
} -returnCodes error -match glob -result "*garbled read line*"

test reads-unsettled {a dout that never settled fails} -body {
    modelfig::model_reads [case icarus_unsettled]
} -returnCodes error -match glob -result "*never settled*"

#------------------------------------------------------------------------------
# Worst error
#------------------------------------------------------------------------------

# 3.3 against 3.0 is 10 % of the transistors' figure, not of the model's
test worst-known {worst difference in percent of the transistors} -body {
    lassign [modelfig::worst_error {3.3 3.0 3.2} {3.3 3.3 3.3}] percent index
    list [format %.3f $percent] $index
} -result {10.000 1}

test worst-first {the worst read first} -body {
    lassign [modelfig::worst_error {3.0 3.3 3.2} {3.3 3.3 3.3}] percent index
    list [format %.3f $percent] $index
} -result {10.000 0}

test worst-slow-model {a model slower or faster counts alike} -body {
    lassign [modelfig::worst_error {2.0 2.0} {1.9 2.3}] percent index
    list [format %.3f $percent] $index
} -result {15.000 1}

test worst-lengths {reads that do not pair fail} -body {
    modelfig::worst_error {3.0 3.1} {3.0}
} -returnCodes error -match glob -result "*2 transistor reads against 1*"

test worst-zero {a zero access time fails} -body {
    modelfig::worst_error {3.0 0} {3.0 3.0}
} -returnCodes error -match glob -result "*not a positive number*"

test worst-garbled {a word for an access time fails} -body {
    modelfig::worst_error {3.0 late} {3.0 3.0}
} -returnCodes error -match glob -result "*not a positive number*"

#------------------------------------------------------------------------------
# Whole macro from one column
#------------------------------------------------------------------------------

test whole-known {shared groups once, column groups sixteen times} -body {
    modelfig::whole_macro {control 1.0 decoder 0.5 footer 0.25 replica 0.25
                           column 0.5 cells 0.25 output 0.25}
} -result 18.0

test whole-missing {a missing group fails} -body {
    modelfig::whole_macro {control 1.0 decoder 0.5 footer 0.25 replica 0.25 column 0.5 cells 0.25}
} -returnCodes error -match glob -result "*no output group*"

# tcltest leaves the exit status at zero, so take the counts before cleanup
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "modelfig: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
