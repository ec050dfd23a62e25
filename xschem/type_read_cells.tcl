#==============================================================================
# type_read_cells.tcl    Types out the sense-path leaf schematics
#==============================================================================
# usage: tclsh xschem/type_read_cells.tcl

set here [file dirname [file normalize [info script]]]

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------

# name  type  w  l  drain  gate  source  bulk  reason
set cells(qs_sa) {
    title {StrongARM sense latch, bitlines on the gates}
    ports {bl blb sae q_n qb_n vdd vss}
    devices {
        T1  n 1.00 0.13 tail  sae  ts    vss  {tail stack, 0.41 ns resolution at ss, 1.08 V, 80 mV input}
        T2  n 1.00 0.13 ts    sae  vss   vss  {second tail device, stacked so the standby leak stays near 0.4 nA}
        IA1 n 2.40 0.35 p     bl   tail  vss  {input half A1, 1.7 um2 a side, the gain over the latch sets the offset}
        IB1 n 2.40 0.35 pb    blb  tail  vss  {input half B1, mirror of A1}
        IB2 n 2.40 0.35 pb    blb  tail  vss  {input half B2, drawn diagonal to B1}
        IA2 n 2.40 0.35 p     bl   tail  vss  {input half A2, drawn diagonal to A1}
        NA  n 2.00 0.50 q_n   qb_n p     vss  {latch nmos, long and wide: at 0.6/0.13 the offset sigma was 38 mV}
        NB  n 2.00 0.50 qb_n  q_n  pb    vss  {latch nmos, mirror}
        PA  p 1.60 0.40 q_n   qb_n vdd   vdd  {latch pmos, sized with the nmos for the same reason}
        PB  p 1.60 0.40 qb_n  q_n  vdd   vdd  {latch pmos, mirror}
        RA  p 0.50 0.40 q_n   sae  vdd   vdd  {output precharge, large area since its turn-off mismatch adds offset}
        RB  p 0.50 0.40 qb_n  sae  vdd   vdd  {output precharge, mirror}
        RC  p 0.50 0.40 p     sae  vdd   vdd  {inner precharge, clears the last decision, sized as RA}
        RD  p 0.50 0.40 pb    sae  vdd   vdd  {inner precharge, mirror}
    }
}

set cells(qs_dout) {
    title {Read data latches and pin driver}
    ports {q_n qb_n user rst_n rd dout vdd vss}
    devices {
        SP  p 0.20 0.30 set    q_n    vdd  vdd  {weak long pull-up puts the trip near vdd/3, past the common dip}
        SN  n 0.60 0.13 set    q_n    vss  vss  {strong pull-down for the low trip point}
        RP  p 0.20 0.30 reset  qb_n   vdd  vdd  {as XSP}
        RN  n 0.60 0.13 reset  qb_n   vss  vss  {as XSN}
        B1P p 0.30 0.13 b1     set    vdd  vdd  {on in standby, minimum length}
        B2P p 0.30 0.30 rd_b   rd_q   b1   vdd  {off in standby in one state, long channel}
        B1N n 0.30 0.13 rd_b   set    b3   vss  {set stack, off in standby}
        B2N n 0.30 0.13 b3     set    vss  vss  {set stack, second device}
        B3N n 0.15 0.13 rd_b   rd_q   b4   vss  {feedback stack, only holds the state}
        B4N n 0.15 0.13 b4     rd_q   vss  vss  {feedback stack, second device}
        Q1P p 0.30 0.13 q1     reset  vdd  vdd  {as XB1P}
        Q2P p 0.30 0.30 rd_q   rd_b   q1   vdd  {as XB2P}
        Q1N n 0.30 0.13 rd_q   reset  q3   vss  {reset stack, off in standby}
        Q2N n 0.30 0.13 q3     reset  vss  vss  {reset stack, second device}
        Q3N n 0.15 0.13 rd_q   rd_b   q4   vss  {as XB3N}
        Q4N n 0.15 0.13 q4     rd_b   vss  vss  {as XB4N}
        OP  p 0.30 0.30 rd     rd_b   vdd  vdd  {rd buffer, long channel for standby}
        O1N n 0.30 0.13 rd     rd_b   o1   vss  {rd buffer stack}
        O2N n 0.30 0.13 o1     rd_b   vss  vss  {rd buffer stack, second device}
        D1N n 0.60 0.13 dout_b rst_n  d1   vss  {on in standby, wide for the four-high set path}
        D2N n 0.60 0.13 d1     set    d2   vss  {set stack, off in standby}
        D3N n 0.60 0.13 d2     set    d3   vss  {set stack, second device}
        D4N n 0.60 0.13 d3     user   vss  vss  {user gate, pin updates on user reads only}
        D5N n 0.15 0.13 d1     dout_q d5   vss  {feedback stack, only holds the state}
        D6N n 0.15 0.13 d5     dout_q vss  vss  {feedback stack, second device}
        D1P p 0.15 0.30 dout_b rst_n  vdd  vdd  {reset pull-up, slow is fine, long channel}
        D2P p 0.45 0.13 d8     set    vdd  vdd  {on in standby, wide for the dout fall}
        D3P p 0.30 0.30 d8     user   vdd  vdd  {user level is static, long channel}
        D4P p 0.45 0.30 dout_b dout_q d8   vdd  {feedback, drives the pin driver gates on a fall}
        E1N n 0.30 0.13 dout_q reset  e1   vss  {reset stack, off in standby}
        E2N n 0.30 0.13 e1     reset  e2   vss  {reset stack, second device}
        E3N n 0.30 0.13 e2     user   vss  vss  {user gate}
        E4N n 0.15 0.13 dout_q dout_b e4   vss  {feedback stack, only holds the state}
        E5N n 0.15 0.13 e4     dout_b vss  vss  {feedback stack, second device}
        E1P p 0.15 0.13 e6     reset  vdd  vdd  {on in standby, minimum}
        E2P p 0.15 0.30 e6     user   vdd  vdd  {user level is static, long channel}
        E3P p 0.15 0.30 dout_q dout_b e6   vdd  {feedback, light node}
        FP  p 1.00 0.30 dout   dout_b vdd  vdd  {pin pull-up, 15 fF, long channel for standby}
        F1N n 0.80 0.13 dout   dout_b f1   vss  {pin pull-down stack, 15 fF}
        F2N n 0.80 0.13 f1     dout_b vss  vss  {pin pull-down stack, second device}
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

    set number 1
    set y -560
    foreach port [dict get $spec ports] {
        append text "C {devices/iopin.sym} -600 $y 0 0 {name=p$number lab=$port}\n"
        incr number
        incr y 30
    }

    # eight devices to a column, each with its labels on the pins
    set index 0
    foreach {name type w l drain gate source bulk reason} [dict get $spec devices] {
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
        append text "C {$symbol} $x $y 0 0 {name=$name\nw=${w}u\nl=${l}u\nng=1\nm=1\nmodel=$model\nspiceprefix=X\n}\n"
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
