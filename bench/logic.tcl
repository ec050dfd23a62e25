#==============================================================================
# logic.tcl    Trim search in the model and reset test in Icarus
#==============================================================================
# tclsh bench/logic.tcl                      RTL
# tclsh bench/logic.tcl NETLIST.v CELLS.v    gate netlist with the kit's cells

set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build trim logic]
}

set model [file join $root model qs_macro_model.sv]
set bench [file join $root tests qs_macro_model_tb.sv]
set folder [file join $root tests cases]
set cases [file join $folder model_cases.txt]
set bad   [file join $folder model_bad_params.txt]
set flags {}
switch [llength $argv] {
    0 {
        set design [list [file join $root rtl qs_trim.sv]]
    }
    2 {
        set design [lmap path $argv {file normalize $path}]
        set work   [file join $work gates]
        # a never-written bit must read as 0 or 1, or the gates carry it into state
        set flags  [list +qs_resolve_reads]
    }
    default {
        puts stderr "usage: logic.tcl ?NETLIST.v CELLS.v?"
        exit 2
    }
}
foreach path [concat $design [list $model $bench $cases $bad]] {
    if {![file readable $path]} {
        puts stderr "logic: missing $path"
        exit 1
    }
}
file mkdir $work

#------------------------------------------------------------------------------
# Case tables
#------------------------------------------------------------------------------

proc table {path columns} {
    set rows {}
    set file [open $path]
    set number 0
    while {[gets $file line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} count] || $count != $columns} {
            close $file
            puts stderr "logic: $path line $number is not $columns columns: $line"
            exit 1
        }
        lappend rows $line
    }
    close $file
    if {[llength $rows] == 0} {
        puts stderr "logic: no cases in $path"
        exit 1
    }
    return $rows
}

proc run {image arguments} {
    set status 0
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            puts stderr "logic: vvp did not run\n$output"
            exit 1
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

set good [table $cases 11]
set refused [table $bad 3]

#------------------------------------------------------------------------------
# Compile
#------------------------------------------------------------------------------

set image [file join $work qs_macro_model_tb.vvp]
if {[catch {exec iverilog -g2012 -o $image {*}$design $model $bench 2>@1} message]} {
    puts stderr "logic: iverilog failed\n$message"
    exit 1
}

set log [open [file join $work logic.log] w]
set failures 0
set unknowns 0

#------------------------------------------------------------------------------
# Searches and user accesses
#------------------------------------------------------------------------------

foreach row $good {
    lassign $row name params rsel reset found user other access access_other sleep_low sleep_high
    set arguments [list +qs_params=[file join $folder $params] +case=$name +rsel=$rsel \
                       +reset_edge=$reset +found=$found +user=$user +other=$other \
                       +access=$access +access_other=$access_other \
                       +sleep_low=$sleep_low +sleep_high=$sleep_high {*}$flags]
    lassign [run $image $arguments] status output
    puts $log "=== $name\n$output"

    # figures only from a run that reached its end
    if {$status != 0 || ![regexp -line {^bench complete$} $output]} {
        puts stderr "logic: case $name did not finish\n$output"
        exit 1
    }
    foreach figure {failures reset_unknowns} {
        if {![regexp -line "^$figure = (\\d+)\$" $output -> value($figure)]} {
            puts stderr "logic: no $figure in the output of case $name"
            exit 1
        }
    }
    foreach line [split $output \n] {
        if {[string match "FAIL *" $line]} {
            puts stderr $line
        }
    }
    incr failures $value(failures)
    incr unknowns $value(reset_unknowns)
    if {$value(failures) + $value(reset_unknowns) == 0} {
        puts "case $name: pass"
    } else {
        puts "case $name: MISS, $value(failures) failures, $value(reset_unknowns) unknowns"
    }
}

#------------------------------------------------------------------------------
# Parameter files that must be refused
#------------------------------------------------------------------------------

foreach row $refused {
    lassign $row name params words
    set arguments $flags
    if {$params ne "-"} {
        lappend arguments +qs_params=[file join $folder $params]
    }
    lassign [run $image $arguments] status output
    puts $log "=== $name\n$output"

    set problems {}
    if {$status == 0} {
        lappend problems "vvp exited 0"
    }
    if {[string first $words $output] < 0} {
        lappend problems "no message '$words'"
    }
    if {[regexp -line {^bench complete$} $output]} {
        lappend problems "the bench ran"
    }
    if {[llength $problems] == 0} {
        puts "params $name: refused"
    } else {
        incr failures
        puts stderr "FAIL params $name: [join $problems {, }]\n$output"
        puts "params $name: MISS, [join $problems {, }]"
    }
}
close $log

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
