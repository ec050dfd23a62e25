#==============================================================================
# modelfig.tcl    Figures of the model bench from simulator logs
#==============================================================================

package provide modelfig 1.0

namespace eval modelfig {}

# A finite number; Tcl reads nan and inf as doubles too.
proc modelfig::number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

#------------------------------------------------------------------------------
# Simulator output
#------------------------------------------------------------------------------

# Named numbers that a deck echoes as "qs: NAME = VALUE". Every name asked
# for must be there exactly once and be a number.
proc modelfig::echoed {text names} {
    if {[regexp -line {^qs: error (.*)$} $text -> reason]} {
        error "modelfig: ngspice reports $reason"
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^qs: (\w+) = (.*)$} $line -> name value]} {
            if {[dict exists $found $name]} {
                error "modelfig: $name echoed twice"
            }
            dict set found $name [string trim $value]
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "modelfig: no $name in the simulator output"
        }
        set value [dict get $found $name]
        if {![modelfig::number $value]} {
            error "modelfig: $name is not a number: $value"
        }
        dict set result $name $value
    }
    return $result
}

# Lines "NAME = VALUE" that ngspice's print writes, for the given names.
proc modelfig::printed {text names} {
    set result [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^$name\\s+=\\s+(\\S+)\\s*\$" $text]
        if {[llength $lines] == 0} {
            error "modelfig: ngspice printed no $name"
        }
        if {[llength $lines] > 2} {
            error "modelfig: ngspice printed $name more than once"
        }
        set value [lindex $lines 1]
        if {![modelfig::number $value]} {
            error "modelfig: $name is not a number: $value"
        }
        dict set result $name $value
    }
    return $result
}

# Reads of the model bench in Icarus: "read ROW DOUT SETTLE_NS" each, after
# a finished run. Returns a list of {row word access_ns}.
proc modelfig::model_reads {text} {
    if {![regexp -line {^model bench complete$} $text]} {
        error "modelfig: the model bench did not finish"
    }
    set reads [list]
    foreach line [split $text \n] {
        if {![string match "read *" $line]} {
            continue
        }
        if {![regexp {^read (\d+) ([0-9a-fA-FxXzZ]{4}) (-?[0-9.]+)$} $line -> row word settle]} {
            error "modelfig: garbled read line: $line"
        }
        if {![string is xdigit -strict $word]} {
            error "modelfig: read of row $row gave dout $word"
        }
        if {$settle <= 0} {
            error "modelfig: dout of the read of row $row never settled"
        }
        lappend reads [list $row [format %04X 0x$word] $settle]
    }
    if {[llength $reads] == 0} {
        error "modelfig: the model bench printed no read"
    }
    return $reads
}

#------------------------------------------------------------------------------
# Comparison
#------------------------------------------------------------------------------

# Worst relative difference, in percent of the transistors' figure, over
# reads paired in order. Returns {percent index}.
proc modelfig::worst_error {transistor model} {
    if {[llength $transistor] != [llength $model] || [llength $transistor] == 0} {
        error "modelfig: [llength $transistor] transistor reads against [llength $model] model reads"
    }
    set worst -1.0
    set index -1
    foreach measured $transistor modelled $model i [lsearch -all $transistor *] {
        foreach value [list $measured $modelled] {
            if {![modelfig::number $value] || $value <= 0} {
                error "modelfig: access time $value is not a positive number"
            }
        }
        set percent [expr {100.0 * abs($modelled - $measured) / $measured}]
        if {$percent > $worst} {
            set worst $percent
            set index $i
        }
    }
    return [list $worst $index]
}

# Energy or current of the whole macro from one data column of the slice:
# shared groups once, the column, its cells and its output latch sixteen
# times. Each argument is a dict of group to value.
proc modelfig::whole_macro {groups} {
    set shared {control decoder footer replica}
    set column {column cells output}
    set total 0.0
    foreach name [concat $shared $column] {
        if {![dict exists $groups $name]} {
            error "modelfig: no $name group"
        }
        set value [dict get $groups $name]
        if {![modelfig::number $value]} {
            error "modelfig: $name is not a number: $value"
        }
        set total [expr {$total + ($name in $column ? 16.0 : 1.0) * $value}]
    }
    return $total
}
