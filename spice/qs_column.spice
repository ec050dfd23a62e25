* ============================================================================
* qs_column.spice    Array column with periphery and output latch
* ============================================================================

.subckt qs_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 wl16 pch_n wen kick d code0 code1 sae user rst_n rd dout
+ vdd vdd_sw vdd_cells vdd_output vss_a vss

* The cells and the output latch have supplies of their own, so the leakage
* bench can print them apart from the periphery on vdd.

Xcol  bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+     wl14 wl15 wl16 vdd_cells vss_a vss qs_bitcol
Xio   bl blb pch_n wen kick d code0 code1 sae q_n qb_n vdd vdd_sw vss qs_colio
Xout  q_n qb_n user rst_n rd dout vdd_output vss qs_dout

* sense outputs run about 10 um to the latch
Xcqn  q_n  vss cparasitic c=1.5f
Xcqbn qb_n vss cparasitic c=1.5f

.ends qs_column
