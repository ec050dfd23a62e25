* ============================================================================
* qs_replica.spice    Replica bitline and its sense inverter
* ============================================================================

* The replica column carries the same cells, periphery and wire as a data
* column. Four replica cells at the far end discharge rbl, and the sense
* inverter trips high, so trip rises while a data bitline has fallen by
* about 100 mV. rbl is precharged with the data bitlines and its wordline
* stays open, so it falls to ground once tripped and holds sae until the
* clock falls.

.subckt qs_replica rwl pch_n trip vdd vdd_cells vss_a vss

* cells, row 0 nearest the periphery, on the array ground like the data cells
Xc0   rbl rblb vss vdd_cells vss_a vss qs_bitcell
Xc1   rbl rblb vss vdd_cells vss_a vss qs_bitcell
Xc2   rbl rblb vss vdd_cells vss_a vss qs_bitcell
Xc3   rbl rblb vss vdd_cells vss_a vss qs_bitcell
Xc4   rbl rblb vss vdd_cells vss_a vss qs_bitcell
Xc5   rbl rblb vss vdd_cells vss_a vss qs_bitcell
Xc6   rbl rblb vss vdd_cells vss_a vss qs_bitcell
Xc7   rbl rblb vss vdd_cells vss_a vss qs_bitcell
Xc8   rbl rblb vss vdd_cells vss_a vss qs_bitcell
Xc9   rbl rblb vss vdd_cells vss_a vss qs_bitcell
Xc10  rbl rblb vss vdd_cells vss_a vss qs_bitcell
Xc11  rbl rblb vss vdd_cells vss_a vss qs_bitcell
Xc12  rbl rblb vss vdd_cells vss_a vss qs_bitcell
Xc13  rbl rblb rwl vdd_cells vss_a vss qs_rcell
Xc14  rbl rblb rwl vdd_cells vss_a vss qs_rcell
Xc15  rbl rblb rwl vdd_cells vss_a vss qs_rcell
Xc16  rbl rblb rwl vdd_cells vss_a vss qs_rcell

* bitline wire and shield, the totals of a data column in one piece each
Xgl   rbl  vss  cparasitic c=7.96f
Xgr   rblb vss  cparasitic c=7.96f
Xvl   rbl  vdd_cells cparasitic c=2.34f
Xvr   rblb vdd_cells cparasitic c=2.34f
Xx    rbl  rblb cparasitic c=0.94f

* a data column's whole periphery, write driver, boost bank and sense
* amplifier held idle, so the replica bitline carries the same drawn core
Xio   rbl rblb pch_n vss vss vss vss vss vss rq_n rqb_n vdd vdd vss qs_colio

* sense inverter, trips near 0.55 vdd, and its buffer
Xsen  rbl trip vdd vss qs_rsense

* replica wordline carries 8 pass gates where a data row carries 32
Xcrwl rwl vss cparasitic c=14f

.ends qs_replica
