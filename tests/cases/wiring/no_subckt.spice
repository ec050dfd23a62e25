* bl carries more wiring and coupling than blb
X0 bl pa_bl cap_cmim l=1.23u w=1.23u
X1 blb pa_blb cap_cmim l=1.23u w=1.23u
C0 bl vss 6f
C1 blb vss 4f
C2 kick vss 1f
C3 pch_n bl 0.3f
C4 pch_n blb 0.2f
C5 pa_bl bl 2f
C6 pa_blb blb 1f
