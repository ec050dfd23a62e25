#==============================================================================
# datasheet_plots.tcl    Datasheet charts from the sign-off tables
#==============================================================================
# usage: tclsh scripts/datasheet_plots.tcl VALUES COLIO_VALUES RUN OUTDIR
#
# VALUES and COLIO_VALUES are the spec/values.csv files that signoff leaves
# for signoff/quell.toml and signoff/colio.toml. RUN names the run in every
# title, for example "CI run of bfe54d7".

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require chart

proc fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

if {[llength $argv] != 4} {
    puts stderr "usage: datasheet_plots.tcl VALUES COLIO_VALUES RUN OUTDIR"
    exit 2
}
lassign $argv values_file colio_file run outdir

set corners {tt ss ff sf fs}
set colour [dict create tt #555555 ss #1f4e9c ff #c0392b sf #2e8b57 fs #d68910]

#------------------------------------------------------------------------------
# Tables
#------------------------------------------------------------------------------

# One CSV line into its fields; a field may be quoted and hold commas.
proc split_csv {line} {
    set fields {}
    while {$line ne ""} {
        if {[string index $line 0] eq "\""} {
            if {![regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $line -> field -> line]} {
                error "unterminated quote"
            }
            lappend fields [string map {\"\" \"} $field]
        } else {
            regexp {^([^,]*)(,|$)(.*)$} $line -> field separator line
            lappend fields $field
            if {$separator eq "," && $line eq ""} {
                lappend fields ""
            }
        }
    }
    return $fields
}

# Rows of one sign-off table as {row where value}; the value must be a number.
proc read_values {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "no table $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the sign-off table's header"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {split_csv $line} fields] || [llength $fields] != 5} {
            fail "$path line $number is garbled: $line"
        }
        lassign $fields row where value
        if {$value eq ""} {
            continue
        }
        if {![string is double -strict $value]} {
            fail "$path line $number holds '$value', not a number"
        }
        lappend rows [list $row $where $value]
    }
    return $rows
}

proc select {rows name} {
    set found [lsearch -all -inline -index 0 -exact $rows $name]
    if {![llength $found]} {
        fail "the table holds no $name row"
    }
    return $found
}

# A key of the where field, such as vdd or temp, as a number
proc where_value {where key} {
    if {![regexp "$key=(-?\[0-9.\]+)" $where -> value]} {
        fail "'$where' names no $key"
    }
    return $value
}

set rows  [read_values $values_file]
set colio [read_values $colio_file]
file mkdir $outdir

#------------------------------------------------------------------------------
# Access at each corner
#------------------------------------------------------------------------------

set names [concat $corners {"ss 0.95 V"}]
set chart [chart::create 560 330 "Read access, core extracted ($run)" \
    {0.5 6.5} {0 6} "corner (1.08 V unless named)" "access (ns)"]
chart::categories chart $names 1 %g
chart::limit chart 4.0 "limit 4.0 ns at 1.08 V"
chart::limit chart 2.5 "stretch 2.5 ns"

set index 0
foreach corner $corners {
    incr index
    foreach row [select $rows access] {
        lassign $row -> where value
        if {[lindex $where 0] ne $corner} continue
        set temp [where_value $where temp]
        set shift [expr {$temp < 0 ? -0.12 : 0.12}]
        chart::dots chart [list [list [expr {$index + $shift}] $value]] [expr {$temp < 0 ? "#1f4e9c" : "#c0392b"}] 4
    }
}
foreach row [select $rows access_retention] {
    lassign $row -> where value
    set temp [where_value $where temp]
    set shift [expr {$temp < 0 ? -0.12 : 0.12}]
    chart::dots chart [list [list [expr {6 + $shift}] $value]] [expr {$temp < 0 ? "#1f4e9c" : "#c0392b"}] 4
}
chart::note chart 5.55 5.7 "limit 10 ns"
chart::legend chart {"-40 C" #1f4e9c "85 C" #c0392b}
chart::write $chart [file join $outdir access.png]

#------------------------------------------------------------------------------
# Bitline depth at the top code against supply
#------------------------------------------------------------------------------

set chart [chart::create 560 330 "Bitline minimum at code 3, core extracted ($run)" \
    {0.9 1.37} {-320 -120} "supply (V)" "bitline minimum (mV)"]
chart::ticks chart 0.05 20 %.2f %g
chart::limit chart -150 "-150 mV"
chart::limit chart -300 "-300 mV"

set legend {}
foreach corner $corners {
    set deep {}
    set shallow {}
    foreach supply {0.95 1.32} {
        set levels {}
        foreach row [select $rows bitline] {
            lassign $row -> where value
            if {[lindex $where 0] eq $corner && [where_value $where vdd] == $supply} {
                lappend levels $value
            }
        }
        if {![llength $levels]} {
            fail "no bitline row at $corner, $supply V"
        }
        lappend deep [list $supply [tcl::mathfunc::min {*}$levels]]
        lappend shallow [list $supply [tcl::mathfunc::max {*}$levels]]
    }
    chart::line chart $deep [dict get $colour $corner]
    chart::line chart $shallow [dict get $colour $corner] 1.5 "5 3"
    chart::dots chart [concat $deep $shallow] [dict get $colour $corner]
    lappend legend $corner [dict get $colour $corner]
}

# the drawn core's own bench, at each corner's supply
set supply_of [dict create tt 1.2 sf 0.95 fs 1.32]
foreach row [select $colio colio_kick] {
    lassign $row -> where value
    chart::dots chart [list [list [dict get $supply_of $where] $value]] black 2.5
}
lappend legend "colio_kick, drawn core alone" black
chart::legend chart $legend lower-left
chart::note chart 1.05 -140 "solid: deeper bitline, dashed: shallower"
chart::write $chart [file join $outdir bitline.png]

#------------------------------------------------------------------------------
# Write flip at the trimmed code
#------------------------------------------------------------------------------

set names {}
foreach corner $corners {
    foreach supply {0.95 1.08} {
        lappend names "$corner $supply"
    }
}
set chart [chart::create 600 330 "Write flip at the trimmed code, 40 samples, core extracted ($run)" \
    {0.5 10.5} {0 1.6} "corner and supply (V)" "flip after wordline (ns)"]
chart::categories chart $names 0.2 %.1f
chart::limit chart 1.5 "limit 1.5 ns"

set index 0
foreach corner $corners {
    foreach supply {0.95 1.08} {
        incr index
        set points {}
        set sample 0
        foreach row [select $rows write] {
            lassign $row -> where value
            if {[lindex $where 0] ne $corner || [where_value $where vdd] != $supply} continue
            set shift [expr {0.3 * (($sample % 8) - 3.5) / 3.5}]
            lappend points [list [expr {$index + $shift}] $value]
            incr sample
        }
        if {$sample != 40} {
            fail "$sample write samples at $corner, $supply V, 40 expected"
        }
        chart::dots chart $points [dict get $colour $corner] 2
    }
}
chart::write $chart [file join $outdir write.png]

puts "datasheet_plots: access.png, bitline.png and write.png in $outdir"
