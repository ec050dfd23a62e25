#==============================================================================
# type_read_cells.tcl    Types out the sense-path leaf schematics
#==============================================================================
# usage: tclsh xschem/type_read_cells.tcl

set here [file dirname [file normalize [info script]]]

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------

# name  type  w  l  fingers  drain  gate  source  bulk  reason
set cells(qs_sa) {
    title {StrongARM sense latch, bitlines on the gates}
    ports {bl blb sae q_n qb_n vdd vss}
    devices {
        T1  n 1.50 0.13 1 tail  sae  ts    vss  {tail stack, half the first cut's: the offset row, not speed, sets it}
        T2  n 1.50 0.13 1 ts    sae  vss   vss  {second tail device, the stack cuts the off current fivefold}
        IA1 n 5.00 0.30 1 p     bl   tail  vss  {input half A1, its gate holds the bitline load that keeps the top-code kick above -300 mV}
        IB1 n 5.00 0.30 1 pb    blb  tail  vss  {input half B1, mirror of A1}
        IB2 n 5.00 0.30 1 pb    blb  tail  vss  {input half B2, drawn diagonal to B1}
        IA2 n 5.00 0.30 1 p     bl   tail  vss  {input half A2, drawn diagonal to A1; one finger, as a shared drain on p raises the offset}
        NA  n 2.40 0.50 1 q_n   qb_n p     vss  {latch nmos, long for its offset; its gate is most of the q_n load}
        NB  n 2.40 0.50 1 qb_n  q_n  pb    vss  {latch nmos, mirror}
        PA  p 1.60 0.15 1 q_n   qb_n vdd   vdd  {latch pmos, short for a quick winner recovery after the common dip}
        PB  p 1.60 0.15 1 qb_n  q_n  vdd   vdd  {latch pmos, mirror}
        RA  p 0.50 0.40 1 q_n   sae  vdd   vdd  {output precharge, kept long: a faster turn-off raises the NA offset term}
        RB  p 0.50 0.40 1 qb_n  sae  vdd   vdd  {output precharge, mirror}
        RC  p 0.60 0.13 1 p     sae  vdd   vdd  {inner precharge, also recharges the tail through the input pair}
        RD  p 0.60 0.13 1 pb    sae  vdd   vdd  {inner precharge, mirror}
        RE  p 0.40 0.13 1 qb_n  sae  q_n   vdd  {output equaliser, leaves no trace of the last decision}
    }
}

set cells(qs_dout) {
    title {Read data latch, pin latch and pin driver}
    ports {q_n qb_n user rst_n rd dout vdd vss}
    devices {
        UP1 p 0.15 0.30 1 ue_b   user   vdd  vdd  {pin enable nand, static, long channel}
        UP2 p 0.15 0.30 1 ue_b   rst_n  vdd  vdd  {pin enable nand, static, long channel}
        UN1 n 0.15 0.13 1 ue_b   user   u1   vss  {pin enable nand stack}
        UN2 n 0.15 0.13 1 u1     rst_n  vss  vss  {pin enable nand stack}
        TP  p 0.15 0.30 1 rst    rst_n  vdd  vdd  {reset inverter, static, long channel}
        TN1 n 0.15 0.13 1 rst    rst_n  t1   vss  {reset inverter stack, off in standby}
        TN2 n 0.15 0.13 1 t1     rst_n  vss  vss  {reset inverter stack, second device}
        RA1 p 0.15 0.30 1 ra     q_n    vdd  vdd  {read data nand, weak pull-up puts the trip below the common dip}
        RA2 p 0.15 0.30 1 ra     rb     vdd  vdd  {read data nand, holds the state}
        RA4 n 0.15 0.13 1 ra     rb     r1   vss  {feedback stack, off in standby in one state}
        RA5 n 0.15 0.13 1 r1     rb     r2   vss  {feedback stack, second device}
        RA3 n 0.15 0.13 1 r2     q_n    vss  vss  {at the rail, so the load on q_n does not depend on the stored bit}
        RB1 p 0.15 0.30 1 rb     qb_n   vdd  vdd  {as RA1}
        RB2 p 0.15 0.30 1 rb     ra     vdd  vdd  {as RA2}
        RB4 n 0.15 0.13 1 rb     ra     r3   vss  {as RA4}
        RB5 n 0.15 0.13 1 r3     ra     r4   vss  {as RA5}
        RB3 n 0.15 0.13 1 r4     qb_n   vss  vss  {as RA3}
        OP  p 0.30 0.30 1 rd     rb     vdd  vdd  {rd buffer, long channel for standby}
        O1N n 0.30 0.13 1 rd     rb     o1   vss  {rd buffer stack}
        O2N n 0.30 0.13 1 o1     rb     vss  vss  {rd buffer stack, second device}
        AP1 p 5.00 0.13 1 a1     ue_b   vdd  vdd  {user gate of the set pull-up, static and wide so it adds no delay}
        AP2 p 1.60 0.20 1 dout_q q_n    a1   vdd  {set pull-up, with AN1 puts the trip near vdd/4, past the common dip}
        AP3 p 0.15 0.30 1 dout_q dout_b vdd  vdd  {pin latch feedback, only holds the state}
        AN3 n 0.30 0.13 1 dout_q dout_b a3   vss  {pin latch feedback stack, off in standby in one state}
        AN5 n 0.30 0.13 1 a3     dout_b a2   vss  {pin latch feedback stack, second device}
        AN1 n 0.80 0.13 1 a2     q_n    vss  vss  {skew pull-down at the rail, keeps the load on q_n independent of dout}
        AN2 n 0.15 0.13 1 a2     ue_b   vss  vss  {holds the latch while user is low}
        AN4 n 0.30 0.13 1 dout_q rst    a4   vss  {reset clears the pin latch}
        AN6 n 0.30 0.13 1 a4     rst    vss  vss  {reset stack, off in standby}
        BP1 p 5.00 0.13 1 b1     ue_b   vdd  vdd  {as AP1}
        BP2 p 1.60 0.20 1 dout_b qb_n   b1   vdd  {reset pull-up, as AP2, drives the pin driver directly}
        BP3 p 0.15 0.30 1 dout_b dout_q vdd  vdd  {pin latch feedback, pulls dout_b up in reset}
        BN3 n 1.60 0.13 1 dout_b dout_q b3   vss  {set path into the pin driver, stacked for the standby leak}
        BN5 n 1.60 0.13 1 b3     dout_q b2   vss  {set path, second device}
        BN1 n 0.80 0.13 1 b2     qb_n   vss  vss  {as AN1}
        BN2 n 0.15 0.13 1 b2     ue_b   vss  vss  {as AN2}
        FP  p 1.60 0.20 1 dout   dout_b vdd  vdd  {pin pull-up, 15 fF, 0.2 um trades 0.14 ns for a quarter of the leak}
        FN  n 1.00 0.13 1 dout   dout_b vss  vss  {pin pull-down, 15 fF, a single device leaks less than a wide stack's gates}
    }
}

#------------------------------------------------------------------------------
# Schematic text
#------------------------------------------------------------------------------

proc label {x y flip net number} {
    return "C {devices/lab_pin.sym} $x $y 0 $flip {name=p$number lab=$net}\n"
}

proc schematic {cell spec} {
    set text "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append text "T {$cell    [dict get $spec title]} -600 -620 0 0 0.4 0.4 {}\n"
    append text "T {typed out by xschem/type_read_cells.tcl from its device table} -600 -585 0 0 0.2 0.2 {}\n"

    set number 1
    set y -560
    foreach port [dict get $spec ports] {
        append text "C {devices/iopin.sym} -600 $y 0 0 {name=p$number lab=$port}\n"
        incr number
        incr y 30
    }

    # eight devices to a column, each with its labels on the pins
    set index 0
    foreach {name type w l fingers drain gate source bulk reason} [dict get $spec devices] {
        set x [expr {($index / 8) * 700}]
        set y [expr {-520 + ($index % 8) * 150}]
        if {$type eq "n"} {
            set symbol sg13g2_pr/sg13_lv_nmos.sym
            set model sg13_lv_nmos
            set top $drain
            set bottom $source
        } else {
            set symbol sg13g2_pr/sg13_lv_pmos.sym
            set model sg13_lv_pmos
            set top $source
            set bottom $drain
        }
        append text "C {$symbol} $x $y 0 0 {name=$name\nw=${w}u\nl=${l}u\nng=$fingers\nm=1\nmodel=$model\nspiceprefix=X\n}\n"
        append text [label [expr {$x + 20}] [expr {$y - 30}] 1 $top $number]
        append text [label [expr {$x - 20}] $y 0 $gate [incr number]]
        append text [label [expr {$x + 20}] [expr {$y + 30}] 1 $bottom [incr number]]
        append text [label [expr {$x + 20}] $y 1 $bulk [incr number]]
        append text "T {$reason} [expr {$x + 80}] [expr {$y - 50}] 0 0 0.2 0.2 {}\n"
        incr number
        incr index
    }
    return $text
}

foreach cell [lsort [array names cells]] {
    set channel [open [file join $here $cell.sch] w]
    puts -nonewline $channel [schematic $cell $cells($cell)]
    close $channel
}
