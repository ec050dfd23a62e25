* couplings 9 % apart
.subckt core bl blb pch_n kick vdd vss
X0 bl pa_bl cap_cmim l=1.23u w=1.23u
X1 blb pa_blb cap_cmim l=1.23u w=1.23u
C0 kick vss 1f
C1 pch_n bl 1.09f
C2 pch_n blb 1f
C3 pa_bl bl 2f
C4 pa_blb blb 2.18f
.ends
