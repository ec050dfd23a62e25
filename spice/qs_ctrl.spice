* ============================================================================
* qs_ctrl.spice    Access timing: precharge, wordline, write, sense
* ============================================================================

.subckt qs_ctrl clk en we tsel trip pch_n wl_en rwl wen kick sae act sleep good
+ start vdd vdd_sw vss

* The write timer and the drivers of wen and kick sit on the switched rail.
* Until the rail is good their lines are clamped low, and the timer's
* outputs into the always-on gates are gated by good. The sae drivers stay
* on vdd, because their current through the header slows every read.
Xigd   good hold              vdd vss qs_inv
Xcwen  wen hold               vss qs_clamp
Xckik  kick hold              vss qs_clamp

* ----------------------------------------------------------------------------
* clock stopped high
* ----------------------------------------------------------------------------
* A clock that stops high would hold its access open through sleep, with the
* precharge off and the footers on. The clock level is kept at sleep entry,
* and a stop at the high level ends the access. A stop at the low level
* blocks nothing, so the wake-up edge starts its access at once.
Xiawk  sleep awake            vdd vss qs_inv
Xhst   clk awake hi_stop      vdd vss qs_latch
Xblk   sleep hi_stop go_n     vdd vss qs_nand2

* ----------------------------------------------------------------------------
* access kind, settled while the input latches are open
* ----------------------------------------------------------------------------
Xiwe   we we_n                vdd vss qs_inv
Xnrd   en we_n go_n rden_n    vdd vss qs_nand3
Xird   rden_n rden            vdd vss qs_inv
Xnwr   en we go_n wren_n      vdd vss qs_nand3
Xiwr   wren_n wren            vdd vss qs_inv

* ----------------------------------------------------------------------------
* precharge off for the clock-high phase of an access
* ----------------------------------------------------------------------------
* A slow write at 100 MHz can hold wen past the falling clock edge, so
* precharge also waits for wen to fall. A write stops the precharge only
* once the rail is good, so after sleep the rail lifts the boost plates
* against held bitlines. A read does not wait for the rail.
Xnacc  clk rden acc_n         vdd vss qs_nand2
Xiwen  wen_i good wen_n       vdd vss qs_nand2
Xnpch  acc_n set_n wen_n pch_i vdd vss qs_nand3
Xpch   pch_i pch_n            vdd vss qs_drv

* ----------------------------------------------------------------------------
* array footer on while the clock runs
* ----------------------------------------------------------------------------
* The precharge stop also turns the footers on, because the wake-up edge
* reaches act through the sleep detector later than the wordline opens.
Xipi   pch_i pch_in           vdd vss qs_inv
Xnact  pch_in sleep act_i     vdd vss qs_nand2
Xact   act_i act              vdd vss qs_drv

* ----------------------------------------------------------------------------
* read: wordline open from the clock edge until the replica trips
* ----------------------------------------------------------------------------
* The replica wordline stays open past the trip (below), so rbl keeps
* falling and trip holds sae high and the data wordline closed for the rest
* of the phase without a latch. The data row itself closes earlier, through
* the close line that the decoder drives from trip; rd_n then follows and
* keeps wl_en low once the close line returns.
Xitr   trip trip_n            vdd vss qs_inv
* two read gates side by side lift rd_n twice as fast at the trip
Xnrw0  clk rden trip_n rd_n   vdd vss qs_nand3
Xnrw1  clk rden trip_n rd_n   vdd vss qs_nand3
* sae of the first column group; the macro drives the other groups from trip
Xsae0  trip sae               vdd vss qs_drv

* ----------------------------------------------------------------------------
* write pulse
* ----------------------------------------------------------------------------
* A write after sleep waits for the switched rail of the write drivers.
* Once started, a write holds start past the falling clock edge until the
* timer's release, one pulse stage after kick, because after sleep the
* wordline can open after the clock has fallen. The macro keeps its input
* latches closed while start is high.
Xnst   clk wren good set_n    vdd vss qs_nand3
Xirl   release release_n      vdd vss qs_inv
Xnhd   start release_n good held_n vdd vss qs_nand3
Xnsr   set_n held_n start     vdd vss qs_nand2
Xtim   start tsel wen_i kick_i wlw release vdd_sw vss qs_wtimer
Xwend  wen_i wen              vdd_sw vss qs_drv
Xkicd  kick_i kick            vdd_sw vss qs_drv

* ----------------------------------------------------------------------------
* wordline enable, read or write
* ----------------------------------------------------------------------------
Xiwlw  wlw good wlw_n         vdd vss qs_nand2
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
* the driver's close input is tied off, so the replica row stays open
Xrdrv  rrow_n vdd rwl         vdd vss qs_wldrv

.ends qs_ctrl
