#==============================================================================
# model.tcl    Model parameters from block runs, model against transistors
#==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require modelfig

# write path netlist, cycles and judges of the write bench
source [file join $root bench write.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

#------------------------------------------------------------------------------
# Settings
#------------------------------------------------------------------------------

set max_cycles 9
set mode       sample
set tr         100e-12
set codes      {0 1 2 3}

# access pattern of the access bench, from cycle 2: rows preset in column 0
# with bit 0 of the bench's words, and the words each read must give
set first       2
set pattern     {{R 0} {W 3 1} {R 15} {R 10} {R 5} {R 0}}
set timed_rows  {15 10 5 0}
set words       {0 5555 5 AAAA 10 5555 15 AAAA}
set stdcells    {sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4 sg13g2_inv_1 sg13g2_nand2_1 sg13g2_or2_1}

proc model_settings {} {
    global env root kit stdcell column supply own corner
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $env($name)]} {
            fail "cannot read $env($name)"
        }
    }
    set corner $env(SIGNOFF_CORNER)
    if {![regexp {^\w+$} $corner]} {
        fail "corner name is not a word: $corner"
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd < 0.95 - 1e-6 || $vdd > 1.32 + 1e-6} {
        fail "SIGNOFF_VDD is outside both supply ranges: $vdd"
    }
    set kit     [file join $env(PDK_ROOT) ihp-sg13g2]
    set stdcell [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set column  [file join $root spice qs_bitcol.spice]
    if {![file readable $stdcell]} {
        fail "no kit cells at $stdcell"
    }

    # The corner's own range runs at the corner's supply, and the other
    # range at its slow end, because a chip that selects it may run there.
    # 1.08 V counts as the normal range, as in the access bench.
    set own [expr {$vdd < 1.08 - 1e-6}]
    if {$own} {
        set supply(0) 1.08
        set supply(1) $vdd
    } else {
        set supply(0) $vdd
        set supply(1) 0.95
    }
}

# bit 0 of row r of column 0 as the access bench presets it, the trim row 0
proc preset_bit {r} {
    global words
    if {[dict exists $words $r]} {
        return [expr {[scan [dict get $words $r] %x] & 1}]
    }
    return [expr {$r % 2 == 0 && $r < 16}]
}

proc period_of {range} {
    return [expr {$range ? 20e-9 : 10e-9}]
}

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

proc read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# One ngspice run in the bench folder; returns its log.
proc simulate {name lines} {
    global env
    set deck [open $name.sp w]
    puts $deck [join $lines \n]
    close $deck
    # warnings go apart, so they never split an echoed line
    if {[catch {exec ngspice -b $name.sp > $name.log 2> $name.err} message]} {
        fail "ngspice failed on $name: $message (see $env(SIGNOFF_DIR)/$name.log)"
    }
    return [read_text $name.log]
}

