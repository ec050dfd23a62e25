#==============================================================================
# write.tcl    Trim search and user-cell flip per mismatch sample
#==============================================================================

#------------------------------------------------------------------------------
# Run settings
#------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "write: $message"
    exit 1
}

set t_edge        0.5e-9
set pass_fraction 0.2
set trim_row      16
set user_row      15
set max_cycles    5
set shift         0.04

proc settings {arguments} {
    global env root kit stdcell column bottom top period mode
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $env($name)]} {
            fail "cannot read $env($name)"
        }
    }

    set root    [file dirname [file dirname [file normalize [info script]]]]
    set kit     [file join $env(PDK_ROOT) ihp-sg13g2]
    set stdcell [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set column  [file join $root spice qs_bitcol.spice]

    # The sign-off supply is the bottom of the range. The trim runs at the
    # top, so the code it picks must hold over the whole range.
    set bottom $env(SIGNOFF_VDD)
    if {![string is double -strict $bottom]} {
        fail "SIGNOFF_VDD is not a number: $bottom"
    }
    if {$bottom < 1.08 - 1e-6} {
        set top    1.08
        set period 20e-9
    } else {
        set top    1.32
        set period 10e-9
    }

    # The directed case replaces the pass-gate threshold draws of the two
    # cells under test: the trim cell 40 mV strong, the user cell 40 mV weak.
    set mode [expr {[llength $arguments] ? [lindex $arguments 0] : "sample"}]
    if {$mode ni {sample directed}} {
        fail "unknown mode $mode, expected sample or directed"
    }
}

#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

# Kit cells are copied into the deck one by one, because every reset parses
# the deck again and the whole library costs a third of a second each time.
proc kit_cells {names} {
    global stdcell
    set f [open $stdcell]
    set text [read $f]
    close $f
    set out [list]
    foreach name $names {
        if {![regexp "\n(\\.subckt $name .*?\n\\.ends\[^\n\]*)" $text -> body]} {
            fail "no $name in $stdcell"
        }
        lappend out $body
    }
    return $out
}

# Bit b of the code of cycle k as a level.
proc code_bit {k b} {
    return [expr {$b ? "((c$k>=2) ? vr : 0)" : "((c$k==1 || c$k==3) ? vr : 0)"}]
}

# One level per cycle, stepping in the middle of each low clock phase.
proc staircase {levels} {
    global t_edge period
    set points "0 {[lindex $levels 0]}"
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set step [expr {$t_edge + ($k - 0.25) * $period}]
        append points " $step {[lindex $levels [expr {$k - 1}]]}"
        append points " [expr {$step + 1e-10}] {[lindex $levels $k]}"
    }
    return "pwl($points)"
}

