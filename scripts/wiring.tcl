#==============================================================================
# wiring.tcl    Bitline and kick wiring of the extracted core
#==============================================================================
# usage: tclsh scripts/wiring.tcl [-mismatch PERCENT] CORE.spice

namespace eval wiring {}

proc wiring::fail {message} {
    return -code error -errorcode {WIRING INPUT} "wiring: $message"
}

# SPICE value in fF
proc wiring::femto {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} \
            $text -> number suffix]} {
        fail "value $text is no number"
    }
    set factor [expr {$suffix eq "" ? 1.0 : [dict get $scale [string tolower $suffix]]}]
    return [expr {$number * $factor * 1e15}]
}

# lines of the first subcircuit, continuations joined: {ports lines}
proc wiring::read_core {path} {
    if {![file readable $path]} { fail "no netlist $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { fail "continuation before any line in $path" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set ports ""
    set body {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$ports ne ""} break
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {$first eq ".ends"} {
            if {!$inside} { fail ".ends without .subckt in $path" }
            set inside 0
            break
        }
        if {$inside} { lappend body $words }
    }
    if {$ports eq ""} { fail "no .subckt in $path" }
    if {$inside} { fail "subcircuit without .ends in $path" }
    return [list $ports $body]
}

# coupling table {a,b fF} with a before b, and the MIM units {top bottom}
proc wiring::parse {path} {
    lassign [read_core $path] ports body
    set pairs [dict create]
    set units {}
    foreach words $body {
        set name [string tolower [lindex $words 0]]
        switch -glob -- $name {
            c* {
                # a trailing comment ($ **FLOATING) is Magic's own
                set fields [lindex [split [join $words " "] "\$"] 0]
                set fields [regexp -all -inline {\S+} $fields]
                if {[llength $fields] != 4} { fail "capacitor [lindex $words 0] is garbled" }
                lassign $fields -> a b value
                set value [femto $value]
                if {$a eq $b} continue
                set key [join [lsort [list $a $b]] ,]
                if {[dict exists $pairs $key]} { set value [expr {[dict get $pairs $key] + $value}] }
                dict set pairs $key $value
            }
            x* {
                if {[lsearch -exact $words cap_cmim] == 3} {
                    lappend units [lrange $words 1 2]
                }
            }
        }
    }
    return [list $ports $pairs $units]
}

proc wiring::coupling {pairs a b} {
    set key [join [lsort [list $a $b]] ,]
    return [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}]
}

proc wiring::total {pairs net} {
    set sum 0.0
    set found 0
    dict for {key value} $pairs {
        if {$net in [split $key ,]} {
            set sum [expr {$sum + $value}]
            set found 1
        }
    }
    if {!$found} { fail "net $net has no wiring" }
    return $sum
}

# mismatch of two couplings against the smaller one, in percent
proc wiring::mismatch {a b} {
    set low [expr {min($a, $b)}]
    if {$low <= 0.0} { return 100.0 }
    return [expr {100.0 * abs($a - $b) / $low}]
}

# figures in report order: {name value}
proc wiring::report {path} {
    lassign [parse $path] ports pairs units
    foreach net {bl blb pch_n kick} {
        if {$net ni $ports} { fail "port $net missing from the subcircuit" }
    }

    # a plate is the bottom net of a MIM unit whose top is on the bitline
    set plates [dict create bl {} blb {}]
    foreach unit $units {
        lassign $unit top bottom
        if {[dict exists $plates $top] && $bottom ni [dict get $plates $top]} {
            dict lappend plates $top $bottom
        }
    }

    set figures {}
    foreach net {bl blb kick} {
        lappend figures wiring_${net}_fF [total $pairs $net]
    }
    lappend figures wiring_bitline_worst_fF [expr {max([total $pairs bl], [total $pairs blb])}]

    foreach net {bl blb} {
        set pch($net) [coupling $pairs pch_n $net]
        if {![llength [dict get $plates $net]]} { fail "no MIM unit on $net" }
        set plate($net) 0.0
        foreach other [dict get $plates $net] {
            set plate($net) [expr {$plate($net) + [coupling $pairs $other $net]}]
        }
    }
    lappend figures pch_n_bl_fF $pch(bl) pch_n_blb_fF $pch(blb) \
        pch_n_mismatch_pct [mismatch $pch(bl) $pch(blb)] \
        plates_bl_fF $plate(bl) plates_blb_fF $plate(blb) \
        plates_mismatch_pct [mismatch $plate(bl) $plate(blb)]
    return $figures
}

proc wiring::main {arguments} {
    set limit ""
    if {[lindex $arguments 0] eq "-mismatch"} {
        set limit [lindex $arguments 1]
        if {![string is double -strict $limit]} {
            puts stderr "wiring: mismatch limit $limit is no number"
            return 2
        }
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 1} {
        puts stderr "usage: wiring.tcl \[-mismatch PERCENT\] CORE.spice"
        return 2
    }

    if {[catch {report [lindex $arguments 0]} figures]} {
        puts stderr $figures
        return 2
    }
    set status 0
    foreach {name value} $figures {
        puts [format "%-24s = %.3f" $name $value]
        if {$limit ne "" && [string match *_mismatch_pct $name] && $value > $limit} {
            set status 1
        }
    }
    if {$status} { puts "wiring: a coupling pair differs by more than $limit %" }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [wiring::main $argv]
}
