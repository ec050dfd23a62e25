v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_vssa    Array ground footer and clamp, one column} -400 -480 0 0 0.4 0.4 {}
T {typed out by scripts/leafdraw.tcl from its device table} -400 -445 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vss_a}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=act}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=NI1
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p5 lab=act_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=p6 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=p7 lab=act}
C {devices/lab_pin.sym} 20 0 0 1 {name=p8 lab=vss}
T {local buffer, so act carries light loads, single because a stack turns the footer on too late at ss -40 C} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=PI1
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 580 30 0 1 {name=p10 lab=act_n}
C {devices/lab_pin.sym} 540 0 0 0 {name=p11 lab=act}
C {devices/lab_pin.sym} 580 0 0 1 {name=p12 lab=vdd}
T {on in standby} 670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=NI2
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=p13 lab=foot}
C {devices/lab_pin.sym} 1140 30 0 1 {name=p14 lab=vss}
C {devices/lab_pin.sym} 1100 0 0 0 {name=p15 lab=act_n}
C {devices/lab_pin.sym} 1140 0 0 1 {name=p16 lab=vss}
T {holds the footer off in standby} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=PI2
w=1.50u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=p17 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 1 {name=p18 lab=foot}
C {devices/lab_pin.sym} -20 200 0 0 {name=p19 lab=act_n}
C {devices/lab_pin.sym} 20 200 0 1 {name=p20 lab=vdd}
T {vss_a from 0.43 V to 70 mV by the wordline's 10 % point at ss -40 C 1.08 V, 0.2 um channel for leakage} 110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=NF1
w=4.00u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 170 0 1 {name=p21 lab=vss_a}
C {devices/lab_pin.sym} 580 230 0 1 {name=p22 lab=fm}
C {devices/lab_pin.sym} 540 200 0 0 {name=p23 lab=foot}
C {devices/lab_pin.sym} 580 200 0 1 {name=p24 lab=vss}
T {footer stack, carries the read currents of about 1.2 cells} 670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=NF2
w=4.00u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 170 0 1 {name=p25 lab=fm}
C {devices/lab_pin.sym} 1140 230 0 1 {name=p26 lab=vss}
C {devices/lab_pin.sym} 1100 200 0 0 {name=p27 lab=foot}
C {devices/lab_pin.sym} 1140 200 0 1 {name=p28 lab=vss}
T {two off devices in standby, a fifth of the leakage of one} 1230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=NC1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=p29 lab=vss_a}
C {devices/lab_pin.sym} 20 430 0 1 {name=p30 lab=cm}
C {devices/lab_pin.sym} -20 400 0 0 {name=p31 lab=vss_a}
C {devices/lab_pin.sym} 20 400 0 1 {name=p32 lab=vss}
T {clamp: two diodes in series hold vss_a near 0.27 V at ff 85 C} 110 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=NC2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 370 0 1 {name=p33 lab=cm}
C {devices/lab_pin.sym} 580 430 0 1 {name=p34 lab=vss}
C {devices/lab_pin.sym} 540 400 0 0 {name=p35 lab=cm}
C {devices/lab_pin.sym} 580 400 0 1 {name=p36 lab=vss}
T {second clamp diode} 670 360 0 0 0.2 0.2 {}
