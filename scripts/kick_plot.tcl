#==============================================================================
# kick_plot.tcl    Kick depth and write flip against code
#==============================================================================
# usage: tclsh scripts/kick_plot.tcl TABLE KICK.png FLIP.png RUN
#
# TABLE holds the summary lines that `signoff sim` prints for the kick_code
# bench, one a corner and supply.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require chart

proc fail {message} {
    puts stderr "kick_plot: $message"
    exit 1
}

if {[llength $argv] != 4} {
    puts stderr "usage: kick_plot.tcl TABLE KICK.png FLIP.png RUN"
    exit 2
}
lassign $argv table output flip_output run
if {![file isfile $table] || ![file readable $table]} {
    fail "no table $table"
}

#------------------------------------------------------------------------------
# Read
#------------------------------------------------------------------------------

# depth(supply,side,code) collects one figure per corner
set channel [open $table]
set number 0
set corners {}
while {[gets $channel line] >= 0} {
    incr number
    if {![regexp {^kick_code (\S+) vdd=([0-9.]+): (.*)$} $line -> corner supply figures]} {
        fail "$table line $number is not a kick_code summary"
    }
    lappend corners $corner
    foreach side {bl blb} {
        for {set code 0} {$code < 4} {incr code} {
            if {![regexp "(?:^|, )${side}_mv_code$code=(\[^,\]+)" $figures -> value]
                    || ![string is double -strict $value]} {
                fail "$table line $number has no number for $side at code $code"
            }
            lappend depth($supply,$side,$code) $value
        }
    }

    # a flip of -1 means the cell kept its data
    foreach data {0 1} {
        for {set code 0} {$code < 4} {incr code} {
            if {![regexp "(?:^|, )flip${data}_ps_code$code=(\[^,\]+)" $figures -> value]
                    || ![string is double -strict $value]} {
                fail "$table line $number has no flip for data $data at code $code"
            }
            lappend flip($supply,$code) $value
        }
    }
}
close $channel
if {![info exists depth(0.95,bl,3)] || ![info exists depth(1.32,bl,3)]} {
    fail "$table needs both 0.95 and 1.32 V"
}
set corners [lsort -unique $corners]

#------------------------------------------------------------------------------
# Draw
#------------------------------------------------------------------------------

set chart [chart::create 560 330 "Kick depth by code, core extracted, [llength $corners] corners ($run)" \
    {-0.2 3.2} {-320 20} "code" "bitline minimum (mV)"]
chart::ticks chart 1 40 %g %g
chart::limit chart -150 "-150 mV at code 3" #888888 left
chart::limit chart -300 "-300 mV at any code"

set colour [dict create 0.95 #1f4e9c 1.32 #c0392b]
puts [format "%-6s %-5s %s" supply code "deepest to shallowest of bl and blb over the corners (mV)"]
foreach supply {0.95 1.32} {
    set deep {}
    set shallow {}
    for {set code 0} {$code < 4} {incr code} {
        set low  [tcl::mathfunc::min {*}$depth($supply,bl,$code) {*}$depth($supply,blb,$code)]
        set high [tcl::mathfunc::max {*}$depth($supply,bl,$code) {*}$depth($supply,blb,$code)]
        lappend deep [list $code $low]
        lappend shallow [list $code $high]
        puts [format "%-6s %-5d %.1f to %.1f" $supply $code $low $high]
    }
    chart::line chart $deep [dict get $colour $supply]
    chart::line chart $shallow [dict get $colour $supply] 1.5 "5 3"
    chart::dots chart [concat $deep $shallow] [dict get $colour $supply]
}
chart::legend chart {"0.95 V" #1f4e9c "1.32 V" #c0392b} lower-left
chart::note chart 1.6 -10 "solid: deepest, dashed: shallowest"
if {[catch {chart::write $chart $output} message]} {
    fail $message
}

#------------------------------------------------------------------------------
# Write flip
#------------------------------------------------------------------------------

set chart [chart::create 560 330 "Write flip by code, nominal cell, core extracted, [llength $corners] corners ($run)" \
    {-0.2 3.2} {0 600} "code" "flip after wordline (ps)"]
chart::ticks chart 1 100 %g %g
puts [format "%-6s %-5s %s" supply code "fastest to slowest flip over the corners (ps)"]
foreach supply {0.95 1.32} {
    set slow {}
    set fast {}
    for {set code 0} {$code < 4} {incr code} {
        if {[tcl::mathfunc::min {*}$flip($supply,$code)] < 0} {
            puts [format "%-6s %-5d no flip at one corner" $supply $code]
            continue
        }
        set low  [tcl::mathfunc::min {*}$flip($supply,$code)]
        set high [tcl::mathfunc::max {*}$flip($supply,$code)]
        lappend slow [list $code $high]
        lappend fast [list $code $low]
        puts [format "%-6s %-5d %.0f to %.0f" $supply $code $low $high]
    }
    chart::line chart $slow [dict get $colour $supply]
    chart::line chart $fast [dict get $colour $supply] 1.5 "5 3"
    chart::dots chart [concat $slow $fast] [dict get $colour $supply]
}
chart::legend chart {"0.95 V" #1f4e9c "1.32 V" #c0392b} lower-left
chart::note chart 1.6 560 "solid: slowest, dashed: fastest"
if {[catch {chart::write $chart $flip_output} message]} {
    fail $message
}
