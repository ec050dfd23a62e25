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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=N1A
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p5 lab=n1}
C {devices/lab_pin.sym} 20 30 0 1 {name=p6 lab=m1}
C {devices/lab_pin.sym} -20 0 0 0 {name=p7 lab=a}
C {devices/lab_pin.sym} 20 0 0 1 {name=p8 lab=vss}
T {six stages outlast the clock path that closes the input latches at every corner} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=N1B
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=p9 lab=m1}
C {devices/lab_pin.sym} 580 30 0 1 {name=p10 lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=p11 lab=a}
C {devices/lab_pin.sym} 580 0 0 1 {name=p12 lab=vss}
T {stacked minimum-length nmos, because a long one leaks more} 670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=P1
w=0.15u
l=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=p13 lab=vdd}
C {devices/lab_pin.sym} 1140 30 0 1 {name=p14 lab=n1}
C {devices/lab_pin.sym} 1100 0 0 0 {name=p15 lab=a}
C {devices/lab_pin.sym} 1140 0 0 1 {name=p16 lab=vdd}
T {long channel sets the rise and leaks little, 0.60 ns for six stages at ff -40 C} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=N2A
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=p17 lab=n2}
C {devices/lab_pin.sym} 20 230 0 1 {name=p18 lab=m2}
C {devices/lab_pin.sym} -20 200 0 0 {name=p19 lab=n1}
C {devices/lab_pin.sym} 20 200 0 1 {name=p20 lab=vss}
T {as stage 1} 110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=N2B
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 170 0 1 {name=p21 lab=m2}
C {devices/lab_pin.sym} 580 230 0 1 {name=p22 lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=p23 lab=n1}
C {devices/lab_pin.sym} 580 200 0 1 {name=p24 lab=vss}
T {as stage 1} 670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=P2
w=0.15u
l=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 170 0 1 {name=p25 lab=vdd}
C {devices/lab_pin.sym} 1140 230 0 1 {name=p26 lab=n2}
C {devices/lab_pin.sym} 1100 200 0 0 {name=p27 lab=n1}
C {devices/lab_pin.sym} 1140 200 0 1 {name=p28 lab=vdd}
T {as stage 1} 1230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=N3A
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=p29 lab=n3}
C {devices/lab_pin.sym} 20 430 0 1 {name=p30 lab=m3}
C {devices/lab_pin.sym} -20 400 0 0 {name=p31 lab=n2}
C {devices/lab_pin.sym} 20 400 0 1 {name=p32 lab=vss}
T {as stage 1} 110 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=N3B
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 370 0 1 {name=p33 lab=m3}
C {devices/lab_pin.sym} 580 430 0 1 {name=p34 lab=vss}
C {devices/lab_pin.sym} 540 400 0 0 {name=p35 lab=n2}
C {devices/lab_pin.sym} 580 400 0 1 {name=p36 lab=vss}
T {as stage 1} 670 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 400 0 0 {name=P3
w=0.15u
l=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 370 0 1 {name=p37 lab=vdd}
C {devices/lab_pin.sym} 1140 430 0 1 {name=p38 lab=n3}
C {devices/lab_pin.sym} 1100 400 0 0 {name=p39 lab=n2}
C {devices/lab_pin.sym} 1140 400 0 1 {name=p40 lab=vdd}
T {as stage 1} 1230 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=N4A
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=p41 lab=n4}
C {devices/lab_pin.sym} 20 630 0 1 {name=p42 lab=m4}
C {devices/lab_pin.sym} -20 600 0 0 {name=p43 lab=n3}
C {devices/lab_pin.sym} 20 600 0 1 {name=p44 lab=vss}
T {as stage 1} 110 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=N4B
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 570 0 1 {name=p45 lab=m4}
C {devices/lab_pin.sym} 580 630 0 1 {name=p46 lab=vss}
C {devices/lab_pin.sym} 540 600 0 0 {name=p47 lab=n3}
C {devices/lab_pin.sym} 580 600 0 1 {name=p48 lab=vss}
T {as stage 1} 670 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 600 0 0 {name=P4
w=0.15u
l=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 570 0 1 {name=p49 lab=vdd}
C {devices/lab_pin.sym} 1140 630 0 1 {name=p50 lab=n4}
C {devices/lab_pin.sym} 1100 600 0 0 {name=p51 lab=n3}
C {devices/lab_pin.sym} 1140 600 0 1 {name=p52 lab=vdd}
T {as stage 1} 1230 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=N5A
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=p53 lab=n5}
C {devices/lab_pin.sym} 20 830 0 1 {name=p54 lab=m5}
C {devices/lab_pin.sym} -20 800 0 0 {name=p55 lab=n4}
C {devices/lab_pin.sym} 20 800 0 1 {name=p56 lab=vss}
T {as stage 1} 110 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 0 {name=N5B
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 770 0 1 {name=p57 lab=m5}
C {devices/lab_pin.sym} 580 830 0 1 {name=p58 lab=vss}
C {devices/lab_pin.sym} 540 800 0 0 {name=p59 lab=n4}
C {devices/lab_pin.sym} 580 800 0 1 {name=p60 lab=vss}
T {as stage 1} 670 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 800 0 0 {name=P5
w=0.15u
l=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 770 0 1 {name=p61 lab=vdd}
C {devices/lab_pin.sym} 1140 830 0 1 {name=p62 lab=n5}
C {devices/lab_pin.sym} 1100 800 0 0 {name=p63 lab=n4}
C {devices/lab_pin.sym} 1140 800 0 1 {name=p64 lab=vdd}
T {as stage 1} 1230 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=N6A
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=p65 lab=y}
C {devices/lab_pin.sym} 20 1030 0 1 {name=p66 lab=m6}
C {devices/lab_pin.sym} -20 1000 0 0 {name=p67 lab=n5}
C {devices/lab_pin.sym} 20 1000 0 1 {name=p68 lab=vss}
T {as stage 1} 110 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=N6B
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 970 0 1 {name=p69 lab=m6}
C {devices/lab_pin.sym} 580 1030 0 1 {name=p70 lab=vss}
C {devices/lab_pin.sym} 540 1000 0 0 {name=p71 lab=n5}
C {devices/lab_pin.sym} 580 1000 0 1 {name=p72 lab=vss}
T {as stage 1} 670 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1000 0 0 {name=P6
w=0.15u
l=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 970 0 1 {name=p73 lab=vdd}
C {devices/lab_pin.sym} 1140 1030 0 1 {name=p74 lab=y}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=p75 lab=n5}
C {devices/lab_pin.sym} 1140 1000 0 1 {name=p76 lab=vdd}
T {as stage 1} 1230 960 0 0 0.2 0.2 {}
