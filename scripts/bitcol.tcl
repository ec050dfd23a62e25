#==============================================================================
# bitcol.tcl    Types out the array column netlist
#==============================================================================
# usage: tclsh scripts/bitcol.tcl > spice/qs_bitcol.spice

set rows 17
set pitch_um 2.4
set lead_um 6.0

# fF per um of bitline: shield and substrate to vss, inner track to vdd,
# the other bitline
set to_vss 0.17
set to_vdd 0.05
set across 0.02

proc segment {tag length} {
    global to_vss to_vdd across
    set out [list]
    foreach {name a b per_um} [list GL bl vss $to_vss GR blb vss $to_vss \
                                    VL bl vdd $to_vdd VR blb vdd $to_vdd X bl blb $across] {
        lappend out [format "X%-6s %-4s %-3s cparasitic c=%.3ff" $name$tag $a $b [expr {$length * $per_um}]]
    }
    return [join $out \n]
}

set wordlines [list]
for {set r 0} {$r < $rows} {incr r} {
    lappend wordlines wl$r
}

puts "*=============================================================================="
puts "* qs_bitcol.spice    One array column with estimated bitline wire"
puts "*=============================================================================="
puts "* typed out by scripts/bitcol.tcl"
puts ""
puts "* Wire estimate for a logic-rule cell $pitch_um um tall along the bitline, Metal2"
puts "* bitlines 0.2 um wide. Per um of bitline: 0.09 fF to the grounded shield"
puts "* track beside it, 0.08 fF to the substrate and the Metal1 below, $to_vdd fF to"
puts "* the cell's inner vdd track and $across fF to the other bitline. With the pass"
puts "* gates (about 2.7 fF) a bare bitline comes to about 14 fF."
puts ""
puts ".subckt qs_bitcol bl blb [join $wordlines] vdd vss_a vss"
puts ""
puts "*------------------------------------------------------------------------------"
puts "* Cells, row 0 next to the periphery, row 16 (trim row) at the far end"
puts "*------------------------------------------------------------------------------"
for {set r 0} {$r < $rows} {incr r} {
    puts [format "XC%-3d bl blb %-5s vdd vss_a vss qs_bitcell" $r wl$r]
}
puts ""
puts "*------------------------------------------------------------------------------"
puts "* Bitline wire, a $lead_um um lead from the periphery then one segment per row"
puts "*------------------------------------------------------------------------------"
puts [segment LD $lead_um]
for {set r 0} {$r < $rows} {incr r} {
    puts ""
    puts [segment $r $pitch_um]
}
puts ""
puts ".ends qs_bitcol"