proc includes {files} {
    global env root
    set lines [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    foreach file $files {
        lappend lines ".include [file join $root spice $file.spice]"
    }
    return [concat $lines [kit_cells $::stdcells]]
}

proc echo {names} {
    return [lmap name $names {format {echo "qs: %s = $&%s"} $name $name}]
}

# A bench deck of the project under the sign-off's header and netlist: its
# title line replaced, the lines of extra added after the includes, every
# line that matches a glob of skip dropped, and map applied to the rest
# along with the project and kit roots.
proc bench_deck {file title extra map {skip {}}} {
    global env root
    set text [read_text [file join $root bench $file]]
    set lines [concat [list $title ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"] $extra]
    set map [concat $map [list {$ROOT} $root {$PDK_ROOT} $env(PDK_ROOT)]]
    foreach line [lrange [split $text \n] 1 end] {
        set dropped 0
        foreach pattern $skip {
            if {[string match $pattern $line]} { set dropped 1 }
        }
        if {!$dropped} {
            lappend lines [string map $map $line]
        }
    }
    return $lines
}

#------------------------------------------------------------------------------
# Loads of one column
#------------------------------------------------------------------------------

# Each input of one column swings alone from its idle level and back while
# its source's charge is counted. vss_a moves by a quarter of the supply,
# about as far as it rises in standby.
proc loads {} {
    global env
    set inputs {
        wl    wl0   0 1
        pch   pch_n 0 1
        wen   wen   0 1
        kick  kick  0 1
        code  code0 0 1
        sae   sae   0 1
        user  user  1 0
        rst   rst_n 1 0
        vssa  vss_a 0 0.25
    }
    set lines [list "Model loads of one column" {*}[includes {qs_bitcol qs_column}]]
    lappend lines "Vdd vdd 0 {vdd}" "Vd d 0 0" "Vc1 code1 0 0"
    set rows [list]
    for {set r 0} {$r < 17} {incr r} {
        lappend rows [expr {$r ? 0 : "wl0"}]
    }
    lappend lines "Xcol [join $rows] pch_n wen kick d code0 code1 sae user rst_n rd dout"
    lappend lines "+ vdd vdd vdd vdd vss_a 0 qs_column"
    lappend lines "Xva vss_a 0 vdd 0 qs_vssa"

    set slot 0
    set measures [list]
    set names [list]
    foreach {name node idle other} $inputs {
        set t1 [expr {1e-9 + $slot * 4e-9}]
        set t2 [expr {$t1 + 2e-9}]
        set a  "{$idle*vdd}"
        set b  "{$other*vdd}"
        lappend lines "V$name $node 0 pwl(0 $a $t1 $a [expr {$t1 + 1e-10}] $b $t2 $b [expr {$t2 + 1e-10}] $a)"
        lappend measures "meas tran q1_$name integ i(v$name) from=$t1 to=$t2"
        lappend measures "meas tran q2_$name integ i(v$name) from=$t2 to=[expr {$t2 + 2e-9}]"
        lappend measures "let c_$name = (abs(q1_$name) + abs(q2_$name)) / (2 * abs($other - $idle) * v(vdd)\[0\])"
        lappend names c_$name
        incr slot
    }
    lappend lines ".tran 10p [expr {1e-9 + $slot * 4e-9}] 0 0.1n" ".control" "run" {*}$measures
    lappend lines {*}[echo $names] ".endc" ".end"
    set result [modelfig::echoed [simulate loads $lines] $names]
    dict for {name value} $result {
        if {$value <= 0 || $value > 1e-12} {
            fail "input load $name of $value F is outside 0 to 1 pF"
        }
    }
    return $result
}

#------------------------------------------------------------------------------
# Read path: the slice with one column
#------------------------------------------------------------------------------

# Source of one pin from its level in each cycle, changing an eighth of a
# period after the falling clock edge, through a kit buffer.
proc pin {name levels} {
    set line "V$name ${name}_s 0 pwl(0 {[lindex $levels 0]*vr}"
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set from [lindex $levels [expr {$k - 1}]]
        set to   [lindex $levels $k]
        if {$to != $from} {
            append line " {($k.125)*per-tr/2} {$from*vr} {($k.125)*per+tr/2} {$to*vr}"
        }
    }
    return [list "$line)" "Xb$name $name ${name}_s vdrv 0 sg13g2_buf_1"]
}

proc slice {range loads} {
    global supply first pattern tr
    set vr  $supply($range)
    set per [period_of $range]
    set cycles [expr {$first + [llength $pattern] + 1}]

    # per-cycle levels of every pin
    foreach name {rst t_en a0 a1 a2 a3 din0 we} {
        set level($name) [lrepeat $cycles 0]
    }
    for {set k 1} {$k < $cycles} {incr k} {
        lset level(rst) $k 1
    }
    for {set k $first} {$k < $cycles} {incr k} {
        lset level(t_en) $k 1
    }
    set k $first
    set reads [list]
    foreach access $pattern {
        lassign $access kind row data
        for {set b 0} {$b < 4} {incr b} {
            lset level(a$b) $k [expr {($row >> $b) & 1}]
        }
        if {$kind eq "W"} {
            lset level(we) $k 1
            lset level(din0) $k $data
        } else {
            lappend reads $k $row
        }
        incr k
    }

    set lines [list "Model read path, range $range" \
        {*}[includes {qs_bitcol qs_column qs_replica qs_ctrl qs_decoder qs_slice}]]
    lappend lines ".param vr=$vr per=$per tr=$tr run=1"

    # supplies, each group metered
    set groups {control vdd decoder vdd_decoder footer vdd_footer column vdd_column
                cells vdd_cells output vdd_output replica vdd_replica}
    foreach {group net} $groups {
        lappend lines "Vs_$group $net 0 {vr}"
    }
    lappend lines "Vdrv vdrv 0 {vr}"

    # clock, reset, static trim port at code 3, pins
    lappend lines "Vclk clk_s 0 pulse(0 {run*vr} {per/2} {tr} {tr} {per/2-tr} {per})"
    lappend lines "Xbclk clk clk_s vdrv 0 sg13g2_buf_4"
    lappend lines {*}[pin rst_n $level(rst)] {*}[pin t_en $level(t_en)]
    foreach {name value} {t_sel 0 t_we 0 t_pat 0 tc0 1 tc1 1 dz 0} {
        lappend lines "V$name ${name}_s 0 {$value*vr}" "Xb$name $name ${name}_s vdrv 0 sg13g2_buf_1"
    }
    foreach name {a0 a1 a2 a3 din0 we} {
        lappend lines {*}[pin $name $level($name)]
    }

    set parameters [join [lmap {name value} $loads {format "%s=%.4g" $name $value}]]
    lappend lines "Xs clk rst_n a0 a1 a2 a3 din0 [lrepeat 15 dz] we dout0"
    lappend lines "+ t_sel t_en t_we t_pat tc0 tc1 rd0"
    lappend lines "+ vdd vdd_cells vdd_footer vdd_column vdd_decoder vdd_output vdd_column vdd_replica 0"
    lappend lines "+ qs_slice $parameters"
    lappend lines "Xld dl dout0 vdrv 0 sg13g2_inv_1" "Xcd dout0 0 cparasitic c=12f"

    # column 0 preset as in the access bench
    for {set r 0} {$r < 17} {incr r} {
        set q [preset_bit $r]
        lappend lines ".ic v(xs.xcol0.xcol.xc$r.q)=[expr {$q * $vr}] v(xs.xcol0.xcol.xc$r.qb)=[expr {(1 - $q) * $vr}]"
    }
    lappend lines ".tran 20p [expr {$cycles * $per}] 0 0.2n uic"

    # replica cells, which no wordline opens
    for {set r 0} {$r < 13} {incr r} {
        lappend lines ".ic v(xs.xrep.xc$r.q)=0 v(xs.xrep.xc$r.qb)=$vr"
    }

    # access of each timed read, and its bit
    set half [expr {$vr / 2}]
    set control [list ".control" "run" "let errors = 0"]
    set names [list errors]
    set timed [list]
    foreach {k row} $reads {
        set from [expr {($k + 0.5) * $per - 1e-9}]
        set end  [expr {($k + 1.5) * $per - 0.2e-9}]
        set bit  [preset_bit $row]
        lappend control "meas tran edge$k when v(clk)=$half rise=1 td=$from"
        lappend control "meas tran bit$k find v(dout0) at=$end"
        lappend control "let errors = errors + ([expr {$bit ? "bit$k lt $half" : "bit$k gt $half"}])"
        if {$row in $::timed_rows && $k > $first} {
            lappend control "meas tran dout$k when v(dout0)=$half cross=1 td=$from"
            lappend control "let read$k = dout$k - edge$k"
            lappend names read$k
            lappend timed read$k
        }
    }

    # charge of each group over each access, from just before its edge
    for {set k $first} {$k < $cycles - 1} {incr k} {
        set from [expr {($k + 0.5) * $per - 0.5e-9}]
        set to   [expr {$from + $per}]
        foreach {group net} $groups {
            lappend control "meas tran q_${group}_$k integ i(vs_$group) from=$from to=$to"
            lappend control "let e_${group}_$k = -q_${group}_$k * $vr"
            lappend names e_${group}_$k
        }
    }

    # Standby: clock stopped low and reset held, the cells at their preset
    # words and the array ground at 0 V, as an access leaves it. A plain op
    # finds the cells balanced between their states, so the operating point
    # of a short transient without uic holds them at their .ic words and
    # then lets them go. The array ground takes microseconds to rise and
    # cut the cells' leakage, which costs minutes of simulation at the cold
    # corners, so this is the standby current at its start, an upper bound.
    # The vectors of the first transient go with its plot, so they are
    # echoed first.
    lappend control {*}[echo $names] "alterparam run = 0" "reset" "tran 20p 2n"
    foreach {group net} $groups {
        lappend control "let i_$group = -vs_$group#branch\[length(time)-1\]"
        lappend names i_$group
    }
    lappend control {*}[echo [lsearch -all -inline $names i_*]] ".endc" ".end"
    lappend lines {*}$control

    set result [modelfig::echoed [simulate slice$range $lines] $names]
    if {[dict get $result errors] != 0} {
        fail "the read path gave [dict get $result errors] wrong reads in range $range"
    }

    # access, energy per read and write, standby
    set access 0.0
    foreach name $timed {
        set access [expr {max($access, [dict get $result $name])}]
    }
    set read_energy [list]
    set write_energy [list]
    set k $first
    foreach access_kind $pattern {
        set energy [dict create]
        foreach {group net} $groups {
            dict set energy $group [dict get $result e_${group}_$k]
        }
        if {[lindex $access_kind 0] eq "W"} {
            lappend write_energy [modelfig::whole_macro $energy]
        } else {
            lappend read_energy [modelfig::whole_macro $energy]
        }
        incr k
    }
    set standby [dict create]
    foreach {group net} $groups {
        dict set standby $group [dict get $result i_$group]
    }
    return [dict create \
        access_ns  [expr {$access * 1e9}] \
        read_pj    [expr {[tcl::mathop::+ {*}$read_energy] / [llength $read_energy] * 1e12}] \
        write_pj   [expr {[tcl::mathop::+ {*}$write_energy] / [llength $write_energy] * 1e12}] \
        standby_ua [expr {[modelfig::whole_macro $standby] * 1e6}]]
}

#------------------------------------------------------------------------------
# Write path: each code with the trim pulse and the user pulse
#------------------------------------------------------------------------------

# Both writes of each code, a 1 then a 0, after the complement at code 3,
# on the trim row with the trim-mode pulse, then on a user row with the
# normal pulse. The bitline minimum of each code comes from the user run.
proc write_path {range} {
    global supply period t_edge trim_row user_row codes
    set vr $supply($range)
    set period [period_of $range]
    set writes {{0 3} {1 0} {0 0} {1 1} {0 1} {1 2} {0 2} {1 3} {0 3}}

    set lines [netlist]
    lset lines 0 "Model write path, range $range"
    lappend lines ".save v(bl) v(blb)" ""

    set c [list ".control" "let points = 0"]
    foreach code $codes {
        lappend c "let trim_write$code = 0" "let user_write$code = 0" "let bitline$code = 0"
    }
    foreach {mode row qt qu stop} [list \
            trim $trim_row 1 0 [expr {$t_edge + 8.5 * $period + 1.5e-9}] \
            user $user_row 0 1 [expr {$t_edge + 9 * $period}]] {
        lappend c "alterparam vr = $vr" "alterparam tmode = [expr {$mode eq "trim"}]" \
            "alterparam trim = [expr {$mode eq "trim"}]"
        lappend c {*}[cycles $writes $qt $qu $stop]
        foreach code $codes {
            set k [expr {2 * $code + 2}]
            lappend c {*}[judge_pair $row $k $vr ${mode}_write$code]
            if {$mode eq "user"} {
                set from [expr {$t_edge + ($k - 1.5) * $period}]
                set to   [expr {$t_edge + ($k + 0.5) * $period}]
                lappend c "meas tran low_bl$code min v(bl) from=$from to=$to"
                lappend c "meas tran low_blb$code min v(blb) from=$from to=$to"
                lappend c "let bitline$code = min(low_bl$code, low_blb$code)"
            }
        }
    }
    set names [list]
    foreach code $codes {
        lappend names trim_write$code user_write$code bitline$code
    }
    lappend c {*}[echo $names] ".endc" ".end"
    set result [modelfig::echoed [simulate write$range [concat $lines $c]] $names]

    set out [dict create]
    foreach code $codes {
        dict set out trim_write_$code [expr {int([dict get $result trim_write$code])}]
        dict set out user_write_$code [expr {int([dict get $result user_write$code])}]
        dict set out bitline_mv_$code [expr {[dict get $result bitline$code] * 1e3}]
    }
    return $out
}

#------------------------------------------------------------------------------
# Sleep detector: the sleep timer bench at each range's supply
#------------------------------------------------------------------------------

proc detector {range} {
    global supply
    # At sf, -40 C, 1.08 V the detector alone stops at reltol 1e-3 with
    # timestep too small in the kit clock buffer as sleep sets; at 1e-4, as
    # make crossings runs, it goes through in a few seconds.
    set lines [bench_deck sleep_timer.sp "Model sleep delay, range $range" \
        [list ".param vr=$supply($range)" ".option reltol=1e-4"] [list {{vdd}} {{vr}}]]
    set log [simulate sleep$range $lines]
    set names {t_sleep_low_ns t_sleep_high_ns false_sleeps}
    set result [modelfig::printed $log $names]
    if {[dict get $result false_sleeps] != 0} {
        fail "the sleep detector fired with the clock running in range $range"
    }
    return [dict create sleep_low_ns [dict get $result t_sleep_low_ns] \
                        sleep_high_ns [dict get $result t_sleep_high_ns]]
}

#------------------------------------------------------------------------------
# Transistors: the access bench's deck on the whole macro
#------------------------------------------------------------------------------

proc transistors {} {
    # the extracted core comes with the netlist
    set lines [bench_deck access.sp "Model reference: access pattern on the macro" {} {} \
        [list {.include $ROOT/spice/qs_colio.spice}]]
    set log [simulate macro $lines]
    set errors [modelfig::printed $log errors]
    if {[dict get $errors errors] != 0} {
        fail "the macro read [dict get $errors errors] wrong bits"
    }
    set names [regexp -all -inline -line {^read\d+_ns} $log]
    if {[llength $names] == 0} {
        fail "the access deck printed no read time"
    }
    return [dict values [modelfig::printed $log $names]]
}

#------------------------------------------------------------------------------
# The model in Icarus
#------------------------------------------------------------------------------

proc model_run {range} {
    global root
    set sources [list [file join $root model qs_macro_model.sv] [file join $root rtl qs_trim.sv] \
        [file join $root bench model_access.sv]]
    foreach path $sources {
        if {![file readable $path]} {
            fail "missing $path"
        }
    }
    if {[catch {exec iverilog -g2012 -o model.vvp {*}$sources 2>@1} message]} {
        fail "iverilog failed\n$message"
    }
    if {[catch {exec vvp -n model.vvp +qs_params=model.params +range=$range > icarus.log 2>@1} message]} {
        fail "the model run failed: $message (see icarus.log)"
    }
    if {[catch {modelfig::model_reads [read_text icarus.log]} reads]} {
        fail $reads
    }
    return $reads
}

#------------------------------------------------------------------------------
# Parameter file
#------------------------------------------------------------------------------

# the view of the column periphery that the sign-off handed over
proc periphery {} {
    global env
    set text [read_text $env(SIGNOFF_NETLIST)]
    return [expr {[regexp -line {^\* qs_colio, extracted} $text] ? "extracted" : "schematic"}]
}

proc write_params {table} {
    global corner supply codes
    set f [open model.params w]
    puts $f "# qs_macro_model parameters at corner $corner, written by bench/model.tcl"
    puts $f "# from block runs of the read and write paths, column periphery [periphery]"
    puts $f [format "%-18s %s" corner $corner]
    foreach range {0 1} {
        puts $f [format "%-18s %.4f" supply_v_$range $supply($range)]
        puts $f [format "%-18s %.1f" period_ns_$range [expr {[period_of $range] * 1e9}]]
        foreach key {access_ns standby_ua read_pj write_pj} {
            puts $f [format "%-18s %.4f" ${key}_$range [dict get $table $range $key]]
        }
        foreach key {sleep_low_ns sleep_high_ns} {
            puts $f [format "%-18s %.1f" ${key}_$range [dict get $table $range $key]]
        }
        foreach code $codes {
            foreach key {bitline_mv trim_write user_write} {
                set value [dict get $table $range ${key}_$code]
                puts $f [format "%-18s %s" ${key}_${range}_$code \
                    [expr {$key eq "bitline_mv" ? [format %.1f $value] : $value}]]
            }
        }
    }
    close $f
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc model_main {} {
    global env own timed_rows words
    model_settings
    cd $env(SIGNOFF_DIR)
    spiceinit

    set cpu_before [child_cpu]
    set loads [loads]
    set table [dict create]
    foreach range {0 1} {
        dict set table $range [dict merge [slice $range $loads] [write_path $range] [detector $range]]
    }
    write_params $table
    set measured [transistors]

    # the model's reads after the preset and the first, untimed read
    set reads [model_run $own]
    set modelled [list]
    foreach read [lrange $reads 1 end] row $timed_rows {
        lassign $read got word access
        if {$got ne $row} {
            fail "the model read row $got where the pattern reads row $row"
        }
        if {$word ne [dict get $words $row]} {
            fail "the model read $word from row $row, expected [dict get $words $row]"
        }
        lappend modelled $access
    }
    if {[catch {modelfig::worst_error $measured $modelled} worst]} {
        fail $worst
    }

    puts [format "access_error_pct = %.2f" [lindex $worst 0]]
    puts [format "cpu_s = %.1f" [expr {[child_cpu] - $cpu_before}]]
    puts [format "access_ns = %.4f" [lindex $modelled [lindex $worst 1]]]
    puts [format "macro_access_ns = %.4f" [lindex $measured [lindex $worst 1]]]

    # the parameters as the model takes them
    foreach line [split [read_text model.params] \n] {
        if {[regexp {^(\w+_\d+)\s+(\S+)$} $line -> name value]} {
            puts "$name = $value"
        }
    }
}

if {[catch model_main message]} {
    fail $message
}
