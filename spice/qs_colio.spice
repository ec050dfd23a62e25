* ============================================================================
* qs_colio.spice    One column's periphery, the drawn core
* ============================================================================

.subckt qs_colio bl blb pch_n wen kick d code0 code1 sae q_n qb_n vdd vss
Xpre  bl blb pch_n vdd                          qs_precharge
Xwdrv bl blb d wen kick vdd vss                 qs_wdrv
Xbst  bl blb d kick code0 code1 vdd vss         qs_boost
Xsa   bl blb sae q_n qb_n vdd vss               qs_sa
.ends qs_colio
