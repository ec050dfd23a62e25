v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_tgate    Trim logic header, decap and supply detector} -400 -480 0 0 0.4 0.4 {}
T {typed out by scripts/leafdraw.tcl from its device table} -400 -445 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=pwr_n}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vddt}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vgood}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=HDR
w=80u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p6 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=p7 lab=vddt}
C {devices/lab_pin.sym} -20 0 0 0 {name=p8 lab=pwr_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=p9 lab=vdd}
T {thick oxide, 0.9 nA off at ff 85 C; 30 mV drop at the logic's 90 uA, ss -40 C} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=CD1
w=40u
l=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=p10 lab=vss}
C {devices/lab_pin.sym} 580 30 0 1 {name=p11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=p12 lab=vddt}
C {devices/lab_pin.sym} 580 0 0 1 {name=p13 lab=vss}
T {decap, 4 pF in all holds the clock-edge dip near 0.1 V} 670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=CD2
w=40u
l=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=p14 lab=vss}
C {devices/lab_pin.sym} 1140 30 0 1 {name=p15 lab=vss}
C {devices/lab_pin.sym} 1100 0 0 0 {name=p16 lab=vddt}
C {devices/lab_pin.sym} 1140 0 0 1 {name=p17 lab=vss}
T {decap} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=CD3
w=40u
l=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=p18 lab=vss}
C {devices/lab_pin.sym} 20 230 0 1 {name=p19 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=p20 lab=vddt}
C {devices/lab_pin.sym} 20 200 0 1 {name=p21 lab=vss}
T {decap} 110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=CD4
w=40u
l=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 170 0 1 {name=p22 lab=vss}
C {devices/lab_pin.sym} 580 230 0 1 {name=p23 lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=p24 lab=vddt}
C {devices/lab_pin.sym} 580 200 0 1 {name=p25 lab=vss}
T {decap} 670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=DP
w=1.00u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 170 0 1 {name=p26 lab=vdd}
C {devices/lab_pin.sym} 1140 230 0 1 {name=p27 lab=vlow}
C {devices/lab_pin.sym} 1100 200 0 0 {name=p28 lab=vddt}
C {devices/lab_pin.sym} 1140 200 0 1 {name=p29 lab=vdd}
T {strong pull-up puts the trip near 0.6 vdd} 1230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=DN1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=p30 lab=vlow}
C {devices/lab_pin.sym} 20 430 0 1 {name=p31 lab=dm}
C {devices/lab_pin.sym} -20 400 0 0 {name=p32 lab=vddt}
C {devices/lab_pin.sym} 20 400 0 1 {name=p33 lab=vss}
T {weak stacked pull-down, short for leakage} 110 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=DN2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 370 0 1 {name=p34 lab=dm}
C {devices/lab_pin.sym} 580 430 0 1 {name=p35 lab=vss}
C {devices/lab_pin.sym} 540 400 0 0 {name=p36 lab=vddt}
C {devices/lab_pin.sym} 580 400 0 1 {name=p37 lab=vss}
T {second of the stack} 670 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 400 0 0 {name=GP
w=0.30u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 370 0 1 {name=p38 lab=vdd}
C {devices/lab_pin.sym} 1140 430 0 1 {name=p39 lab=vgood}
C {devices/lab_pin.sym} 1100 400 0 0 {name=p40 lab=vlow}
C {devices/lab_pin.sym} 1140 400 0 1 {name=p41 lab=vdd}
T {off while the logic is down, long for leakage} 1230 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=GN
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=p42 lab=vgood}
C {devices/lab_pin.sym} 20 630 0 1 {name=p43 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=p44 lab=vlow}
C {devices/lab_pin.sym} 20 600 0 1 {name=p45 lab=vss}
T {output stage} 110 560 0 0 0.2 0.2 {}
