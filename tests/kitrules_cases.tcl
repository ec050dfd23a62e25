#==============================================================================
# kitrules_cases.tcl    Small flat CIF layouts for the kit-rule tests
#==============================================================================
# usage: tclsh tests/kitrules_cases.tcl   (writes tests/cases/kitrules/)

set folder [file join [file dirname [file normalize [info script]]] cases kitrules]
file mkdir $folder

# CIF units of 0.0025 um, so every box centre on the 5 nm grid is whole
proc write_case {name layers} {
    set channel [open [file join $::folder $name.cif] w]
    puts $channel "( $name );"
    puts $channel "DS 1 1 4;"
    foreach {layer boxes} $layers {
        puts $channel "L $layer;"
        foreach box $boxes {
            lassign $box x0 y0 x1 y1
            puts $channel [format "    B %d %d %d %d;" \
                [expr {round(($x1 - $x0) * 400)}] [expr {round(($y1 - $y0) * 400)}] \
                [expr {round(($x0 + $x1) * 200)}] [expr {round(($y0 + $y1) * 200)}]]
        }
    }
    puts $channel "DF;"
    puts $channel "C 1;"
    puts $channel "End"
    close $channel
}

#------------------------------------------------------------------------------
# LU.b
#------------------------------------------------------------------------------

# a contacted p+ tie at the origin, 1 um square
set tie {DIFF {{0 0 1 1}} PSD {{-0.2 -0.2 1.2 1.2}} CONT {{0.42 0.42 0.58 0.58}}}

proc tied {args} {
    set layers $::tie
    foreach {layer boxes} $args { dict lappend layers $layer {*}$boxes }
    return $layers
}

# far edge of the N+ 19.9 and 20.1 um from the tie's edge
write_case lub_inside    [tied DIFF {{18.9 0 20.9 1}}]
write_case lub_outside   [tied DIFF {{19.1 0 21.1 1}}]

# diagonal: far corner 19.80 and 20.08 um away, but 27.8 and 28.4 um in x plus y
write_case lub_diagonal_inside  [tied DIFF {{14 14 15 15}}]
write_case lub_diagonal_outside [tied DIFF {{14.2 14.2 15.2 15.2}}]

# worst of two N+ areas 5 and 12 um out, listed in both orders
write_case lub_order_near_first [tied DIFF {{5 0 6 1} {12 0 13 1}}]
write_case lub_order_far_first  [tied DIFF {{12 0 13 1} {5 0 6 1}}]

# no tie at all, a tie without contact, and N+ far out but inside NWell
write_case lub_no_tie     {DIFF {{5 0 6 1}}}
write_case lub_uncontacted {DIFF {{0 0 1 1} {5 0 6 1}} PSD {{-0.2 -0.2 1.2 1.2}}}
write_case lub_in_well    [tied DIFF {{30 0 31 1}} NWELL {{29 -1 32 2}}]

#------------------------------------------------------------------------------
# Wide-line spacing
#------------------------------------------------------------------------------

# a vertical line WIDTH wide, a 0.2 um neighbour GAP to its right over RUN
proc beside {layer width gap run {length 0}} {
    set length [expr {max($length, $run + 1.0)}]
    set x [expr {$width + $gap}]
    list $layer [list [list 0 0 $width $length] [list $x 0.5 [expr {$x + 0.2}] [expr {0.5 + $run}]]]
}

# the same, turned: a horizontal line with the neighbour below it
proc below {layer width gap run} {
    set length [expr {$run + 1.0}]
    set y [expr {-$gap - 0.2}]
    list $layer [list [list 0 0 $length $width] [list 0.5 $y [expr {0.5 + $run}] [expr {$y + 0.2}]]]
}

# Metal1, wide above 0.3 um, 0.22 um over a run above 1 um
write_case m1_space_inside   [beside MET1 0.35 0.23 1.5]
write_case m1_space_outside  [beside MET1 0.35 0.21 1.5]
write_case m1_narrow         [beside MET1 0.29 0.21 1.5]
write_case m1_wide           [beside MET1 0.31 0.21 1.5]
write_case m1_short_run      [beside MET1 0.35 0.21 0.95]
write_case m1_long_run       [beside MET1 0.35 0.21 1.05]
write_case m1_turned_outside [below MET1 0.35 0.21 1.5]
write_case m1_turned_inside  [below MET1 0.35 0.23 1.5]

# Metal2 to Metal5, wide above 0.39 um, 0.24 um
foreach layer {MET2 MET3 MET4 MET5} {
    set name [string tolower [string map {MET m} $layer]]
    write_case ${name}_space_inside  [beside $layer 0.45 0.25 1.5]
    write_case ${name}_space_outside [beside $layer 0.45 0.23 1.5]
}
write_case m2_narrow     [beside MET2 0.38 0.23 1.5]
write_case m2_wide       [beside MET2 0.40 0.23 1.5]
write_case m2_short_run  [beside MET2 0.45 0.23 0.95]
write_case m2_long_run   [beside MET2 0.45 0.23 1.05]

# width and run past 10 um: 0.6 um
write_case m2_ten_inside     [beside MET2 10.5 0.65 11]
write_case m2_ten_outside    [beside MET2 10.5 0.55 11]
write_case m2_ten_narrow     [beside MET2 9.9 0.55 11]
write_case m2_ten_short_run  [beside MET2 10.5 0.55 9.9]
write_case m1_ten_outside    [beside MET1 10.5 0.55 11]
write_case m5_ten_outside    [beside MET5 10.5 0.55 11]

# TopMetal2, wide above 5 um, 5 um over a run above 50 um
write_case tm2_space_inside  [beside MET7 5.5 5.1 55]
write_case tm2_space_outside [beside MET7 5.5 4.9 55]
write_case tm2_narrow        [beside MET7 4.9 4.9 55]
write_case tm2_short_run     [beside MET7 5.5 4.9 49]

# TopMetal1 has no such rule here
write_case tm1_untouched     [beside MET6 5.5 0.5 55]

#------------------------------------------------------------------------------
# Inputs that must fail
#------------------------------------------------------------------------------

proc write_text {name text} {
    set channel [open [file join $::folder $name.cif] w]
    puts -nonewline $channel $text
    close $channel
}

write_text garbled_box     "DS 1 1 4;\nL MET1;\n    B 400 x 200 200;\nDF;\nC 1;\nEnd\n"
write_text polygon         "DS 1 1 4;\nL MET1;\n    P 0 0 400 0 400 400 0 400;\nDF;\nC 1;\nEnd\n"
write_text box_before_layer "DS 1 1 4;\n    B 400 400 200 200;\nDF;\nC 1;\nEnd\n"
write_text hierarchical    "DS 2 1 4;\nL MET1;\n    B 400 400 200 200;\nDF;\nDS 1 1 4;\nC 2 T 1000 0;\nDF;\nC 1;\nEnd\n"
write_text empty           ""
write_text truncated       "DS 1 1 4;\nL MET1;\n    B 400 400 200"
