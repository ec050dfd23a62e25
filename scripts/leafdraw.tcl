#==============================================================================
# leafdraw.tcl    Leaf schematics from device tables
#==============================================================================
# usage: tclsh scripts/leafdraw.tcl [CELL ...]    (default: every cell below)
#
# Rows of a table: n|p NAME D G S W L REASON (bulk at vss or vdd), hn|hp for
# the thick-oxide devices, and
# c NAME PLUS MINUS W L REASON (PLUS is the top plate).

set root [file dirname [file dirname [file normalize [info script]]]]

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

proc pin {x y lab side} {
    global pin_count
    incr pin_count
    set flip [expr {$side eq "right" ? 1 : 0}]
    return "C {devices/lab_pin.sym} $x $y 0 $flip {name=p$pin_count lab=$lab}"
}

proc mos {kind name d g s w l x y} {
    set oxide [expr {[string index $kind 0] eq "h" ? "hv" : "lv"}]
    set kind [string index $kind end]
    set model sg13_${oxide}_${kind}mos
    set body [expr {$kind eq "n" ? "vss" : "vdd"}]
    set lines [list "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=$name\nw=$w\nl=$l\nng=1\nm=1\nmodel=$model\nspiceprefix=X\n}"]
    if {$kind eq "n"} {
        lappend lines [pin [expr {$x+20}] [expr {$y-30}] $d right]
        lappend lines [pin [expr {$x+20}] [expr {$y+30}] $s right]
    } else {
        lappend lines [pin [expr {$x+20}] [expr {$y-30}] $s right]
        lappend lines [pin [expr {$x+20}] [expr {$y+30}] $d right]
    }
    lappend lines [pin [expr {$x-20}] $y $g left]
    lappend lines [pin [expr {$x+20}] $y $body right]
    return $lines
}

proc cap {name plus minus w l x y} {
    set lines [list "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name\nmodel=cap_cmim\nw=$w\nl=$l\nm=1\nspiceprefix=X\n}"]
    lappend lines [pin $x [expr {$y-30}] $plus right]
    lappend lines [pin $x [expr {$y+30}] $minus right]
    return $lines
}

