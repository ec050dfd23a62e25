v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_hold    Hold delay for asynchronous trim-bus inputs} -400 -480 0 0 0.4 0.4 {}
T {typed out by scripts/leafdraw.tcl from its device table} -400 -445 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=N1
w=0.15u
l=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p5 lab=n1}
C {devices/lab_pin.sym} 20 30 0 1 {name=p6 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=p7 lab=a}
C {devices/lab_pin.sym} 20 0 0 1 {name=p8 lab=vss}
T {six long-channel stages outlast the clock path that closes the input latches at every corner} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=P1
w=0.15u
l=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 580 30 0 1 {name=p10 lab=n1}
C {devices/lab_pin.sym} 540 0 0 0 {name=p11 lab=a}
C {devices/lab_pin.sym} 580 0 0 1 {name=p12 lab=vdd}
T {as N1} 670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=N2
w=0.15u
l=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=p13 lab=n2}
C {devices/lab_pin.sym} 1140 30 0 1 {name=p14 lab=vss}
C {devices/lab_pin.sym} 1100 0 0 0 {name=p15 lab=n1}
C {devices/lab_pin.sym} 1140 0 0 1 {name=p16 lab=vss}
T {as N1} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=P2
w=0.15u
l=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=p17 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 1 {name=p18 lab=n2}
C {devices/lab_pin.sym} -20 200 0 0 {name=p19 lab=n1}
C {devices/lab_pin.sym} 20 200 0 1 {name=p20 lab=vdd}
T {as N1} 110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=N3
w=0.15u
l=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 170 0 1 {name=p21 lab=n3}
C {devices/lab_pin.sym} 580 230 0 1 {name=p22 lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=p23 lab=n2}
C {devices/lab_pin.sym} 580 200 0 1 {name=p24 lab=vss}
T {as N1} 670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=P3
w=0.15u
l=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 170 0 1 {name=p25 lab=vdd}
C {devices/lab_pin.sym} 1140 230 0 1 {name=p26 lab=n3}
C {devices/lab_pin.sym} 1100 200 0 0 {name=p27 lab=n2}
C {devices/lab_pin.sym} 1140 200 0 1 {name=p28 lab=vdd}
T {as N1} 1230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=N4
w=0.15u
l=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=p29 lab=n4}
C {devices/lab_pin.sym} 20 430 0 1 {name=p30 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=p31 lab=n3}
C {devices/lab_pin.sym} 20 400 0 1 {name=p32 lab=vss}
T {as N1} 110 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 400 0 0 {name=P4
w=0.15u
l=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 370 0 1 {name=p33 lab=vdd}
C {devices/lab_pin.sym} 580 430 0 1 {name=p34 lab=n4}
C {devices/lab_pin.sym} 540 400 0 0 {name=p35 lab=n3}
C {devices/lab_pin.sym} 580 400 0 1 {name=p36 lab=vdd}
T {as N1} 670 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 400 0 0 {name=N5
w=0.15u
l=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 370 0 1 {name=p37 lab=n5}
C {devices/lab_pin.sym} 1140 430 0 1 {name=p38 lab=vss}
C {devices/lab_pin.sym} 1100 400 0 0 {name=p39 lab=n4}
C {devices/lab_pin.sym} 1140 400 0 1 {name=p40 lab=vss}
T {as N1} 1230 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=P5
w=0.15u
l=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=p41 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=p42 lab=n5}
C {devices/lab_pin.sym} -20 600 0 0 {name=p43 lab=n4}
C {devices/lab_pin.sym} 20 600 0 1 {name=p44 lab=vdd}
T {as N1} 110 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=N6
w=0.15u
l=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 570 0 1 {name=p45 lab=y}
C {devices/lab_pin.sym} 580 630 0 1 {name=p46 lab=vss}
C {devices/lab_pin.sym} 540 600 0 0 {name=p47 lab=n5}
C {devices/lab_pin.sym} 580 600 0 1 {name=p48 lab=vss}
T {as N1} 670 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 600 0 0 {name=P6
w=0.15u
l=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 570 0 1 {name=p49 lab=vdd}
C {devices/lab_pin.sym} 1140 630 0 1 {name=p50 lab=y}
C {devices/lab_pin.sym} 1100 600 0 0 {name=p51 lab=n5}
C {devices/lab_pin.sym} 1140 600 0 1 {name=p52 lab=vdd}
T {as N1} 1230 560 0 0 0.2 0.2 {}