proc netlist {} {
    global env column period t_edge trim_row user_row max_cycles
    set rows [list "Write trim search and flip"]
    lappend rows ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" ".include $column"
    lappend rows ".include [file join [file dirname $column] qs_write_drive.spice]"

    # At -40 C the off stacks leave nodes with femtoamps to settle on, and
    # some samples then find no operating point. A 1 Tohm shunt on every
    # node, far below any current in the bench, lets it converge.
    lappend rows ".option rshunt=1e12"

    # Flip times move by a quarter at the looser tolerance of the
    # whole-macro benches, so this bench keeps its own.
    lappend rows ".option reltol=1e-4"

    # only the nodes that the measures read
    set probes {}
    foreach row [list $trim_row $user_row] {
        lappend probes "v(wl$row)" "v(xcol.xc$row.q)" "v(xcol.xc$row.qb)"
    }
    lappend rows ".save [join $probes]"
    lappend rows {*}[kit_cells {sg13g2_buf_1 sg13g2_buf_2 sg13g2_nand2_1 sg13g2_or2_1}]
    lappend rows ""
    lappend rows ".param vr=1.2 tmode=1 trim=1 qt=1 qu=0"
    set data [list]
    set bit0 [list]
    set bit1 [list]
    for {set k 1} {$k <= $max_cycles} {incr k} {
        lappend rows ".param d$k=0 c$k=3"
        lappend data d$k*vr
        lappend bit0 [code_bit $k 0]
        lappend bit1 [code_bit $k 1]
    }
    lappend rows ".param period=$period t_edge=$t_edge"
    lappend rows ""

    # supply and stimulus
    lappend rows "Vdd    vdd    0 {vr}"
    lappend rows "Vclk   clk_s  0 pulse(0 {vr} {t_edge} 100p 100p {period/2-100p} {period})"
    lappend rows "Vd     d_s    0 [staircase $data]"
    lappend rows "Vc0    c0_s   0 [staircase $bit0]"
    lappend rows "Vc1    c1_s   0 [staircase $bit1]"
    lappend rows "Vtm    tm_s   0 {tmode*vr}"
    lappend rows "Vst    st_s   0 {trim*vr}"
    lappend rows "Vsu    su_s   0 {(1-trim)*vr}"
    lappend rows "Xbclk  clk    clk_s vdd 0 sg13g2_buf_2"
    lappend rows "Xbst   start  clk   vdd 0 sg13g2_buf_2"
    lappend rows "Xbd    d      d_s   vdd 0 sg13g2_buf_1"
    lappend rows "Xbc0   code0  c0_s  vdd 0 sg13g2_buf_1"
    lappend rows "Xbc1   code1  c1_s  vdd 0 sg13g2_buf_1"
    lappend rows "Xbtm   tmode  tm_s  vdd 0 sg13g2_buf_1"
    lappend rows "Xbstr  sel_t  st_s  vdd 0 sg13g2_buf_1"
    lappend rows "Xbsur  sel_u  su_s  vdd 0 sg13g2_buf_1"
    lappend rows ""

    # write control and the two row drivers; the other 15 columns and rows
    # load wen and kick in the write drive and wlw and both wordlines here
    lappend rows "Xwdr   start tmode wen_i wen kick wlw release vdd 0 qs_write_drive columns=15"
    lappend rows "Xpch   pch_n start wen_i vdd 0 sg13g2_or2_1"
    lappend rows "Xdect  wlt_n wlw sel_t vdd 0 sg13g2_nand2_1"
    lappend rows "Xdecu  wlu_n wlw sel_u vdd 0 sg13g2_nand2_1"
    lappend rows "Xwldt  wlt_n vdd wl$trim_row vdd 0 qs_wldrv"
    lappend rows "Xwldu  wlu_n vdd wl$user_row vdd 0 qs_wldrv"
    lappend rows "Xwlw   wlw   0 cparasitic c=15f"
    lappend rows "Xrt    wl$trim_row 0 cparasitic c=19f"
    lappend rows "Xru    wl$user_row 0 cparasitic c=19f"
    lappend rows ""

    # one column with its whole periphery, the trim row at the far end; the
    # sense amplifier stays idle with sae low
    set wordlines [list]
    for {set r 0} {$r < 17} {incr r} {
        lappend wordlines [expr {$r == $trim_row || $r == $user_row ? "wl$r" : 0}]
    }
    lappend rows "Xcol   bl blb [join $wordlines] vdd vss_a 0 qs_bitcol"
    lappend rows "Xvsa   vss_a pch_n vdd 0 qs_vssa"
    lappend rows "Xio    bl blb pch_n wen kick d code0 code1 0 q_n qb_n vdd vdd 0 qs_colio"
    lappend rows ""

    # Idle cells hold 0, so their node on blb, kicked in every write of a 1,
    # leaks against the kick.
    for {set r 0} {$r < 17} {incr r} {
        if {$r == $trim_row} {
            set q qt
        } elseif {$r == $user_row} {
            set q qu
        } else {
            set q 0
        }
        lappend rows ".ic v(xcol.xc$r.q)={$q*vr} v(xcol.xc$r.qb)={(1-$q)*vr}"
    }
    return $rows
}

#------------------------------------------------------------------------------
# Control blocks
#------------------------------------------------------------------------------

# Pass-gate threshold shifts of the directed case; reset drops them, so they
# follow every reset.
proc directed_shift {} {
    global mode shift trim_row user_row
    set lines [list]
    if {$mode eq "directed"} {
        foreach row [list $trim_row $user_row] value [list -$shift $shift] {
            foreach half {xl xr} {
                lappend lines "alter @n.xcol.xc$row.$half.xpg.nsg13_lv_nmos\[delvto\]=$value"
            }
        }
    }
    return $lines
}

