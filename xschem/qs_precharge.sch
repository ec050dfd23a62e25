v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_precharge    Bitline precharge and equaliser} -400 -480 0 0 0.4 0.4 {}
T {typed out by scripts/leafdraw.tcl from its device table} -400 -445 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=blb}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=pch_n}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=PBL
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p5 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=p6 lab=bl}
C {devices/lab_pin.sym} -20 0 0 0 {name=p7 lab=pch_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=p8 lab=vdd}
T {lifts a -0.3 V bitline of 30 fF to vdd within 2 ns at ss 0.95 V} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=PBLB
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 580 30 0 1 {name=p10 lab=blb}
C {devices/lab_pin.sym} 540 0 0 0 {name=p11 lab=pch_n}
C {devices/lab_pin.sym} 580 0 0 1 {name=p12 lab=vdd}
T {same as PBL, the pair stays symmetric for reads} 670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=PEQ
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=p13 lab=blb}
C {devices/lab_pin.sym} 1140 30 0 1 {name=p14 lab=bl}
C {devices/lab_pin.sym} 1100 0 0 0 {name=p15 lab=pch_n}
C {devices/lab_pin.sym} 1140 0 0 1 {name=p16 lab=vdd}
T {equaliser, half a precharge device is enough once both rails pull} 1230 -40 0 0 0.2 0.2 {}