proc draw {cell title ports rows} {
    global root pin_count
    set pin_count 0
    set out [list "v {xschem version=3.4.8RC file_version=1.3}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend out "T {$cell    $title} -400 -480 0 0 0.4 0.4 {}"
    lappend out "T {typed out by scripts/leafdraw.tcl from its device table} -400 -445 0 0 0.2 0.2 {}"

    # ports in order
    set y -400
    foreach port $ports {
        lappend out "C {devices/iopin.sym} -400 $y 0 0 {name=p[incr pin_count] lab=$port}"
        incr y 30
    }

    # devices on a grid, three to a row
    set i 0
    foreach row $rows {
        set x [expr {($i % 3) * 560}]
        set y [expr {($i / 3) * 200}]
        set kind [lindex $row 0]
        if {$kind eq "c"} {
            lassign $row kind name plus minus w l reason
            lappend out {*}[cap $name $plus $minus $w $l $x $y]
        } else {
            lassign $row kind name d g s w l reason
            lappend out {*}[mos $kind $name $d $g $s $w $l $x $y]
        }
        lappend out "T {$reason} [expr {$x+110}] [expr {$y-40}] 0 0 0.2 0.2 {}"
        incr i
    }

    set f [open [file join $root xschem $cell.sch] w]
    puts $f [join $out \n]
    close $f
}

#------------------------------------------------------------------------------
# Precharge and equaliser
#------------------------------------------------------------------------------

set cells(qs_precharge) {
    "Bitline precharge and equaliser"
    {bl blb pch_n vdd}
    {
        {p PBL  bl  pch_n vdd 0.60u 0.13u "lifts a -0.3 V bitline of 30 fF to vdd within 2 ns at ss 0.95 V"}
        {p PBLB blb pch_n vdd 0.60u 0.13u "same as PBL, the pair stays symmetric for reads"}
        {p PEQ  bl  pch_n blb 0.30u 0.13u "equaliser, half a precharge device is enough once both rails pull"}
    }
}

#------------------------------------------------------------------------------
# Write driver
#------------------------------------------------------------------------------

set cells(qs_wdrv) {
    "Write driver with kick release"
    {bl blb d wen kick vdd vdd_sw vss}
    {
        {n NDI   d_n    d      vss   0.15u 0.13u "data inverter, minimum"}
        {p PDI   d_n    d      vdd_sw 0.30u 0.20u "0.2 um channel for leakage, d is static in standby"}
        {n NWI   wen_n  wen    vss   0.15u 0.13u "off in standby, minimum width for leakage"}
        {p PWI   wen_n  wen    vdd   0.30u 0.13u "on in standby; on vdd, so that in sleep wen_n holds both selects, go and the hold stack off"}
        {n NS0A  sel_bl d      vss   0.20u 0.13u "select of bl: d low and wen high"}
        {n NS0B  sel_bl wen_n  vss   0.20u 0.13u "parallel pull-down of the NOR"}
        {p PS0A  sel_bl wen_n  s0m   0.60u 0.30u "series pair, 0.3 um channel because wen_n holds it off in standby"}
        {p PS0B  s0m    d      vdd_sw 0.60u 0.20u "series pair"}
        {n NS1A  sel_blb d_n   vss   0.20u 0.13u "select of blb: d high and wen high"}
        {n NS1B  sel_blb wen_n vss   0.20u 0.13u "parallel pull-down of the NOR"}
        {p PS1A  sel_blb wen_n s1m   0.60u 0.30u "series pair, off in standby"}
        {p PS1B  s1m    d_n    vdd_sw 0.60u 0.20u "series pair"}
        {n NGA   go     wen_n  vss   0.30u 0.13u "go = wen and not kick"}
        {n NGB   go     kick   vss   0.60u 0.13u "kick turns the pull-downs off one gate after its edge, before ks rises; no leakage, go is low in standby"}
        {p PGA   go     wen_n  gm    1.20u 0.30u "series pair driving two pull-down gates, off in standby"}
        {p PGB   gm     kick   vdd_sw 1.20u 0.13u "series pair"}
        {n NPS0  bl     sel_bl p0m   1.20u 0.13u "stacked pull-down, 30 fF to ground in 0.4 ns at ss 0.95 V"}
        {n NPG0  p0m    go     vss   1.20u 0.13u "released by kick; two off devices in standby for leakage"}
        {n NPS1  blb    sel_blb p1m  1.20u 0.13u "as NPS0"}
        {n NPG1  p1m    go     vss   1.20u 0.13u "as NPG0"}
        {p PHW0  h0m    wen_n  vdd   0.50u 0.13u "holds the high bitline against the cell's low node; on vdd because its stack ends on the bitline"}
        {p PHS0  bl     sel_bl h0m   0.50u 0.13u "series with PHW0, on unless bl itself is written low"}
        {p PHW1  h1m    wen_n  vdd   0.50u 0.13u "as PHW0"}
        {p PHS1  blb    sel_blb h1m  0.50u 0.13u "series with PHW1, on unless blb itself is written low"}
    }
}

#------------------------------------------------------------------------------
# Boost bank
#------------------------------------------------------------------------------

set cells(qs_boost) {
    "Kick capacitor bank on both bitlines"
    {bl blb d kick code0 code1 vdd vdd_sw vss}
    {
        {n NKI   kick_n  kick    vss  0.40u 0.13u "drops kick_n, 4 fF of wiring and the ks gates, in 0.2 ns at sf 0.95 V"}
        {p PKI   kick_n  kick    vdd_sw  0.30u 0.13u "on in standby"}
        {n NDI   d_n     d       vss  0.15u 0.13u "data inverter, minimum"}
        {p PDI   d_n     d       vdd_sw  0.30u 0.20u "0.2 um channel for leakage, d is static in standby"}
        {n NK0A  ks_bl   kick_n  vss  0.20u 0.13u "ks_bl = kick and not d: bl is the low side"}
        {n NK0B  ks_bl   d       vss  0.20u 0.13u "parallel pull-down of the NOR"}
        {p PK0A  ks_bl   kick_n  k0m  1.20u 0.20u "series pair lifts ks_bl and its 5 to 7 fF of wiring in 0.15 ns at sf 0.95 V, off in standby"}
        {p PK0B  k0m     d       vdd_sw  1.20u 0.13u "series pair"}
        {n NK1A  ks_blb  kick_n  vss  0.20u 0.13u "ks_blb = kick and d: blb is the low side"}
        {n NK1B  ks_blb  d_n     vss  0.20u 0.13u "parallel pull-down of the NOR"}
        {p PK1A  ks_blb  kick_n  k1m  1.20u 0.20u "as PK0A"}
        {p PK1B  k1m     d_n     vdd_sw  1.20u 0.13u "series pair"}
        {n NA0   pa_bl   ks_bl   a0m  0.60u 0.13u "stack drops the 1-unit plate and its 6 to 7 fF of wiring to 10 % 0.15 ns before the wordline at sf 0.95 V and 0.07 ns before it at ff 1.32 V"}
        {n NA0C  a0m     code0   vss  1.20u 0.13u "code bit in the stack keeps an unselected unit at vdd, twice NA0 because it is on in standby"}
        {p PA0   pa_bl   ks_bl   vdd_sw  0.30u 0.13u "restores the plate after the wordline closes"}
        {p PA0C  pa_bl   code0   vdd_sw  0.30u 0.13u "holds an unselected plate at vdd"}
        {n NB0   pb_bl   ks_bl   b0m  0.90u 0.13u "the 2-unit plate with 7 to 9 fF of wiring, as fast as the 1-unit plate"}
        {n NB0C  b0m     code1   vss  1.80u 0.13u "code bit in the stack, twice NB0"}
        {p PB0   pb_bl   ks_bl   vdd_sw  0.60u 0.13u "restores the plate"}
        {p PB0C  pb_bl   code1   vdd_sw  0.30u 0.13u "holds an unselected plate at vdd"}
        {n NA1   pa_blb  ks_blb  a1m  0.60u 0.13u "as NA0"}
        {n NA1C  a1m     code0   vss  1.20u 0.13u "as NA0C"}
        {p PA1   pa_blb  ks_blb  vdd_sw  0.30u 0.13u "as PA0"}
        {p PA1C  pa_blb  code0   vdd_sw  0.30u 0.13u "as PA0C"}
        {n NB1   pb_blb  ks_blb  b1m  0.90u 0.13u "as NB0"}
        {n NB1C  b1m     code1   vss  1.80u 0.13u "as NB0C"}
        {p PB1   pb_blb  ks_blb  vdd_sw  0.60u 0.13u "as PB0"}
        {p PB1C  pb_blb  code1   vdd_sw  0.30u 0.13u "as PB0C"}
        {c CA0   bl      pa_bl   1.23u 1.23u "one unit, about 2.5 fF: code-3 ratio 0.18 against the finished bitline, whose sense-amplifier gates take the place of padding"}
        {c CB0A  bl      pb_bl   1.23u 1.23u "2-unit weight as two units, for matching"}
        {c CB0B  bl      pb_bl   1.23u 1.23u "second half of the 2-unit weight"}
        {c CA1   blb     pa_blb  1.23u 1.23u "as CA0"}
        {c CB1A  blb     pb_blb  1.23u 1.23u "as CB0A"}
        {c CB1B  blb     pb_blb  1.23u 1.23u "as CB0B"}
    }
}

#------------------------------------------------------------------------------
# Wordline driver
#------------------------------------------------------------------------------

set cells(qs_hold) {
    "Hold delay for asynchronous trim-bus inputs"
    {a y vdd vss}
    {
        {n N1A n1  a   m1   0.15u 0.13u "six stages outlast the clock path that closes the input latches at every corner"}
        {n N1B m1  a   vss  0.15u 0.13u "stacked minimum-length nmos, because a long one leaks more"}
        {p P1  n1  a   vdd  0.15u 0.60u "long channel sets the rise and leaks little, 0.60 ns for six stages at ff -40 C"}
        {n N2A n2  n1  m2   0.15u 0.13u "as stage 1"}
        {n N2B m2  n1  vss  0.15u 0.13u "as stage 1"}
        {p P2  n2  n1  vdd  0.15u 0.60u "as stage 1"}
        {n N3A n3  n2  m3   0.15u 0.13u "as stage 1"}
        {n N3B m3  n2  vss  0.15u 0.13u "as stage 1"}
        {p P3  n3  n2  vdd  0.15u 0.60u "as stage 1"}
        {n N4A n4  n3  m4   0.15u 0.13u "as stage 1"}
        {n N4B m4  n3  vss  0.15u 0.13u "as stage 1"}
        {p P4  n4  n3  vdd  0.15u 0.60u "as stage 1"}
        {n N5A n5  n4  m5   0.15u 0.13u "as stage 1"}
        {n N5B m5  n4  vss  0.15u 0.13u "as stage 1"}
        {p P5  n5  n4  vdd  0.15u 0.60u "as stage 1"}
        {n N6A y   n5  m6   0.15u 0.13u "as stage 1"}
        {n N6B m6  n5  vss  0.15u 0.13u "as stage 1"}
        {p P6  y   n5  vdd  0.15u 0.60u "as stage 1"}
    }
}

set cells(qs_wldrv) {
    "Wordline driver, active-low input, read close"
    {in close_n wl vdd vss}
    {
        {n N1  n1  in      vss  0.30u 0.13u "first stage, one fan-in load to the decode gate"}
        {p P1  n1  in      vdd  0.30u 0.30u "off in standby, long channel for leakage"}
        {n N2  n2  n1      m2   0.40u 0.13u "off in standby, minimum channel leaks least on lv nmos"}
        {n NC  m2  close_n vss  0.60u 0.13u "below N2, so m2 rests at vss and N2 opens the row from a grounded source"}
        {p P2  n2  n1      vdd  0.80u 0.13u "holds the row closed once the decode gate has closed"}
        {p PC  n2  close_n vdd  1.20u 0.13u "closes a read row at the trip, 0.15 ns at tt with N3"}
        {n N3  wl  n2      vss  1.20u 0.13u "closes a 20 fF row in about 50 ps at tt"}
        {p P3  wl  n2      vdd  1.40u 0.20u "the W/L of the 2.0/0.30 um it replaces at half the gate load on n2, which the close must lift; 0.3 nA more leakage"}
    }
}

set cells(qs_wlclose) {
    "Read close line of the wordline drivers"
    {trip close_n vdd vss}
    {
        {n N   close_n trip vss  4.00u 0.13u "pulls 17 close inputs and the wire, about 50 fF, in 60 ps at tt"}
        {p P   close_n trip vdd  0.40u 0.20u "small, so the inverter switches early on the rising trip; the line returns while the bitlines precharge"}
    }
}

#------------------------------------------------------------------------------
# Write pulse timer
#------------------------------------------------------------------------------

set cells(qs_wtimer) {
    "Self-timed write sequence: wen, kick, wordline"
    {start tmode wen kick wlw release vdd vss}
    {
        {n NSI  start_n start vss 0.15u 0.13u "fast inverse of start for the power-up hold"}
        {p PSI  start_n start vdd 0.30u 0.13u "fast inverse of start for the power-up hold"}
        {n NA1  a1   start na1m 0.15u 0.13u "kick delay, starved fall by a stack of minimum nmos, so it tracks the pull-down of the bitline"}
        {n NA1B na1m start vss  0.15u 0.13u "second device of the stack"}
        {p PA1  a1   start vdd  0.30u 0.13u "fast reset, so a1 is at rest before start after a wake-up"}
        {c CA1  a1   vss   2.40u 2.40u "about 9.1 fF: kick waits until the low bitline has settled at ground through the control's drivers"}
        {n NA2  a2   a1    vss  0.15u 0.50u "kick delay"}
        {p PA2H a2m  start_n vdd 0.30u 0.13u "holds a2 low while start is low, so the chain comes up with the rail at rest and fires no false kick"}
        {p PA2  a2   a1    a2m  0.30u 0.50u "kick delay"}
        {c CA2  a2   vss   1.14u 1.14u "kick delay load"}
        {n NA3  a3   a2    na3m 0.15u 0.13u "kick delay, starved fall by a stack of minimum nmos"}
        {n NA3B na3m a2    vss  0.15u 0.13u "second device of the stack"}
        {p PA3  a3   a2    vdd  0.30u 0.13u "fast rise, so kick falls early after start"}
        {c CA3  a3   vss   2.40u 2.40u "kick delay load, as CA1"}
        {n NA4  a4   a3    vss  0.30u 0.13u "fast fall, so kick falls early after start"}
        {p PA4H a4m  start_n vdd 0.30u 0.13u "holds a4 low while start is low, as PA2H"}
        {p PA4  a4   a3    a4m  0.30u 0.50u "kick delay, starved rise"}
        {c CA4  a4   vss   1.14u 1.14u "kick delay load"}
        {n NK1  k1   a4    vss  0.30u 0.13u "kick buffer"}
        {p PK1  k1   a4    vdd  0.60u 0.13u "kick buffer"}
        {n NK2  kick k1    vss  1.00u 0.13u "kick output to the control's kick driver"}
        {p PK2  kick k1    vdd  2.60u 0.20u "kick output, 0.2 um channel because it is off in standby"}
        {n ND1  d1   k1    vss  0.15u 0.13u "wordline delay after kick"}
        {p PD1H d1m  start_n vdd 0.30u 0.13u "holds d1 low while start is low, as PA2H"}
        {p PD1  d1   k1    d1m  0.30u 0.13u "wordline delay after kick"}
        {n ND2  d2   d1    nd2m 0.15u 0.13u "wordline delay, starved fall by a stack of minimum nmos, as the plates fall through nmos"}
        {n ND2B nd2m d1    vss  0.15u 0.13u "second device of the stack"}
        {p PD2  d2   d1    vdd  0.30u 0.13u "fast reset"}
        {c CD2  d2   vss   3.00u 3.00u "about 14 fF: the wordline opens after the plates of the kicked bank have fallen"}
        {n ND3  d3   d2    vss  0.30u 0.13u "kick as the columns see it, for the wordline gate and the trim tap"}
        {p PD3H d3m  start_n vdd 0.60u 0.13u "holds d3 low while start is low, so no wordline opens before kick after a wake-up"}
        {p PD3  d3   d2    d3m  0.60u 0.13u "kick as the columns see it"}
        {n NB1  release d2 vss 0.30u 0.13u "pulse delay, fast reset"}
        {p PB1  release d2 vdd 0.15u 1.00u "pulse delay, starved rise, and the end of a write held past the falling clock"}
        {c CB1  release vss 1.90u 1.90u "about 5.7 fF: normal pulse 3.2 to 3.3 ns at ff 1.08 V in the write bench"}
        {n NB2  b2   release nb2m 0.15u 0.13u "pulse delay, starved fall by a stack of minimum nmos"}
        {n NB2B nb2m release nb2n 0.15u 0.13u "second device of the stack"}
        {n NB2C nb2n release vss 0.15u 0.13u "third device of the stack"}
        {p PB2  b2   release vdd 0.30u 0.13u "pulse delay, fast reset"}
        {c CB2  b2   vss   1.90u 1.90u "pulse delay load"}
        {n NB3  b3   b2    vss  0.30u 0.13u "pulse delay, fast reset"}
        {p PB3  b3   b2    vdd  0.15u 1.00u "pulse delay, starved rise"}
        {c CB3  b3   vss   1.90u 1.90u "pulse delay load"}
        {n NB4  b4   b3    nb4m 0.15u 0.13u "as NB2"}
        {n NB4B nb4m b3    nb4n 0.15u 0.13u "as NB2B"}
        {n NB4C nb4n b3    vss  0.15u 0.13u "as NB2C"}
        {p PB4  b4   b3    vdd  0.30u 0.13u "pulse delay, fast reset"}
        {c CB4  b4   vss   1.90u 1.90u "pulse delay load"}
        {n NB5  b5   b4    vss  0.30u 0.13u "pulse delay, fast reset"}
        {p PB5  b5   b4    vdd  0.15u 1.00u "pulse delay, starved rise"}
        {c CB5  b5   vss   1.90u 1.90u "pulse delay load"}
        {n NTR  tr_n d3    ntrm 0.15u 0.13u "trim delay, starved nmos stack so the pulse stretches with the slow write at sf"}
        {n NTRB ntrm d3    vss  0.15u 0.13u "second device of the stack"}
        {p PTR  tr_n d3    vdd  0.30u 0.13u "fast reset when kick falls"}
        {c CTR  tr_n vss   2.60u 2.60u "about 10.6 fF: trim pulse 0.18 ns at ff 1.08 V to 0.73 ns at ss 0.95 V"}
        {n NTI  tr   tr_n  vss  0.30u 0.13u "squares the slow trim edge"}
        {p PTI  tr   tr_n  vdd  0.80u 0.20u "squares the slow trim edge, off in standby"}
        {n NDT  dn1  tmode vss  0.30u 0.13u "trim tap enable"}
        {n NDS  done_n tr  dn1  0.30u 0.13u "trim tap ends the short pulse"}
        {n NDL  done_n b5  vss  0.30u 0.13u "normal tap ends the pulse after five stages"}
        {p PDL  dpm  b5    vdd  0.60u 0.13u "series with the trim pair"}
        {p PDT  done_n tmode dpm 0.60u 0.13u "trim pair"}
        {p PDS  done_n tr  dpm  0.60u 0.13u "trim pair"}
        {n NW1  wlw_n start w1m 0.60u 0.13u "wordline enable gate, three-high stack"}
        {n NW2  w1m  d3    w2m  0.60u 0.13u "wordline enable gate"}
        {n NW3  w2m  done_n vss 0.60u 0.13u "wordline enable gate"}
        {p PW1  wlw_n start vdd 0.30u 0.13u "wordline enable gate"}
        {p PW2  wlw_n d3    vdd 0.30u 0.13u "wordline enable gate"}
        {p PW3  wlw_n done_n vdd 0.30u 0.20u "wordline enable gate, off in standby"}
        {n NWO  wlw  wlw_n vss  0.60u 0.13u "drives the final decode gates of 17 rows"}
        {p PWO  wlw  wlw_n vdd  1.60u 0.20u "drives the final decode gates of 17 rows, off in standby"}
        {n NE1  wen_n start vss 0.30u 0.13u "wen stays up until kick falls"}
        {n NE2  wen_n kick vss  0.30u 0.13u "parallel pull-down of the NOR"}
        {p PE1  wen_n start e1m 0.60u 0.13u "series pair"}
        {p PE2  e1m  kick  vdd  0.60u 0.13u "series pair"}
        {n NEO  wen  wen_n vss  0.60u 0.13u "wen drives 16 columns"}
        {p PEO  wen  wen_n vdd  1.60u 0.20u "wen drives 16 columns, off in standby"}
    }
}

#------------------------------------------------------------------------------
# Array ground switch, one slice per column
#------------------------------------------------------------------------------

set cells(qs_vssa) {
    "Array ground footer and clamp, one column"
    {vss_a act vdd vss}
    {
        {n NI1  act_n  act    vss   0.20u 0.13u "local buffer, so act carries light loads, single because a stack turns the footer on too late at ss -40 C"}
        {p PI1  act_n  act    vdd   0.30u 0.20u "on in standby"}
        {n NI2  foot   act_n  vss   0.30u 0.13u "holds the footer off in standby"}
        {p PI2  foot   act_n  vdd   1.50u 0.20u "vss_a from 0.43 V to 70 mV by the wordline's 10 % point at ss -40 C 1.08 V, 0.2 um channel for leakage"}
        {n NF1  vss_a  foot   fm    4.00u 0.13u "footer stack, carries the read currents of about 1.2 cells"}
        {n NF2  fm     foot   vss   4.00u 0.13u "two off devices in standby, a fifth of the leakage of one"}
        {n NC1  vss_a  vss_a  cm    0.15u 0.13u "clamp: two diodes in series hold vss_a near 0.27 V at ff 85 C"}
        {n NC2  cm     cm     vss   0.15u 0.13u "second clamp diode"}
    }
}

#------------------------------------------------------------------------------
# Clock-stop detector
#------------------------------------------------------------------------------

set cells(qs_sleep) {
    "Clock-stop detector, raises sleep after t_sleep"
    {clk sleep vdd vss}
    {
        {n NC   ck_n   clk    vss   0.30u 0.13u "clock input, drops the gates of the wide rising-edge pair"}
        {p PC   ck_n   clk    vdd   0.30u 0.20u "clock input, 0.2 um channel for leakage"}
        {n ND1  e1     ck_n   vss   0.15u 0.13u "edge delay"}
        {p PD1  e1     ck_n   vdd   0.30u 0.20u "edge delay"}
        {n ND2  e2     e1     e2m   0.15u 0.13u "starved edge delay, a stack of minimum nmos in place of one long device that leaks more"}
        {n ND2B e2m    e1     e2n   0.15u 0.13u "second device of the stack"}
        {n ND2C e2n    e1     vss   0.15u 0.13u "third device of the stack"}
        {p PD2  e2     e1     vdd   0.15u 4.00u "starved edge delay"}
        {c CD2  e2     vss    2.60u 2.60u "edge delay load, about 10 fF: a 2 ns restart pulse at ss -40 C 0.95 V"}
        {n ND3  ckd    e2     vss   0.15u 0.13u "delayed clock"}
        {p PD3  ckd    e2     vdd   0.30u 0.20u "delayed clock"}
        {n ND4  ckd_n  ckd    vss   0.15u 0.13u "delayed clock, inverted"}
        {p PD4  ckd_n  ckd    vdd   0.30u 0.20u "delayed clock, inverted"}
        {p PRA  t      ck_n   ram   4.80u 0.30u "rising edge: clk high while the delayed clock is still low; wide, because the wake-up edge waits for the timer to pass the sense"}
        {p PRB  ram    ckd    vdd   4.80u 0.30u "series pair, one of the two is off in sleep and leaks into NFB, so 0.3 um channels"}
        {p PFA  t      clk    fam   2.40u 0.30u "falling edge: clk low while the delayed clock is still high"}
        {p PFB  fam    ckd_n  vdd   2.40u 0.30u "series pair"}
        {c CT   t      vss    6.00u 6.00u "timer capacitor, about 54 fF, small enough that one restart pulse fills it at ss -40 C"}
        {n NT1  t      sink  t1    0.15u 10.0u "timer sink, fourteen long devices in series center t_sleep near 0.6 us; off in sleep so their gates draw nothing"}
        {n NT2  t1     sink  t2    0.15u 10.0u "timer sink"}
        {n NT3  t2     sink  t3    0.15u 10.0u "timer sink"}
        {n NT4  t3     sink  t4    0.15u 10.0u "timer sink"}
        {n NT5  t4     sink  t5    0.15u 10.0u "timer sink"}
        {n NT6  t5     sink  t6    0.15u 10.0u "timer sink"}
        {n NT7  t6     sink  t7    0.15u 10.0u "timer sink"}
        {n NT8  t7     sink  t8    0.15u 10.0u "timer sink"}
        {n NT9  t8     sink  t9    0.15u 10.0u "timer sink"}
        {n NT10 t9     sink  t10   0.15u 10.0u "timer sink"}
        {n NT11 t10    sink  t11   0.15u 10.0u "timer sink"}
        {n NT12 t11    sink  t12   0.15u 10.0u "timer sink"}
        {n NT13 t12    sink  t13   0.15u 10.0u "timer sink"}
        {n NT14 t13    sink  vss   0.15u 10.0u "timer sink"}
        {n NS1  s1     t      vss   0.30u 0.13u "timer sense, quick on the wake-up edge"}
        {p PS1  s1     t      vdd   0.15u 0.50u "timer sense, long for leakage; its crowbar on the slow ramp flows once per stop"}
        {n NFB  t      s1     vss   0.15u 1.00u "snaps the timer to ground once sleep is set; weaker than the restart pairs"}
        {n NG   sink   s1     vss   0.15u 0.13u "sink gate, apart from sleep_n to keep its 100 fF off the wake-up path"}
        {p PG   sink   s1     vdd   0.30u 0.20u "sink gate"}
        {n NS2  sleep_n s1    vss   0.15u 0.13u "squares the sense output"}
        {p PS2  sleep_n s1    vdd   0.30u 0.20u "squares the sense output"}
        {n NS3  sleep  sleep_n vss  0.30u 0.13u "sleep output, one buffer load"}
        {p PS3  sleep  sleep_n vdd  0.60u 0.20u "sleep output, on in sleep"}
    }
}

#------------------------------------------------------------------------------
# Periphery header
#------------------------------------------------------------------------------

set cells(qs_swhdr) {
    "Switched periphery header, driver, decap and rail detector"
    {sleep good vdd_sw vsup vdd vss}
    {
        {n  NI   sl_n  sleep  vss   0.30u 0.13u "header driver input"}
        {p  PI   sl_n  sleep  vdd   1.50u 0.20u "lifts the 24 um of NG gates on the wake-up path, off in sleep, 0.2 um channel for leakage"}
        {n  NG1  hg    sl_n   gm    12.0u 0.13u "hg at half supply 0.84 ns after sleep falls, six slices, ss -40 C 0.95 V"}
        {n  NG2  gm    sl_n   vss   12.0u 0.13u "stack of two, off in sleep, a fifth of the leakage of one"}
        {p  PG   hg    sl_n   vdd   2.00u 0.20u "turns the header off, not timed"}
        {hp H1   vdd_sw hg    vsup  60.0u 0.45u "thick oxide, 360 um in all: 0.5 nA off per slice at ff 85 C, 125 uA on per slice at ss -40 C 0.95 V"}
        {hp H2   vdd_sw hg    vsup  60.0u 0.45u "second slice"}
        {hp H3   vdd_sw hg    vsup  60.0u 0.45u "third slice"}
        {hp H4   vdd_sw hg    vsup  60.0u 0.45u "fourth slice"}
        {hp H5   vdd_sw hg    vsup  60.0u 0.45u "fifth slice: with six the rail is good 5.7 ns after the wake-up edge at ss -40 C 0.95 V, against 7.4 with four"}
        {hp H6   vdd_sw hg    vsup  60.0u 0.45u "sixth slice"}
        {n  NR   vdd_sw sleep vss   0.15u 2.00u "takes the rail to 0 V within microseconds of sleep, so the rail detector draws no crowbar current; weak, as a fast pull-down stalls the simulator at sleep entry"}
        {n  CD1  vss   vdd_sw vss   20.0u 3.00u "decap, about 0.5 pF each, holds the rail at the kick; its gate leaks only while awake"}
        {n  CD2  vss   vdd_sw vss   20.0u 3.00u "decap"}
        {p  DP   vlow  vdd_sw vdd   1.00u 0.13u "strong pull-up puts the trip near 0.6 vdd"}
        {n  DN1  vlow  vdd_sw dm    0.15u 0.13u "weak stacked pull-down, short for leakage"}
        {n  DN2  dm    vdd_sw vss   0.15u 0.13u "second of the stack"}
        {p  GP   good  vlow   vdd   0.30u 0.30u "off in sleep, long for leakage"}
        {n  GN   good  vlow   vss   0.30u 0.13u "rail good"}
    }
}

set cells(qs_clamp) {
    "Always-on clamp of a line from the switched rail"
    {y hold vss}
    {
        {n N    y      hold   vss   0.60u 0.13u "holds a line low against its unpowered driver while the rail comes up; off while awake"}
    }
}

#------------------------------------------------------------------------------
# Trim logic supply gate
#------------------------------------------------------------------------------

set cells(qs_tgate) {
    "Trim logic header, decap and supply detector"
    {pwr_n vddt vgood vdd vss}
    {
        {hp HDR  vddt pwr_n vdd  80u   0.45u "thick oxide, 0.9 nA off at ff 85 C; 30 mV drop at the logic's 90 uA, ss -40 C"}
        {n  CD1  vss  vddt  vss  40u   3.0u  "decap, 4 pF in all holds the clock-edge dip near 0.1 V"}
        {n  CD2  vss  vddt  vss  40u   3.0u  "decap"}
        {n  CD3  vss  vddt  vss  40u   3.0u  "decap"}
        {n  CD4  vss  vddt  vss  40u   3.0u  "decap"}
        {p  DP   vlow vddt  vdd  1.00u 0.13u "strong pull-up puts the trip near 0.6 vdd"}
        {n  DN1  vlow vddt  dm   0.15u 0.13u "weak stacked pull-down, short for leakage"}
        {n  DN2  dm   vddt  vss  0.15u 0.13u "second of the stack"}
        {p  GP   vgood vlow vdd  0.30u 0.30u "off while the logic is down, long for leakage"}
        {n  GN   vgood vlow vss  0.30u 0.13u "output stage"}
    }
}

#------------------------------------------------------------------------------
# Sense amplifier
#------------------------------------------------------------------------------

set cells(qs_sa) {
    "StrongARM sense latch, bitlines on the gates"
    {bl blb sae q_n qb_n vdd vss}
    {
        {n T1  tail sae  ts   1.50u 0.13u "tail stack, half the first cut's: the offset row, not speed, sets it"}
        {n T2  ts   sae  vss  1.50u 0.13u "second tail device, the stack cuts the off current fivefold"}
        {n IA1 p    bl   tail 5.00u 0.30u "input half A1, its gate holds the bitline load that keeps the top-code kick above -300 mV"}
        {n IB1 pb   blb  tail 5.00u 0.30u "input half B1, mirror of A1"}
        {n IB2 pb   blb  tail 5.00u 0.30u "input half B2, beside B1 in the common-centroid row A1 B1 B2 A2"}
        {n IA2 p    bl   tail 5.00u 0.30u "input half A2, at the far end of that row from A1; one finger, as a shared drain on p raises the offset"}
        {n NA  q_n  qb_n p    2.40u 0.50u "latch nmos, long for its offset; its gate is most of the q_n load"}
        {n NB  qb_n q_n  pb   2.40u 0.50u "latch nmos, mirror"}
        {p PA  q_n  qb_n vdd  1.60u 0.15u "latch pmos, short for a quick winner recovery after the common dip"}
        {p PB  qb_n q_n  vdd  1.60u 0.15u "latch pmos, mirror"}
        {p RA  q_n  sae  vdd  0.50u 0.40u "output precharge, kept long: a faster turn-off raises the NA offset term"}
        {p RB  qb_n sae  vdd  0.50u 0.40u "output precharge, mirror"}
        {p RC  p    sae  vdd  0.60u 0.13u "inner precharge, also recharges the tail through the input pair"}
        {p RD  pb   sae  vdd  0.60u 0.13u "inner precharge, mirror"}
        {p RE  qb_n sae  q_n  0.40u 0.13u "output equaliser, leaves no trace of the last decision"}
    }
}

#------------------------------------------------------------------------------
# Replica sense inverter
#------------------------------------------------------------------------------

set cells(qs_rsense) {
    "Replica sense inverter, skewed to trip high, and trip buffer"
    {rbl trip vdd vss}
    {
        {p MP1 s1   rbl vdd 1.50u 0.20u "skewed first stage, loaded by one small gate so it follows rbl; 0.2 um for the standby leak"}
        {n MN1 s1   rbl vss 0.15u 0.13u "minimum, so the pull-up sets the trip point"}
        {p MP2 s2   s1  vdd 0.30u 0.20u "off while tripped"}
        {n MN2 s2   s1  vss 0.60u 0.13u "fast fall once s1 rises"}
        {p MP3 trip s2  vdd 3.20u 0.20u "lifts trip, with eight sae drivers, the close gate and 6 fF of wire, in 60 ps at tt"}
        {n MN3 trip s2  vss 0.40u 0.13u "returns trip at precharge, no timing depends on it"}
    }
}

#------------------------------------------------------------------------------
# Read data and pin latches, pin driver
#------------------------------------------------------------------------------

set cells(qs_dout) {
    "Read data latch, pin latch and pin driver"
    {q_n qb_n user rst_n rd dout vdd vss}
    {
        {p UP1 ue_b   user   vdd 0.15u 0.30u "pin enable nand, static, long channel"}
        {p UP2 ue_b   rst_n  vdd 0.15u 0.30u "pin enable nand, static, long channel"}
        {n UN1 ue_b   user   u1  0.15u 0.13u "pin enable nand stack"}
        {n UN2 u1     rst_n  vss 0.15u 0.13u "pin enable nand stack"}
        {p TP  rst    rst_n  vdd 0.15u 0.30u "reset inverter, static, long channel"}
        {n TN1 rst    rst_n  t1  0.15u 0.13u "reset inverter stack, off in standby"}
        {n TN2 t1     rst_n  vss 0.15u 0.13u "reset inverter stack, second device"}
        {p RA1 ra     q_n    vdd 0.15u 0.30u "read data nand, weak pull-up puts the trip below the common dip"}
        {p RA2 ra     rb     vdd 0.15u 0.30u "read data nand, holds the state"}
        {n RA4 ra     rb     r1  0.15u 0.13u "feedback stack, off in standby in one state"}
        {n RA5 r1     rb     r2  0.15u 0.13u "feedback stack, second device"}
        {n RA3 r2     q_n    vss 0.15u 0.13u "at the rail, so the load on q_n does not depend on the stored bit"}
        {p RB1 rb     qb_n   vdd 0.15u 0.30u "as RA1"}
        {p RB2 rb     ra     vdd 0.15u 0.30u "as RA2"}
        {n RB4 rb     ra     r3  0.15u 0.13u "as RA4"}
        {n RB5 r3     ra     r4  0.15u 0.13u "as RA5"}
        {n RB3 r4     qb_n   vss 0.15u 0.13u "as RA3"}
        {p OP  rd     rb     vdd 0.30u 0.30u "rd buffer, long channel for standby"}
        {n O1N rd     rb     o1  0.30u 0.13u "rd buffer stack"}
        {n O2N o1     rb     vss 0.30u 0.13u "rd buffer stack, second device"}
        {p AP1 a1     ue_b   vdd 5.00u 0.13u "user gate of the set pull-up, static and wide so it adds no delay"}
        {p AP2 dout_q q_n    a1  1.60u 0.20u "set pull-up, with AN1 puts the trip near vdd/4, past the common dip"}
        {p AP3 dout_q dout_b vdd 0.15u 0.30u "pin latch feedback, only holds the state"}
        {n AN3 dout_q dout_b a3  0.30u 0.13u "pin latch feedback stack, off in standby in one state"}
        {n AN5 a3     dout_b a2  0.30u 0.13u "pin latch feedback stack, second device"}
        {n AN1 a2     q_n    vss 0.80u 0.13u "skew pull-down at the rail, keeps the load on q_n independent of dout"}
        {n AN2 a2     ue_b   vss 0.15u 0.13u "holds the latch while user is low"}
        {n AN4 dout_q rst    a4  0.30u 0.13u "reset clears the pin latch"}
        {n AN6 a4     rst    vss 0.30u 0.13u "reset stack, off in standby"}
        {p BP1 b1     ue_b   vdd 5.00u 0.13u "as AP1"}
        {p BP2 dout_b qb_n   b1  1.60u 0.20u "reset pull-up, as AP2, drives the pin driver directly"}
        {p BP3 dout_b dout_q vdd 0.15u 0.30u "pin latch feedback, pulls dout_b up in reset"}
        {n BN3 dout_b dout_q b3  1.60u 0.13u "set path into the pin driver, stacked for the standby leak"}
        {n BN5 b3     dout_q b2  1.60u 0.13u "set path, second device"}
        {n BN1 b2     qb_n   vss 0.80u 0.13u "as AN1"}
        {n BN2 b2     ue_b   vss 0.15u 0.13u "as AN2"}
        {p FP  dout   dout_b vdd 1.60u 0.20u "pin pull-up, 15 fF, 0.2 um trades 0.14 ns for a quarter of the leak"}
        {n FN  dout   dout_b vss 1.00u 0.13u "pin pull-down, 15 fF, a single device leaks less than a wide stack's gates"}
    }
}

#------------------------------------------------------------------------------
# Input latch with the trim mux folded in
#------------------------------------------------------------------------------

set cells(qs_mlatch) {
    "Input latch of two sources, transparent while en is high"
    {du dt sel sel_n en q vdd vss}
    {
        {n NE   en_n  en    vss  0.15u 0.13u "local enable inverter, as in qs_latch"}
        {p PE   en_n  en    vdd  0.20u 0.20u "as in qs_latch"}
        {p PUD  pu1   du    vdd  0.30u 0.20u "pin source, clocked inverter of three in series"}
        {p PUS  pu2   sel   pu1  0.30u 0.20u "open while sel is low"}
        {p PUE  x     en_n  pu2  0.30u 0.20u "clock device next to the storage node"}
        {n NUE  x     en    nu2  0.20u 0.13u "clock device next to the storage node"}
        {n NUS  nu2   sel_n nu1  0.20u 0.13u "open while sel is low"}
        {n NUD  nu1   du    vss  0.20u 0.13u "pin source"}
        {p PTD  pt1   dt    vdd  0.30u 0.20u "trim source, a mirror of the pin stack"}
        {p PTS  pt2   sel_n pt1  0.30u 0.20u "open while sel is high"}
        {p PTE  x     en_n  pt2  0.30u 0.20u "as PUE"}
        {n NTE  x     en    nt2  0.20u 0.13u "as NUE"}
        {n NTS  nt2   sel   nt1  0.20u 0.13u "open while sel is high"}
        {n NTD  nt1   dt    vss  0.20u 0.13u "trim source"}
        {p PQ   q     x     vdd  0.30u 0.20u "storage and output inverter, as in qs_latch"}
        {n NQ   q     x     vss  0.20u 0.13u "as in qs_latch"}
        {p PF   pf    q     vdd  0.15u 0.30u "feedback clocked inverter, weaker"}
        {p PFE  x     en    pf   0.15u 0.30u "feedback holds x while en is low"}
        {n NFE  x     en_n  nf   0.15u 0.13u "feedback clock device"}
        {n NF   nf    q     vss  0.15u 0.13u "feedback"}
    }
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

set wanted [expr {[llength $argv] ? $argv : [lsort [array names cells]]}]
foreach cell $wanted {
    if {![info exists cells($cell)]} {
        puts stderr "leafdraw: no table for $cell"
        exit 1
    }
    lassign $cells($cell) title ports rows
    draw $cell $title $ports $rows
}