# One transient of write cycles, each a {data code} pair, from the given
# states of the two cells under test. Unused cycles repeat the last one.
# The fixed 400 ps step ceiling keeps a shorter run an exact prefix of a
# longer one with the same cycles.
proc cycles {writes trim_state user_state stop_at} {
    global max_cycles
    set lines [list]
    for {set k 1} {$k <= $max_cycles} {incr k} {
        lassign [lindex $writes [expr {min($k, [llength $writes]) - 1}]] data code
        lappend lines "alterparam d$k = $data" "alterparam c$k = $code"
    }
    lappend lines "alterparam qt = $trim_state" "alterparam qu = $user_state" "reset"
    lappend lines {*}[directed_shift]
    lappend lines "tran 400p $stop_at 0 400p" "let points = points + length(time)"
    return $lines
}

# Close of cycle k on a row (wordline at 50 % falling) into m_close, and the
# cell's margin there: new state minus old, in volts.
proc judge {row k data supply} {
    set sign [expr {$data ? 1 : -1}]
    return [list \
        "let m_close = -1" \
        "meas tran m_close when v(wl$row)=[expr {$supply / 2}] fall=$k" \
        "if m_close lt 0" \
        "    echo \"qs: error wordline $row never closes in cycle $k\"" \
        "    quit" \
        "end" \
        "let dq = -10" \
        "let dqb = -10" \
        "meas tran dq find v(xcol.xc$row.q) at=\$&m_close" \
        "meas tran dqb find v(xcol.xc$row.qb) at=\$&m_close" \
        "if dq lt -5 or dqb lt -5" \
        "    echo \"qs: error cell $row not read at the close of cycle $k\"" \
        "    quit" \
        "end" \
        "let margin = $sign * (dq - dqb)"]
}

# Both writes of a code pass in cycles k and k+1 (a 1, then a 0).
proc judge_pair {row k supply result} {
    global pass_fraction
    set limit [expr {$pass_fraction * $supply}]
    return [concat \
        [judge $row $k 1 $supply] [list "let pass_one = margin gt $limit"] \
        [judge $row [expr {$k + 1}] 0 $supply] [list "let pass_zero = margin gt $limit"] \
        [list "let $result = pass_one and pass_zero"]]
}

# Flip time of cycle k from the wordline at 50 % to the later of the falling
# node below 10 % and the rising node above 90 %, or -1 if either is missing.
proc flip {row k data supply result} {
    global t_edge period
    set rising  [expr {$data ? "q" : "qb"}]
    set falling [expr {$data ? "qb" : "q"}]
    set from [expr {$t_edge + ($k - 1) * $period}]
    return [list \
        "let t_wl = -1" \
        "let t_fall = -1" \
        "let t_rise = -1" \
        "meas tran t_wl when v(wl$row)=[expr {0.5 * $supply}] rise=$k" \
        "meas tran t_fall when v(xcol.xc$row.$falling)=[expr {0.1 * $supply}] fall=1 td=$from" \
        "meas tran t_rise when v(xcol.xc$row.$rising)=[expr {0.9 * $supply}] rise=1 td=$from" \
        "let $result = -1" \
        "if t_wl gt 0 and t_fall gt 0 and t_rise gt 0" \
        "    let $result = t_fall - t_wl" \
        "    if t_rise gt t_fall" \
        "        let $result = t_rise - t_wl" \
        "    end" \
        "end"]
}

# The slower of the two writes of a pair, -1 if either did not flip.
proc flip_pair {row k supply result} {
    return [concat \
        [flip $row $k 1 $supply flip_one] [flip $row [expr {$k + 1}] 0 $supply flip_zero] \
        [list "let $result = flip_one" \
              "if flip_zero gt flip_one" "    let $result = flip_zero" "end" \
              "if flip_one lt 0 or flip_zero lt 0" "    let $result = -1" "end"]]
}

