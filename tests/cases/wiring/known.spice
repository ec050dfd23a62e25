* known couplings, units written three ways
.subckt core bl blb pch_n kick vdd vss
X0 bl pa_bl cap_cmim l=1.23u w=1.23u
X1 bl pb_bl cap_cmim l=1.23u w=1.23u
X2 bl pb_bl cap_cmim l=1.23u w=1.23u
X3 blb pa_blb cap_cmim l=1.23u w=1.23u
X4 blb pb_blb cap_cmim l=1.23u w=1.23u
X5 q pch_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
C0 bl vss 1.2f
C1 bl pa_bl 0.7f
C2 pb_bl bl 0.3f
C3 bl blb 0.25f
C4 pch_n bl 0.4f
C5 blb vss 2.0f
C6 blb pa_blb 0.0009p
C7 pb_blb blb 0.3f
C8 pch_n blb 5e-16
C9 kick vss 1.0f
C10 kick bl 0.15f
C11 pa_bl blb 0.05f $ **FLOATING
C12 bl vdd
+ 0.2f
C13 kick kick 9f
C14 blb pch_n 0.1f
.ends
