Negative bitline depth and half-select disturb, three columns at code 3
*==============================================================================
* bitline.sp    Bitline depth, half-select and kick order
*==============================================================================

.include $ROOT/spice/qs_bitcol.spice
.include $ROOT/spice/qs_colio.spice
.include $ROOT/spice/qs_write_drive.spice

.param period = {vdd < 1.08 ? 20n : 10n}
.param t_edge = 0.5n
.param d1=0 d2=0 d3=0
.param t_stop = {t_edge + period/2 + 3n}

*------------------------------------------------------------------------------
* Supply and stimulus
*------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vclk   clk_s  0  pulse(0 {vdd} {t_edge} 100p 100p {period/2-100p} {period})
Vd1    d1_s   0  {d1*vdd}
Vd2    d2_s   0  {d2*vdd}
Vd3    d3_s   0  {d3*vdd}
Vcode  code_s 0  {vdd}

Xbclk  clk    clk_s  vdd 0 sg13g2_buf_2
Xbst   start  clk    vdd 0 sg13g2_buf_2
Xbd1   d1     d1_s   vdd 0 sg13g2_buf_1
Xbd2   d2     d2_s   vdd 0 sg13g2_buf_1
Xbd3   d3     d3_s   vdd 0 sg13g2_buf_1
Xbc    code   code_s vdd 0 sg13g2_buf_1

*------------------------------------------------------------------------------
* Write control and row 0 driver
*------------------------------------------------------------------------------
* the 13 columns left out of the bench load wen and kick
Xwdr   start 0 wen_i wen kick wlw release vdd 0 qs_write_drive columns=13
Xdec   wl_n  wlw vdd vdd 0 sg13g2_nand2_1

* Precharge waits for the timer's wen, the last write signal to fall, as in
* the macro's control: wordline closed, plates back at vdd, pull-downs off.
Xpch   pch_n start wen_i vdd 0 sg13g2_or2_1
Xwld   wl_n  vdd wl0 vdd 0 qs_wldrv

* the other 26 pass gates of the row and its wire make up its 20 fF
Xrow   wl0    0  cparasitic c=18.5f

* Unselected wordlines sit on vss. A real driver lets the bitlines couple
* them slightly negative, which only eases the half-select.

*------------------------------------------------------------------------------
* Columns 1 and 3 flank column 2, the one measured
*------------------------------------------------------------------------------
* Each column carries its whole periphery (qs_colio) with the sense amplifier
* idle, sae low; its input gates add about 6.5 fF to each bitline.
Xcol1  bl1 blb1 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vss_a 0 qs_bitcol
Xio1   bl1 blb1 pch_n wen kick d1 code code 0 q1_n qb1_n vdd vdd 0 qs_colio

Xcol2  bl2 blb2 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vss_a 0 qs_bitcol
Xio2   bl2 blb2 pch_n wen kick d2 code code 0 q2_n qb2_n vdd vdd 0 qs_colio

Xcol3  bl3 blb3 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vss_a 0 qs_bitcol
Xio3   bl3 blb3 pch_n wen kick d3 code code 0 q3_n qb3_n vdd vdd 0 qs_colio

* array ground, one slice per column, on while precharge is off
Xva1   vss_a pch_n vdd 0 qs_vssa
Xva2   vss_a pch_n vdd 0 qs_vssa
Xva3   vss_a pch_n vdd 0 qs_vssa