proc control {} {
    global top bottom period t_edge trim_row user_row mode
    set c [list ".control" "set num_threads=1"]

    # Vectors made before the first analysis live in the const plot and so
    # outlast every transient; anything made later goes with its plot.
    foreach name {points offset pass_code0 pass_code1 pass_code2 pass_code3
                  chosen trim_fail final trim_flip trim_pulse state_t stop_trim
                  user_offset stop_user stop_low pass_final pass_lower pass_lowest lowest
                  user_code lower flip_first flip_again normal_pulse} {
        lappend c "let $name = 0"
    }
    lappend c ""

    #--------------------------------------------------------------------------
    # Trim search on the trim row at the top of the range
    #--------------------------------------------------------------------------
    lappend c "alterparam vr = $top" "alterparam tmode = 1" "alterparam trim = 1"

    # complement of the first test word at code 3, then codes 0 and 1
    set stop [expr {$t_edge + 4.5 * $period + 1.5e-9}]
    lappend c {*}[cycles {{0 3} {1 0} {0 0} {1 1} {0 1}} 1 0 $stop]
    lappend c {*}[judge $trim_row 1 0 $top]
    lappend c "let offset = m_close - $t_edge"
    lappend c {*}[flip $trim_row 1 0 $top flip_complement]
    lappend c "let trim_pulse = m_close - t_wl"
    lappend c {*}[judge_pair $trim_row 2 $top pass_code0]
    lappend c {*}[judge_pair $trim_row 4 $top pass_code1]
    lappend c "let state_t = dq gt dqb"
    lappend c {*}[flip_pair $trim_row 4 $top trim_flip]
    lappend c "let chosen = -1"
    lappend c "if pass_code1" "    let chosen = 1" "end"
    lappend c "if pass_code0" "    let chosen = 0" "end"
    lappend c ""

    # codes 2 and 3 only when needed, also for the trim cell's flip there
    lappend c "let stop_trim = $t_edge + 3 * $period + offset + 1n"
    lappend c "if chosen = 1"
    lappend c {*}[cycles {{1 2} {0 2}} "\$&state_t" 0 "\$&stop_trim"]
    lappend c {*}[flip_pair $trim_row 1 $top trim_flip]
    lappend c "end"
    lappend c "if chosen lt 0"
    lappend c {*}[cycles {{1 2} {0 2} {1 3} {0 3}} "\$&state_t" 0 "\$&stop_trim"]
    lappend c {*}[judge_pair $trim_row 1 $top pass_code2]
    lappend c {*}[judge_pair $trim_row 3 $top pass_code3]
    lappend c {*}[flip_pair $trim_row 3 $top trim_flip]
    lappend c "    if pass_code3" "        let chosen = 3" "    end"
    lappend c "    if pass_code2" "        let chosen = 2" "    end"
    lappend c "end"
    lappend c "echo \"qs: trim passes by code \$&pass_code0 \$&pass_code1 \$&pass_code2 \$&pass_code3\""
    lappend c ""

    # first passing code plus one, held at 3
    lappend c "let trim_fail = chosen lt 0"
    lappend c "let final = chosen + 1"
    lappend c "if trim_fail or final gt 3" "    let final = 3" "end"
    lappend c ""

    #--------------------------------------------------------------------------
    # User cell at the bottom of the range with the normal pulse
    #--------------------------------------------------------------------------
    lappend c "alterparam vr = $bottom" "alterparam tmode = 0" "alterparam trim = 0"

    # The chosen code. The directed case runs it twice, and the same sample
    # must give exactly the same flip, which shows that alterparam and reset
    # keep the mismatch draw; the sampled runs skip the repeat for time.
    # The run lasts to the end of the second cycle, because at ss, 0.95 V the
    # normal pulse closes only with the falling clock.
    set stop [expr {$t_edge + 2 * $period}]
    foreach result [flip_names] {
        lappend c {*}[cycles {{1 $&final} {0 $&final}} 0 0 $stop]
        lappend c {*}[flip_pair $user_row 1 $bottom $result]
    }
    lappend c {*}[judge $user_row 1 1 $bottom]
    lappend c "let user_offset = m_close - $t_edge"
    lappend c "let m_open = -1" "meas tran m_open when v(wl$user_row)=[expr {$bottom / 2}] rise=1"
    lappend c "let normal_pulse = m_close - m_open"

    # Then downward, two codes a run, while the user cell still passes. Only
    # the directed case, whose user cell is the weak one against a strong trim
    # cell, looks for the lowest passing code; the samples stop at the flip.
    if {$mode eq "directed"} {
        lappend c {*}[judge_pair $user_row 1 $bottom pass_final]
        lappend c "let user_code = 4"
        lappend c "if pass_final" "    let user_code = final" "end"
        lappend c "let stop_user = $t_edge + 3 * $period + user_offset + 0.5n"
        lappend c "let lower = final"
        lappend c "while user_code = lower and lower ge 1"
        lappend c "    let lower = lower - 1"
        lappend c "    let lowest = lower - 1"
        lappend c "    let stop_low = stop_user"
        lappend c "    if lowest lt 0" "        let lowest = 0" "        let stop_low = stop_user - 2 * $period" "    end"
        lappend c {*}[cycles {{1 $&lower} {0 $&lower} {1 $&lowest} {0 $&lowest}} 0 0 "\$&stop_low"]
        lappend c {*}[judge_pair $user_row 1 $bottom pass_lower]
        lappend c "    let pass_lowest = 0"
        lappend c "    if lowest lt lower"
        lappend c {*}[judge_pair $user_row 3 $bottom pass_lowest]
        lappend c "    end"
        lappend c "    if pass_lower" "        let user_code = lower" "    end"
        lappend c "    if pass_lower and pass_lowest" "        let user_code = lowest" "        let lower = lowest" "    end"
        lappend c "end"
    }
    lappend c ""

    foreach name [result_names [expr {$mode eq "directed"}]] {
        lappend c "echo \"qs: $name = \$&$name\""
    }
    lappend c ".endc" ".end"
    return $c
}

