#==============================================================================
# logic.tcl    Trim search bench and reset test in Icarus
#==============================================================================
# tclsh bench/logic.tcl                      RTL
# tclsh bench/logic.tcl NETLIST.v CELLS.v    gate netlist with the kit's cells

set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build trim logic]
}

set bench [file join $root tests qs_trim_tb.sv]
set cases [file join $root tests cases trim_cases.txt]
set flags {}
switch [llength $argv] {
    0 {
        set design [list [file join $root rtl qs_trim.sv]]
    }
    2 {
        set design [lmap path $argv {file normalize $path}]
        set work   [file join $work gates]
        # a never-written bit must read as 0 or 1, or the gates carry it into state
        set flags  [list +resolve_reads]
    }
    default {
        puts stderr "usage: logic.tcl ?NETLIST.v CELLS.v?"
        exit 2
    }
}
foreach path [concat $design [list $bench $cases]] {
    if {![file readable $path]} {
        puts stderr "logic: missing $path"
        exit 1
    }
}
file mkdir $work

# compile and run
set image [file join $work qs_trim_tb.vvp]
if {[catch {exec iverilog -g2012 -o $image {*}$design $bench 2>@1} message]} {
    puts stderr "logic: iverilog failed\n$message"
    exit 1
}
if {[catch {exec vvp -n $image +cases=$cases {*}$flags 2>@1} log]} {
    puts stderr "logic: vvp failed\n$log"
    exit 1
}
set out [open [file join $work logic.log] w]
puts $out $log
close $out

# figures, only from a run that reached its end
if {![regexp -line {^bench complete$} $log]} {
    puts stderr "logic: the bench did not finish\n$log"
    exit 1
}
foreach line [split $log \n] {
    if {[string match "FAIL *" $line]} {
        puts stderr $line
    }
}
foreach figure {failures reset_unknowns} {
    if {![regexp -line "^$figure = (\\d+)\$" $log -> value]} {
        puts stderr "logic: no $figure in the bench output"
        exit 1
    }
    puts "$figure = $value"
}
