Bitline depth of one column at the top boost code, drawn core
*==============================================================================
* colio_kick.sp    Kick depth of one drawn column periphery
*==============================================================================

.include $ROOT/spice/qs_bitcol.spice
.include $ROOT/spice/qs_colio.spice
.include $ROOT/spice/qs_write_drive.spice

.param period = {vdd < 1.08 ? 20n : 10n}
.param t_edge = 0.5n
.param t_stop = {t_edge + period/2 + 3n}
.param dval   = 0

*------------------------------------------------------------------------------
* Supply and stimulus
*------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vclk   clk_s  0  pulse(0 {vdd} {t_edge} 100p 100p {period/2-100p} {period})
Vcode  code_s 0  {vdd}
Vd     d_s    0  {dval*vdd}

Xbclk  clk    clk_s  vdd 0 sg13g2_buf_2
Xbst   start  clk    vdd 0 sg13g2_buf_2
Xbd    d      d_s    vdd 0 sg13g2_buf_1
Xbc    code   code_s vdd 0 sg13g2_buf_1

*------------------------------------------------------------------------------
* Write control and row 0 driver
*------------------------------------------------------------------------------
* the other 15 columns load wen, kick and the row
Xwdr   start 0 wen_i wen kick wlw release vdd 0 qs_write_drive columns=15
Xdec   wl_n  wlw vdd vdd 0 sg13g2_nand2_1
Xpch   pch_n start wen_i vdd 0 sg13g2_or2_1
Xwld   wl_n  vdd wl0 vdd 0 qs_wldrv
Xrow   wl0    0  cparasitic c=19f

*------------------------------------------------------------------------------
* Column: array cells, drawn periphery, sense outputs to the latch
*------------------------------------------------------------------------------
Xcol   bl blb wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vss_a 0 qs_bitcol
Xio    bl blb pch_n wen kick d code code 0 q_n qb_n vdd vdd 0 qs_colio
Xcqn   q_n  0 cparasitic c=1.5f
Xcqbn  qb_n 0 cparasitic c=1.5f

* array ground slice, on while precharge is off
Xva    vss_a pch_n vdd 0 qs_vssa

* every cell holds the complement of d, so row 0 flips and the low bitline
* is kicked
.ic v(xcol.xc0.q)={vdd-dval*vdd} v(xcol.xc0.qb)={dval*vdd}
.ic v(xcol.xc1.q)={vdd-dval*vdd} v(xcol.xc1.qb)={dval*vdd}
.ic v(xcol.xc2.q)={vdd-dval*vdd} v(xcol.xc2.qb)={dval*vdd}
.ic v(xcol.xc3.q)={vdd-dval*vdd} v(xcol.xc3.qb)={dval*vdd}
.ic v(xcol.xc4.q)={vdd-dval*vdd} v(xcol.xc4.qb)={dval*vdd}
.ic v(xcol.xc5.q)={vdd-dval*vdd} v(xcol.xc5.qb)={dval*vdd}
.ic v(xcol.xc6.q)={vdd-dval*vdd} v(xcol.xc6.qb)={dval*vdd}
.ic v(xcol.xc7.q)={vdd-dval*vdd} v(xcol.xc7.qb)={dval*vdd}
.ic v(xcol.xc8.q)={vdd-dval*vdd} v(xcol.xc8.qb)={dval*vdd}
.ic v(xcol.xc9.q)={vdd-dval*vdd} v(xcol.xc9.qb)={dval*vdd}
.ic v(xcol.xc10.q)={vdd-dval*vdd} v(xcol.xc10.qb)={dval*vdd}
.ic v(xcol.xc11.q)={vdd-dval*vdd} v(xcol.xc11.qb)={dval*vdd}
.ic v(xcol.xc12.q)={vdd-dval*vdd} v(xcol.xc12.qb)={dval*vdd}
.ic v(xcol.xc13.q)={vdd-dval*vdd} v(xcol.xc13.qb)={dval*vdd}
.ic v(xcol.xc14.q)={vdd-dval*vdd} v(xcol.xc14.qb)={dval*vdd}
.ic v(xcol.xc15.q)={vdd-dval*vdd} v(xcol.xc15.qb)={dval*vdd}
.ic v(xcol.xc16.q)={vdd-dval*vdd} v(xcol.xc16.qb)={dval*vdd}

* kick depth needs the tighter tolerance
.option reltol=1e-4
.tran 10p {t_stop}

.control
set num_threads=1
save vdd bl blb clk kick xcol.xc0.q xcol.xc0.qb

* both data values, each judged: bl is kicked for a 0, blb for a 1
foreach value 0 1
    alterparam dval = $value
    reset
    run
    let half = v(vdd)[0] / 2
    let t_kick = -1
    meas tran t_kick when v(kick)=$&half rise=1
    let last = length(v(xcol.xc0.q)) - 1
    if $value = 0
        let bl_min_mv = vecmin(v(bl)) * 1000
        let flipped = v(xcol.xc0.q)[last] lt half
    else
        let bl_min_mv = vecmin(v(blb)) * 1000
        let flipped = v(xcol.xc0.q)[last] gt half
    end
    if t_kick lt 0
        echo "error: kick never rose for d = $value"
    else
        echo "bl_min_mv = $&bl_min_mv"
        echo "write_flipped = $&flipped"
    end
end
.endc
.end