#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

# CPU of finished children, from this process's own stat line
proc child_cpu {} {
    set f [open /proc/self/stat]
    set fields [split [string trim [lindex [split [read $f] )] 1]]]
    close $f
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

proc flip_names {} {
    global mode
    return [expr {$mode eq "directed" ? {flip_first flip_again} : {flip_first}}]
}

proc result_names {directed} {
    set names {final chosen trim_fail trim_flip flip_first trim_pulse normal_pulse points}
    if {$directed} {
        set names [linsert [linsert $names 3 user_code] 6 flip_again]
    }
    return $names
}

# The figures that the control block echoes, checked for number and
# presence, and for a flip in every place one is needed; in the directed
# case the repeated flip must equal the first.
proc parse_results {text {directed 0}} {
    if {[regexp -line {^qs: error (.*)$} $text -> reason]} {
        fail $reason
    }
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^qs: (\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "garbled $name: $value"
            }
            dict set result $name $value
        }
    }
    foreach name [result_names $directed] {
        if {![dict exists $result $name]} {
            fail "ngspice gave no $name"
        }
    }
    dict with result {
        if {$flip_first < 0 || ($directed && $flip_again < 0)} {
            fail "the user cell did not flip at code [expr {int($final)}]"
        }
        if {$directed && $flip_first != $flip_again} {
            fail "code [expr {int($final)}] run twice gave $flip_first and $flip_again s"
        }
        if {$trim_flip < 0 && !$trim_fail} {
            fail "the trim cell did not flip at code [expr {int($final)}]"
        }
    }
    return $result
}

# one simulator thread and the kit's compiled models, in the run folder
proc spiceinit {} {
    global kit
    set init [open .spiceinit w]
    puts $init "set num_threads=1"
    foreach library {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        puts $init "osdi '[file join $kit libs.tech ngspice osdi $library]'"
    }
    close $init
}

proc main {arguments} {
    global env mode
    settings $arguments

    cd $env(SIGNOFF_DIR)
    spiceinit

    set deck [open write.sp w]
    puts $deck [join [concat [netlist] [list ""] [control]] \n]
    close $deck

    set cpu_before [child_cpu]
    if {[catch {exec ngspice -b write.sp >& write.log} message]} {
        fail "ngspice failed: $message (see $env(SIGNOFF_DIR)/write.log)"
    }
    set cpu [expr {[child_cpu] - $cpu_before}]

    set log [open write.log]
    set result [parse_results [read $log] [expr {$mode eq "directed"}]]
    close $log

    dict with result {}
    puts [format "flip_ns = %.4f" [expr {$flip_first * 1e9}]]
    puts [format "code = %d" [expr {int($final)}]]
    if {$trim_flip >= 0} {
        puts [format "trim_flip_ns = %.4f" [expr {$trim_flip * 1e9}]]
    }
    if {[info exists user_code]} {
        puts [format "user_code = %d" [expr {int($user_code)}]]
    }
    puts [format "trim_fail = %d" [expr {int($trim_fail)}]]
    puts [format "trim_pulse_ns = %.4f" [expr {$trim_pulse * 1e9}]]
    puts [format "normal_pulse_ns = %.4f" [expr {$normal_pulse * 1e9}]]
    puts [format "time_points = %d" [expr {int($points)}]]
    puts [format "cpu_s = %.2f" $cpu]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
