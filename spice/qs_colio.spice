* ============================================================================
* qs_colio.spice    One column's periphery, the drawn core
* ============================================================================

* The write driver and the boost bank run on the switched rail vdd_sw. Every
* well stays on vdd, because wells on the switched rail would forward-bias
* the drain diodes on the precharged bitlines in sleep.

.subckt qs_colio bl blb pch_n wen kick d code0 code1 sae q_n qb_n vdd vdd_sw vss
Xpre  bl blb pch_n vdd                          qs_precharge
Xwdrv bl blb d wen kick vdd vdd_sw vss          qs_wdrv
Xbst  bl blb d kick code0 code1 vdd vdd_sw vss  qs_boost
Xsa   bl blb sae q_n qb_n vdd vss               qs_sa
.ends qs_colio