*------------------------------------------------------------------------------
* Cell states
*------------------------------------------------------------------------------
* Every cell of a column holds the complement of its data, so the written
* cell must flip and each unselected cell has its node at 1 on the kicked
* bitline.
.ic v(xcol1.xc0.q)={vdd-d1*vdd} v(xcol1.xc0.qb)={d1*vdd}
.ic v(xcol1.xc1.q)={vdd-d1*vdd} v(xcol1.xc1.qb)={d1*vdd}
.ic v(xcol1.xc2.q)={vdd-d1*vdd} v(xcol1.xc2.qb)={d1*vdd}
.ic v(xcol1.xc3.q)={vdd-d1*vdd} v(xcol1.xc3.qb)={d1*vdd}
.ic v(xcol1.xc4.q)={vdd-d1*vdd} v(xcol1.xc4.qb)={d1*vdd}
.ic v(xcol1.xc5.q)={vdd-d1*vdd} v(xcol1.xc5.qb)={d1*vdd}
.ic v(xcol1.xc6.q)={vdd-d1*vdd} v(xcol1.xc6.qb)={d1*vdd}
.ic v(xcol1.xc7.q)={vdd-d1*vdd} v(xcol1.xc7.qb)={d1*vdd}
.ic v(xcol1.xc8.q)={vdd-d1*vdd} v(xcol1.xc8.qb)={d1*vdd}
.ic v(xcol1.xc9.q)={vdd-d1*vdd} v(xcol1.xc9.qb)={d1*vdd}
.ic v(xcol1.xc10.q)={vdd-d1*vdd} v(xcol1.xc10.qb)={d1*vdd}
.ic v(xcol1.xc11.q)={vdd-d1*vdd} v(xcol1.xc11.qb)={d1*vdd}
.ic v(xcol1.xc12.q)={vdd-d1*vdd} v(xcol1.xc12.qb)={d1*vdd}
.ic v(xcol1.xc13.q)={vdd-d1*vdd} v(xcol1.xc13.qb)={d1*vdd}
.ic v(xcol1.xc14.q)={vdd-d1*vdd} v(xcol1.xc14.qb)={d1*vdd}
.ic v(xcol1.xc15.q)={vdd-d1*vdd} v(xcol1.xc15.qb)={d1*vdd}
.ic v(xcol1.xc16.q)={vdd-d1*vdd} v(xcol1.xc16.qb)={d1*vdd}
.ic v(xcol2.xc0.q)={vdd-d2*vdd} v(xcol2.xc0.qb)={d2*vdd}
.ic v(xcol2.xc1.q)={vdd-d2*vdd} v(xcol2.xc1.qb)={d2*vdd}
.ic v(xcol2.xc2.q)={vdd-d2*vdd} v(xcol2.xc2.qb)={d2*vdd}
.ic v(xcol2.xc3.q)={vdd-d2*vdd} v(xcol2.xc3.qb)={d2*vdd}
.ic v(xcol2.xc4.q)={vdd-d2*vdd} v(xcol2.xc4.qb)={d2*vdd}
.ic v(xcol2.xc5.q)={vdd-d2*vdd} v(xcol2.xc5.qb)={d2*vdd}
.ic v(xcol2.xc6.q)={vdd-d2*vdd} v(xcol2.xc6.qb)={d2*vdd}
.ic v(xcol2.xc7.q)={vdd-d2*vdd} v(xcol2.xc7.qb)={d2*vdd}
.ic v(xcol2.xc8.q)={vdd-d2*vdd} v(xcol2.xc8.qb)={d2*vdd}
.ic v(xcol2.xc9.q)={vdd-d2*vdd} v(xcol2.xc9.qb)={d2*vdd}
.ic v(xcol2.xc10.q)={vdd-d2*vdd} v(xcol2.xc10.qb)={d2*vdd}
.ic v(xcol2.xc11.q)={vdd-d2*vdd} v(xcol2.xc11.qb)={d2*vdd}
.ic v(xcol2.xc12.q)={vdd-d2*vdd} v(xcol2.xc12.qb)={d2*vdd}
.ic v(xcol2.xc13.q)={vdd-d2*vdd} v(xcol2.xc13.qb)={d2*vdd}
.ic v(xcol2.xc14.q)={vdd-d2*vdd} v(xcol2.xc14.qb)={d2*vdd}
.ic v(xcol2.xc15.q)={vdd-d2*vdd} v(xcol2.xc15.qb)={d2*vdd}
.ic v(xcol2.xc16.q)={vdd-d2*vdd} v(xcol2.xc16.qb)={d2*vdd}
.ic v(xcol3.xc0.q)={vdd-d3*vdd} v(xcol3.xc0.qb)={d3*vdd}
.ic v(xcol3.xc1.q)={vdd-d3*vdd} v(xcol3.xc1.qb)={d3*vdd}
.ic v(xcol3.xc2.q)={vdd-d3*vdd} v(xcol3.xc2.qb)={d3*vdd}
.ic v(xcol3.xc3.q)={vdd-d3*vdd} v(xcol3.xc3.qb)={d3*vdd}
.ic v(xcol3.xc4.q)={vdd-d3*vdd} v(xcol3.xc4.qb)={d3*vdd}
.ic v(xcol3.xc5.q)={vdd-d3*vdd} v(xcol3.xc5.qb)={d3*vdd}
.ic v(xcol3.xc6.q)={vdd-d3*vdd} v(xcol3.xc6.qb)={d3*vdd}
.ic v(xcol3.xc7.q)={vdd-d3*vdd} v(xcol3.xc7.qb)={d3*vdd}
.ic v(xcol3.xc8.q)={vdd-d3*vdd} v(xcol3.xc8.qb)={d3*vdd}
.ic v(xcol3.xc9.q)={vdd-d3*vdd} v(xcol3.xc9.qb)={d3*vdd}
.ic v(xcol3.xc10.q)={vdd-d3*vdd} v(xcol3.xc10.qb)={d3*vdd}
.ic v(xcol3.xc11.q)={vdd-d3*vdd} v(xcol3.xc11.qb)={d3*vdd}
.ic v(xcol3.xc12.q)={vdd-d3*vdd} v(xcol3.xc12.qb)={d3*vdd}
.ic v(xcol3.xc13.q)={vdd-d3*vdd} v(xcol3.xc13.qb)={d3*vdd}
.ic v(xcol3.xc14.q)={vdd-d3*vdd} v(xcol3.xc14.qb)={d3*vdd}
.ic v(xcol3.xc15.q)={vdd-d3*vdd} v(xcol3.xc15.qb)={d3*vdd}
.ic v(xcol3.xc16.q)={vdd-d3*vdd} v(xcol3.xc16.qb)={d3*vdd}

