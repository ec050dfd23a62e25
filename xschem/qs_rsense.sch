v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_rsense    Replica sense inverter, skewed to trip high, and trip buffer} -400 -480 0 0 0.4 0.4 {}
T {typed out by scripts/leafdraw.tcl from its device table} -400 -445 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=rbl}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=trip}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
w=1.50u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p5 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=p6 lab=s1}
C {devices/lab_pin.sym} -20 0 0 0 {name=p7 lab=rbl}
C {devices/lab_pin.sym} 20 0 0 1 {name=p8 lab=vdd}
T {skewed first stage, loaded by one small gate so it follows rbl; 0.2 um for the standby leak} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MN1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=p9 lab=s1}
C {devices/lab_pin.sym} 580 30 0 1 {name=p10 lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=p11 lab=rbl}
C {devices/lab_pin.sym} 580 0 0 1 {name=p12 lab=vss}
T {minimum, so the pull-up sets the trip point} 670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MP2
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=p13 lab=vdd}
C {devices/lab_pin.sym} 1140 30 0 1 {name=p14 lab=s2}
C {devices/lab_pin.sym} 1100 0 0 0 {name=p15 lab=s1}
C {devices/lab_pin.sym} 1140 0 0 1 {name=p16 lab=vdd}
T {off while tripped} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN2
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=p17 lab=s2}
C {devices/lab_pin.sym} 20 230 0 1 {name=p18 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=p19 lab=s1}
C {devices/lab_pin.sym} 20 200 0 1 {name=p20 lab=vss}
T {fast fall once s1 rises} 110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=MP3
w=3.20u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 170 0 1 {name=p21 lab=vdd}
C {devices/lab_pin.sym} 580 230 0 1 {name=p22 lab=trip}
C {devices/lab_pin.sym} 540 200 0 0 {name=p23 lab=s2}
C {devices/lab_pin.sym} 580 200 0 1 {name=p24 lab=vdd}
T {lifts trip, with eight sae drivers, the close gate and 6 fF of wire, in 60 ps at tt} 670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=MN3
w=0.40u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 170 0 1 {name=p25 lab=trip}
C {devices/lab_pin.sym} 1140 230 0 1 {name=p26 lab=vss}
C {devices/lab_pin.sym} 1100 200 0 0 {name=p27 lab=s2}
C {devices/lab_pin.sym} 1140 200 0 1 {name=p28 lab=vss}
T {returns trip at precharge, no timing depends on it} 1230 160 0 0 0.2 0.2 {}
