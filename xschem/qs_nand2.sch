v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_nand2    Two-input NAND} -300 -460 0 0 0.4 0.4 {}
T {long channel pull-ups for standby leakage} 240 -330 0 0 0.25 0.25 {}
T {stack twice the inverter width} 140 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MPA
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -300 0 0 {name=MPB
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -160 0 0 {name=MNA
w=0.40u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MNB
w=0.40u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -330 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} 120 -300 0 1 {name=p2 lab=vdd}
C {devices/lab_pin.sym} 120 -270 0 1 {name=p3 lab=y}
C {devices/lab_pin.sym} 80 -300 0 0 {name=p4 lab=a}
C {devices/lab_pin.sym} 280 -330 0 1 {name=p5 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 1 {name=p6 lab=vdd}
C {devices/lab_pin.sym} 280 -270 0 1 {name=p7 lab=y}
C {devices/lab_pin.sym} 240 -300 0 0 {name=p8 lab=b}
C {devices/lab_pin.sym} 120 -190 0 1 {name=p9 lab=y}
C {devices/lab_pin.sym} 80 -160 0 0 {name=p10 lab=a}
C {devices/lab_pin.sym} 120 -160 0 1 {name=p11 lab=vss}
C {devices/lab_pin.sym} 120 -130 0 1 {name=p12 lab=mid}
C {devices/lab_pin.sym} 120 -90 0 1 {name=p13 lab=mid}
C {devices/lab_pin.sym} 80 -60 0 0 {name=p14 lab=b}
C {devices/lab_pin.sym} 120 -60 0 1 {name=p15 lab=vss}
C {devices/lab_pin.sym} 120 -30 0 1 {name=p16 lab=vss}
C {devices/iopin.sym} -300 -380 0 0 {name=p20 lab=a}
C {devices/iopin.sym} -300 -350 0 0 {name=p21 lab=b}
C {devices/iopin.sym} -300 -320 0 0 {name=p22 lab=y}
C {devices/iopin.sym} -300 -290 0 0 {name=p23 lab=vdd}
C {devices/iopin.sym} -300 -260 0 0 {name=p24 lab=vss}
