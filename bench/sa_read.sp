Read of one cell through replica timing and qs_sa
*==============================================================================
* sa_read.sp    Two reads of opposite data down one column
*==============================================================================

.param per = {vdd < 1.08 ? 20n : 10n}
.param tr  = 100p

.include $ROOT/spice/qs_bitcol.spice
.include $ROOT/spice/qs_colio.spice
.include $ROOT/spice/qs_column.spice
.include $ROOT/spice/qs_replica.spice
.include $ROOT/spice/qs_ctrl.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

*------------------------------------------------------------------------------
* Supplies and stimulus
*------------------------------------------------------------------------------
Vdd    vdd  0 {vdd}
Vdrv   vdrv 0 {vdd}

* rising edges at 0.5 and 1.5 periods; row 5 is read first, then row 9
Vclk   clk_src 0 pulse(0 {vdd} {per/2} {tr} {tr} {per/2-tr} {per})
Xclk   clk clk_src vdrv 0 sg13g2_buf_4
Vrst   rst_src 0 pwl(0 0 {per/4} 0 {per/4+tr} {vdd})
Xrst   rst_n rst_src vdrv 0 sg13g2_buf_1
Va5    a5_src 0 pwl(0 {vdd} {per} {vdd} {per+tr} 0)
Xa5    a5 a5_src vdrv 0 sg13g2_buf_1
Va9    a9_src 0 pwl(0 0 {per} 0 {per+tr} {vdd})
Xa9    a9 a9_src vdrv 0 sg13g2_buf_1

*------------------------------------------------------------------------------
* Timing, replica and two rows
*------------------------------------------------------------------------------
* The rail-good input follows reset, as the macro's rail detector holds it
* low until its rail is up. Tied high from time zero, the write-start latch
* can power up set and write row 5 in the first cycle.
Xctrl  clk vdd 0 0 trip pch_n wl_en rwl wen kick sae act 0 rst_n start vdd vdd 0 qs_ctrl
Xrep   rwl pch_n trip vdd vdd vss_a 0 qs_replica
Xvar   vss_a act vdd 0 qs_vssa

Xg5    a5 vdd wl_en row5_n vdd 0 qs_nand3
Xw5    row5_n close_n wl5 vdd 0 qs_wldrv
Xg9    a9 vdd wl_en row9_n vdd 0 qs_nand3
Xw9    row9_n close_n wl9 vdd 0 qs_wldrv

* read close from the trip, as in the decoder, with the close inputs of the
* other 15 drivers (40 fF at tt) and 6 fF of wire lumped
Xcls   trip close_n vdd 0 qs_wlclose
Xccl   close_n 0 cparasitic c=46f

* the other 31 pass gates of each row and its wire
Xcw5   wl5 0 cparasitic c=17f
Xcw9   wl9 0 cparasitic c=17f

*------------------------------------------------------------------------------
* Column and pin load
*------------------------------------------------------------------------------
Xcol   0 0 0 0 0 wl5 0 0 0 wl9 0 0 0 0 0 0 0 pch_n wen kick 0 0 0 sae vdd rst_n
+      rd dout vdd vdd vdd vdd vss_a 0 qs_column
Xvac   vss_a act vdd 0 qs_vssa
Xcdout dout 0 cparasitic c=15f

* row 5 holds 1 and row 9 holds 0, the rest alternate
.ic v(xcol.xcol.xc0.q)=0      v(xcol.xcol.xc0.qb)={vdd}
.ic v(xcol.xcol.xc1.q)={vdd}  v(xcol.xcol.xc1.qb)=0
.ic v(xcol.xcol.xc2.q)=0      v(xcol.xcol.xc2.qb)={vdd}
.ic v(xcol.xcol.xc3.q)={vdd}  v(xcol.xcol.xc3.qb)=0
.ic v(xcol.xcol.xc4.q)=0      v(xcol.xcol.xc4.qb)={vdd}
.ic v(xcol.xcol.xc5.q)={vdd}  v(xcol.xcol.xc5.qb)=0
.ic v(xcol.xcol.xc6.q)=0      v(xcol.xcol.xc6.qb)={vdd}
.ic v(xcol.xcol.xc7.q)={vdd}  v(xcol.xcol.xc7.qb)=0
.ic v(xcol.xcol.xc8.q)=0      v(xcol.xcol.xc8.qb)={vdd}
.ic v(xcol.xcol.xc9.q)=0      v(xcol.xcol.xc9.qb)={vdd}
.ic v(xcol.xcol.xc10.q)={vdd} v(xcol.xcol.xc10.qb)=0
.ic v(xcol.xcol.xc11.q)=0     v(xcol.xcol.xc11.qb)={vdd}
.ic v(xcol.xcol.xc12.q)={vdd} v(xcol.xcol.xc12.qb)=0
.ic v(xcol.xcol.xc13.q)=0     v(xcol.xcol.xc13.qb)={vdd}
.ic v(xcol.xcol.xc14.q)={vdd} v(xcol.xcol.xc14.qb)=0
.ic v(xcol.xcol.xc15.q)=0     v(xcol.xcol.xc15.qb)={vdd}
.ic v(xcol.xcol.xc16.q)={vdd} v(xcol.xcol.xc16.qb)=0

*------------------------------------------------------------------------------
* Run and figures
*------------------------------------------------------------------------------
* The period reaches the control section as a node voltage. The run starts
* from the cell states without an operating point, which fails at -40 C, and
* the first clock edge comes after every node has settled.
Vper   period 0 {per}
.tran 100p {2.4*per} uic

.control
set num_threads=1
option method=gear reltol=1e-4
save dout rd xcol.xcol.xc5.q xcol.xcol.xc9.q vdd period
run

* levels just before the next edge and at the end
let first = 1.4 * period[0]
let last  = 2.4 * period[0] - 100p
meas tran dout_one  find v(dout)            at=$&first
meas tran rd_one    find v(rd)              at=$&first
meas tran dout_zero find v(dout)            at=$&last
meas tran rd_zero   find v(rd)              at=$&last
meas tran cell_one  find v(xcol.xcol.xc5.q) at=$&last
meas tran cell_zero find v(xcol.xcol.xc9.q) at=$&last

* wrong data on the pin or on rd, or a cell flipped by its own read
let half = vdd[0] / 2
let read_errors = (dout_one lt half) + (rd_one lt half) + (dout_zero gt half) + (rd_zero gt half)
let read_errors = read_errors + (cell_one lt half) + (cell_zero gt half)
echo "read_errors = $&read_errors"
.endc
.end
