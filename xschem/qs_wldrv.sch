v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_wldrv    Wordline driver, active-low input, read close} -400 -480 0 0 0.4 0.4 {}
T {typed out by scripts/leafdraw.tcl from its device table} -400 -445 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=close_n}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=N1
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p6 lab=n1}
C {devices/lab_pin.sym} 20 30 0 1 {name=p7 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=p8 lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=p9 lab=vss}
T {first stage, one fan-in load to the decode gate} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=P1
w=0.30u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=p10 lab=vdd}
C {devices/lab_pin.sym} 580 30 0 1 {name=p11 lab=n1}
C {devices/lab_pin.sym} 540 0 0 0 {name=p12 lab=in}
C {devices/lab_pin.sym} 580 0 0 1 {name=p13 lab=vdd}
T {off in standby, long channel for leakage} 670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=N2
w=0.40u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=p14 lab=n2}
C {devices/lab_pin.sym} 1140 30 0 1 {name=p15 lab=m2}
C {devices/lab_pin.sym} 1100 0 0 0 {name=p16 lab=n1}
C {devices/lab_pin.sym} 1140 0 0 1 {name=p17 lab=vss}
T {off in standby, minimum channel leaks least on lv nmos} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=NC
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=p18 lab=m2}
C {devices/lab_pin.sym} 20 230 0 1 {name=p19 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=p20 lab=close_n}
C {devices/lab_pin.sym} 20 200 0 1 {name=p21 lab=vss}
T {below N2, so m2 rests at vss and N2 opens the row from a grounded source} 110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=P2
w=0.80u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 170 0 1 {name=p22 lab=vdd}
C {devices/lab_pin.sym} 580 230 0 1 {name=p23 lab=n2}
C {devices/lab_pin.sym} 540 200 0 0 {name=p24 lab=n1}
C {devices/lab_pin.sym} 580 200 0 1 {name=p25 lab=vdd}
T {holds the row closed once the decode gate has closed} 670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=PC
w=1.20u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 170 0 1 {name=p26 lab=vdd}
C {devices/lab_pin.sym} 1140 230 0 1 {name=p27 lab=n2}
C {devices/lab_pin.sym} 1100 200 0 0 {name=p28 lab=close_n}
C {devices/lab_pin.sym} 1140 200 0 1 {name=p29 lab=vdd}
T {closes a read row at the trip, 0.15 ns at tt with N3} 1230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=N3
w=1.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=p30 lab=wl}
C {devices/lab_pin.sym} 20 430 0 1 {name=p31 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=p32 lab=n2}
C {devices/lab_pin.sym} 20 400 0 1 {name=p33 lab=vss}
T {closes a 20 fF row in about 50 ps at tt} 110 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 400 0 0 {name=P3
w=1.40u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 370 0 1 {name=p34 lab=vdd}
C {devices/lab_pin.sym} 580 430 0 1 {name=p35 lab=wl}
C {devices/lab_pin.sym} 540 400 0 0 {name=p36 lab=n2}
C {devices/lab_pin.sym} 580 400 0 1 {name=p37 lab=vdd}
T {the W/L of the 2.0/0.30 um it replaces at half the gate load on n2, which the close must lift; 0.3 nA more leakage} 670 360 0 0 0.2 0.2 {}
