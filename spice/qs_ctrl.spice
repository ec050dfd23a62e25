* ============================================================================
* qs_ctrl.spice    Access timing: precharge, wordline, write, sense
* ============================================================================

.subckt qs_ctrl clk en we tsel trip pch_n wl_en rwl wen kick sae vdd vss

* ----------------------------------------------------------------------------
* access phase, clock high with the latched enable
* ----------------------------------------------------------------------------
Xnacc  clk en acc_n       vdd vss qs_nand2
Xiacc  acc_n acc          vdd vss qs_inv
Xpch   acc pch_n          vdd vss qs_drv
Xiwe   we we_n            vdd vss qs_inv
Xnrd   acc we_n rdacc_n   vdd vss qs_nand2
Xnwr   acc we wracc_n     vdd vss qs_nand2
Xiwr   wracc_n start      vdd vss qs_inv

* ----------------------------------------------------------------------------
* read: replica trip latched until the clock falls
* ----------------------------------------------------------------------------
Xsr1   rdacc_n rdone_n rdone  vdd vss qs_nor2
Xsr2   trip rdone rdone_n     vdd vss qs_nor2
Xwlr   rdacc_n rdone wlr      vdd vss qs_nor2
Xsae   rdone_n rdacc_n sae_i  vdd vss qs_nor2
Xsaed  sae_i sae              vdd vss qs_drv

* ----------------------------------------------------------------------------
* write pulse
* ----------------------------------------------------------------------------
Xtim   start tsel wen_i kick_i wlw vdd vss qs_wtimer
Xwend  wen_i wen              vdd vss qs_drv
Xkicd  kick_i kick            vdd vss qs_drv

* ----------------------------------------------------------------------------
* wordline enable, read or write
* ----------------------------------------------------------------------------
Xiwlr  wlr wlr_n              vdd vss qs_inv
Xiwlw  wlw wlw_n              vdd vss qs_inv
Xnwl   wlr_n wlw_n wl_or      vdd vss qs_nand2
Xwld   wl_or wl_en            vdd vss qs_drv

* ----------------------------------------------------------------------------
* replica wordline, a copy of the read decode path
* ----------------------------------------------------------------------------
* The OR gate and the row gate are repeated with their write and address
* inputs tied on, so the replica wordline opens on reads only and still
* tracks the data wordline.
Xriwl  wlr rwlr_n             vdd vss qs_inv
Xrnwl  rwlr_n vdd rwl_or      vdd vss qs_nand2
Xrwld  rwl_or rwl_en          vdd vss qs_drv
Xcren  rwl_en vss cparasitic c=6f
Xrrow  vdd vdd rwl_en rrow_n  vdd vss qs_nand3
Xrdrv  rrow_n rwl             vdd vss qs_wldrv

.ends qs_ctrl