* kick depth needs the tighter tolerance
.option reltol=1e-4
.tran 10p {t_stop}

.control
set num_threads=1

* bits 7, 8 and 9 of 0x0000, 0xFFFF, 0x5555 and 0xAAAA
compose side1   values 0 1 0 1
compose middle  values 0 1 1 0
compose side3   values 0 1 0 1
let data1 = 0
let data2 = 0
let data3 = 0
let flips_total = 0
let missed_total = 0
let bad_measures = 0

foreach k 0 1 2 3
    let data1 = side1[$k]
    let data2 = middle[$k]
    let data3 = side3[$k]
    alterparam d1 = $&data1
    alterparam d2 = $&data2
    alterparam d3 = $&data3
    reset
    run
    let v_dd = v(vdd)[0]
    let half = v_dd / 2

    * kick order on column 2, times from the clock edge
    let t_clk = -1
    let t_release = -1
    let t_kick = -1
    let t_plate = -1
    let t_wl = -1
    meas tran t_clk     when v(clk)=$&half rise=1
    meas tran t_release when v(xio2.xwdrv.go)=$&half fall=1
    meas tran t_kick    when v(kick)=$&half rise=1
    meas tran t_wl      when v(wl0)=$&half rise=1
    if data2 = 0
        meas tran t_plate when v(xio2.xbst.pb_bl)=$&half fall=1
        let low = v(bl2)
    else
        meas tran t_plate when v(xio2.xbst.pb_blb)=$&half fall=1
        let low = v(blb2)
    end
    if t_clk lt 0 or t_release lt 0 or t_kick lt 0 or t_plate lt 0 or t_wl lt 0
        echo "error: pattern $k: a timing event was not found"
        let bad_measures = bad_measures + 1
    end

    let bl_min_mv = vecmin(low) * 1000
    let t_release_ns = (t_release - t_clk) * 1e9
    let t_kick_ns = (t_kick - t_clk) * 1e9
    let t_plate_ns = (t_plate - t_clk) * 1e9
    let t_wl_ns = (t_wl - t_clk) * 1e9
    let kick_before_wl = (t_release lt t_wl) and (t_plate lt t_wl)
    meas tran bl_release find v(bl2) at=$&t_release
    meas tran blb_release find v(blb2) at=$&t_release
    let bl_at_release_mv = 1000 * (bl_release + blb_release - v_dd)

    * unselected cells flipped, and written cells that failed to flip
    let flips = 0
    let missed = 0
    foreach c 1 2 3
        let start_sign = 1 - 2 * data$c
        let last = length(v(xcol{$c}.xc0.q)) - 1
        let end_sign = v(xcol{$c}.xc0.q)[last] - v(xcol{$c}.xc0.qb)[last]
        let missed = missed + (end_sign * start_sign gt 0)
        foreach r 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
            let end_sign = v(xcol{$c}.xc{$r}.q)[last] - v(xcol{$c}.xc{$r}.qb)[last]
            let flips = flips + (end_sign * start_sign lt 0)
        end
    end
    let flips_total = flips_total + flips
    let missed_total = missed_total + missed

    echo "bl_min_mv = $&bl_min_mv"
    if bad_measures = 0
        echo "bl_at_release_mv = $&bl_at_release_mv"
        echo "t_release_ns = $&t_release_ns"
        echo "t_kick_ns = $&t_kick_ns"
        echo "t_plate_ns = $&t_plate_ns"
        echo "t_wl_ns = $&t_wl_ns"
        echo "kick_before_wl = $&kick_before_wl"
    end
end

if bad_measures = 0
    echo "halfselect_flips = $&flips_total"
    echo "write_misses = $&missed_total"
end
.endc
.end
