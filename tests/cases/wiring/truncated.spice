* bl carries more wiring and coupling than blb
.subckt core bl blb pch_n kick vdd vss
X0 bl pa_bl cap_cmim l=1.23u w=1.23u
X1 blb pa_blb cap_cmim l=1.