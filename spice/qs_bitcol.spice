*==============================================================================
* qs_bitcol.spice    One array column with estimated bitline wire
*==============================================================================
* typed out by scripts/bitcol.tcl

* Wire estimate for a logic-rule cell 2.4 um tall along the bitline, Metal2
* bitlines 0.2 um wide. Per um of bitline: 0.09 fF to the grounded shield
* track beside it, 0.08 fF to the substrate and the Metal1 below, 0.05 fF to
* the cell's inner vdd track and 0.02 fF to the other bitline. With the pass
* gates (about 2.7 fF) a bare bitline comes to about 14 fF.

.subckt qs_bitcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 vdd vss_a vss

*------------------------------------------------------------------------------
* Cells, row 0 next to the periphery, row 16 (trim row) at the far end
*------------------------------------------------------------------------------
XC0   bl blb wl0   vdd vss_a vss qs_bitcell
XC1   bl blb wl1   vdd vss_a vss qs_bitcell
XC2   bl blb wl2   vdd vss_a vss qs_bitcell
XC3   bl blb wl3   vdd vss_a vss qs_bitcell
XC4   bl blb wl4   vdd vss_a vss qs_bitcell
XC5   bl blb wl5   vdd vss_a vss qs_bitcell
XC6   bl blb wl6   vdd vss_a vss qs_bitcell
XC7   bl blb wl7   vdd vss_a vss qs_bitcell
XC8   bl blb wl8   vdd vss_a vss qs_bitcell
XC9   bl blb wl9   vdd vss_a vss qs_bitcell
XC10  bl blb wl10  vdd vss_a vss qs_bitcell
XC11  bl blb wl11  vdd vss_a vss qs_bitcell
XC12  bl blb wl12  vdd vss_a vss qs_bitcell
XC13  bl blb wl13  vdd vss_a vss qs_bitcell
XC14  bl blb wl14  vdd vss_a vss qs_bitcell
XC15  bl blb wl15  vdd vss_a vss qs_bitcell
XC16  bl blb wl16  vdd vss_a vss qs_bitcell

*------------------------------------------------------------------------------
* Bitline wire, a 6.0 um lead from the periphery then one segment per row
*------------------------------------------------------------------------------
XGLLD   bl   vss cparasitic c=1.020f
XGRLD   blb  vss cparasitic c=1.020f
XVLLD   bl   vdd cparasitic c=0.300f
XVRLD   blb  vdd cparasitic c=0.300f
XXLD    bl   blb cparasitic c=0.120f

XGL0    bl   vss cparasitic c=0.408f
XGR0    blb  vss cparasitic c=0.408f
XVL0    bl   vdd cparasitic c=0.120f
XVR0    blb  vdd cparasitic c=0.120f
XX0     bl   blb cparasitic c=0.048f

XGL1    bl   vss cparasitic c=0.408f
XGR1    blb  vss cparasitic c=0.408f
XVL1    bl   vdd cparasitic c=0.120f
XVR1    blb  vdd cparasitic c=0.120f
XX1     bl   blb cparasitic c=0.048f

XGL2    bl   vss cparasitic c=0.408f
XGR2    blb  vss cparasitic c=0.408f
XVL2    bl   vdd cparasitic c=0.120f
XVR2    blb  vdd cparasitic c=0.120f
XX2     bl   blb cparasitic c=0.048f

XGL3    bl   vss cparasitic c=0.408f
XGR3    blb  vss cparasitic c=0.408f
XVL3    bl   vdd cparasitic c=0.120f
XVR3    blb  vdd cparasitic c=0.120f
XX3     bl   blb cparasitic c=0.048f

XGL4    bl   vss cparasitic c=0.408f
XGR4    blb  vss cparasitic c=0.408f
XVL4    bl   vdd cparasitic c=0.120f
XVR4    blb  vdd cparasitic c=0.120f
XX4     bl   blb cparasitic c=0.048f

XGL5    bl   vss cparasitic c=0.408f
XGR5    blb  vss cparasitic c=0.408f
XVL5    bl   vdd cparasitic c=0.120f
XVR5    blb  vdd cparasitic c=0.120f
XX5     bl   blb cparasitic c=0.048f

XGL6    bl   vss cparasitic c=0.408f
XGR6    blb  vss cparasitic c=0.408f
XVL6    bl   vdd cparasitic c=0.120f
XVR6    blb  vdd cparasitic c=0.120f
XX6     bl   blb cparasitic c=0.048f

XGL7    bl   vss cparasitic c=0.408f
XGR7    blb  vss cparasitic c=0.408f
XVL7    bl   vdd cparasitic c=0.120f
XVR7    blb  vdd cparasitic c=0.120f
XX7     bl   blb cparasitic c=0.048f

XGL8    bl   vss cparasitic c=0.408f
XGR8    blb  vss cparasitic c=0.408f
XVL8    bl   vdd cparasitic c=0.120f
XVR8    blb  vdd cparasitic c=0.120f
XX8     bl   blb cparasitic c=0.048f

XGL9    bl   vss cparasitic c=0.408f
XGR9    blb  vss cparasitic c=0.408f
XVL9    bl   vdd cparasitic c=0.120f
XVR9    blb  vdd cparasitic c=0.120f
XX9     bl   blb cparasitic c=0.048f

XGL10   bl   vss cparasitic c=0.408f
XGR10   blb  vss cparasitic c=0.408f
XVL10   bl   vdd cparasitic c=0.120f
XVR10   blb  vdd cparasitic c=0.120f
XX10    bl   blb cparasitic c=0.048f

XGL11   bl   vss cparasitic c=0.408f
XGR11   blb  vss cparasitic c=0.408f
XVL11   bl   vdd cparasitic c=0.120f
XVR11   blb  vdd cparasitic c=0.120f
XX11    bl   blb cparasitic c=0.048f

XGL12   bl   vss cparasitic c=0.408f
XGR12   blb  vss cparasitic c=0.408f
XVL12   bl   vdd cparasitic c=0.120f
XVR12   blb  vdd cparasitic c=0.120f
XX12    bl   blb cparasitic c=0.048f

XGL13   bl   vss cparasitic c=0.408f
XGR13   blb  vss cparasitic c=0.408f
XVL13   bl   vdd cparasitic c=0.120f
XVR13   blb  vdd cparasitic c=0.120f
XX13    bl   blb cparasitic c=0.048f

XGL14   bl   vss cparasitic c=0.408f
XGR14   blb  vss cparasitic c=0.408f
XVL14   bl   vdd cparasitic c=0.120f
XVR14   blb  vdd cparasitic c=0.120f
XX14    bl   blb cparasitic c=0.048f

XGL15   bl   vss cparasitic c=0.408f
XGR15   blb  vss cparasitic c=0.408f
XVL15   bl   vdd cparasitic c=0.120f
XVR15   blb  vdd cparasitic c=0.120f
XX15    bl   blb cparasitic c=0.048f

XGL16   bl   vss cparasitic c=0.408f
XGR16   blb  vss cparasitic c=0.408f
XVL16   bl   vdd cparasitic c=0.120f
XVR16   blb  vdd cparasitic c=0.120f
XX16    bl   blb cparasitic c=0.048f

.ends qs_bitcol
