v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_wlclose    Read close line of the wordline drivers} -400 -480 0 0 0.4 0.4 {}
T {typed out by scripts/leafdraw.tcl from its device table} -400 -445 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=trip}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=close_n}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=N
w=4.00u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p5 lab=close_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=p6 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=p7 lab=trip}
C {devices/lab_pin.sym} 20 0 0 1 {name=p8 lab=vss}
T {pulls 17 close inputs and the wire, about 50 fF, in 60 ps at tt} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=P
w=0.40u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 580 30 0 1 {name=p10 lab=close_n}
C {devices/lab_pin.sym} 540 0 0 0 {name=p11 lab=trip}
C {devices/lab_pin.sym} 580 0 0 1 {name=p12 lab=vdd}
T {small, so the inverter switches early on the rising trip; the line returns while the bitlines precharge} 670 -40 0 0 0.2 0.2 {}
