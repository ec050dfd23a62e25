* ============================================================================
* qs_ctrl.spice    Access timing: precharge, wordline, write, sense
* ============================================================================

.subckt qs_ctrl clk en we tsel trip pch_n wl_en rwl wen kick sae act vdd vss

* ----------------------------------------------------------------------------
* access kind, settled while the input latches are open
* ----------------------------------------------------------------------------
Xiwe   we we_n                vdd vss qs_inv
Xnrd   en we_n rden_n         vdd vss qs_nand2
Xird   rden_n rden            vdd vss qs_inv
Xnwr   en we wren_n           vdd vss qs_nand2
Xiwr   wren_n wren            vdd vss qs_inv

* ----------------------------------------------------------------------------
* precharge off for the clock-high phase of an access
* ----------------------------------------------------------------------------
* A slow write at 100 MHz can hold wen past the falling clock edge, so
* precharge also waits for wen to fall.
Xnacc  clk en acc_n           vdd vss qs_nand2
Xiwen  wen_i wen_n            vdd vss qs_inv
Xnpch  acc_n wen_n pch_i      vdd vss qs_nand2
Xpch   pch_i pch_n            vdd vss qs_drv

* ----------------------------------------------------------------------------
* array footer on for the whole access
* ----------------------------------------------------------------------------
* act follows the precharge stop, so the array footers turn on before the
* wordline opens and stay on while a slow write holds wen.
Xact   pch_i act              vdd vss qs_drv

* ----------------------------------------------------------------------------
* read: wordline open from the clock edge until the replica trips
* ----------------------------------------------------------------------------
* The replica wordline stays open past the trip (below), so rbl keeps
* falling and trip holds sae high and the data wordline closed for the rest
* of the phase without a latch.
Xitr   trip trip_n            vdd vss qs_inv
* two read gates side by side lift rd_n twice as fast at the trip
Xnrw0  clk rden trip_n rd_n   vdd vss qs_nand3
Xnrw1  clk rden trip_n rd_n   vdd vss qs_nand3
* sae of the first column group; the macro drives the other groups from trip
Xsae0  trip sae               vdd vss qs_drv

* ----------------------------------------------------------------------------
* write pulse
* ----------------------------------------------------------------------------
Xnst   clk wren start_n       vdd vss qs_nand2
Xist   start_n start          vdd vss qs_inv
Xtim   start tsel wen_i kick_i wlw vdd vss qs_wtimer
Xwend  wen_i wen              vdd vss qs_drv
Xkicd  kick_i kick            vdd vss qs_drv

* ----------------------------------------------------------------------------
* wordline enable, read or write
* ----------------------------------------------------------------------------
Xiwlw  wlw wlw_n              vdd vss qs_inv
Xnwl   rd_n wlw_n wl_or       vdd vss qs_nand2
Xwld   wl_or wl_en            vdd vss qs_drv

* ----------------------------------------------------------------------------
* replica wordline, a copy of the read decode path
* ----------------------------------------------------------------------------
* The read gate, the OR gate and the row gate are repeated with the trip,
* write and address inputs tied on, so the replica wordline opens on reads
* only, tracks the data wordline, and stays open until the clock falls.
Xrnrw  clk rden vdd rrd_n     vdd vss qs_nand3
Xrnwl  rrd_n vdd rwl_or       vdd vss qs_nand2
Xrwld  rwl_or rwl_en          vdd vss qs_drv
Xcren  rwl_en vss cparasitic c=6f
Xrrow  vdd vdd rwl_en rrow_n  vdd vss qs_nand3
Xrdrv  rrow_n rwl             vdd vss qs_wldrv

.ends qs_ctrl
