* ============================================================================
* qs_write_drive.spice    Write timer and control drivers for column benches
* ============================================================================

* The write timer drives wen and kick through the control's two drivers, as
* in qs_ctrl. The columns that a bench leaves out load both lines with
* their inputs, 6.0 fF of kick and 1.6 fF of wen each on the extracted core
* (tt, 1.2 V), and each line carries 8 fF of wire and its sleep clamp, which
* is off while the macro is awake.

.subckt qs_write_drive start tmode wen_i wen kick wlw release vdd vss
+ params: columns=0
Xtim   start tmode wen_i kick_i wlw release vdd vss qs_wtimer
Xwend  wen_i  wen  vdd vss qs_drv
Xkicd  kick_i kick vdd vss qs_drv
Xcwen  wen  vss vss qs_clamp
Xckik  kick vss vss qs_clamp
Xkl    kick vss cparasitic c={columns*6.0f + 8f}
Xwl    wen  vss cparasitic c={columns*1.6f + 8f}
.ends qs_write_drive
