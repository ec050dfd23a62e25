v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_drv    Two-stage buffer for control fanout} -300 -460 0 0 0.4 0.4 {}
T {fanout of four into the output stage. The first pmos takes 0.2 um for leakage at the gate area of 0.8/0.15 um, because the replica sense inverter drives four of these inputs} 140 -330 0 0 0.25 0.25 {}
T {drives the 16-column control line, about 80 fF} 300 -330 0 0 0.25 0.25 {}
T {l=0.20u on the wide pmos holds its standby leakage near 6 nA} 300 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -280 0 0 {name=MP1
w=0.60u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=MN1
w=0.40u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -280 0 0 {name=MP2
w=3.20u
l=0.20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=MN2
w=1.60u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -310 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} 120 -280 0 1 {name=p2 lab=vdd}
C {devices/lab_pin.sym} 120 -250 0 1 {name=p3 lab=mid}
C {devices/lab_pin.sym} 80 -280 0 0 {name=p4 lab=a}
C {devices/lab_pin.sym} 120 -150 0 1 {name=p5 lab=mid}
C {devices/lab_pin.sym} 80 -120 0 0 {name=p6 lab=a}
C {devices/lab_pin.sym} 120 -120 0 1 {name=p7 lab=vss}
C {devices/lab_pin.sym} 120 -90 0 1 {name=p8 lab=vss}
C {devices/lab_pin.sym} 320 -310 0 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 320 -280 0 1 {name=p10 lab=vdd}
C {devices/lab_pin.sym} 320 -250 0 1 {name=p11 lab=y}
C {devices/lab_pin.sym} 280 -280 0 0 {name=p12 lab=mid}
C {devices/lab_pin.sym} 320 -150 0 1 {name=p13 lab=y}
C {devices/lab_pin.sym} 280 -120 0 0 {name=p14 lab=mid}
C {devices/lab_pin.sym} 320 -120 0 1 {name=p15 lab=vss}
C {devices/lab_pin.sym} 320 -90 0 1 {name=p16 lab=vss}
C {devices/iopin.sym} -300 -340 0 0 {name=p20 lab=a}
C {devices/iopin.sym} -300 -310 0 0 {name=p21 lab=y}
C {devices/iopin.sym} -300 -280 0 0 {name=p22 lab=vdd}
C {devices/iopin.sym} -300 -250 0 0 {name=p23 lab=vss}
