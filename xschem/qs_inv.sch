v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_inv    Logic inverter} -300 -420 0 0 0.4 0.4 {}
T {long channel, it leaks in standby either way} 140 -310 0 0 0.25 0.25 {}
T {minimum length, longer lv nmos leaks more} 140 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -280 0 0 {name=MP
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=MN
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -310 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} 120 -280 0 1 {name=p2 lab=vdd}
C {devices/lab_pin.sym} 120 -250 0 1 {name=p3 lab=y}
C {devices/lab_pin.sym} 80 -280 0 0 {name=p4 lab=a}
C {devices/lab_pin.sym} 120 -150 0 1 {name=p5 lab=y}
C {devices/lab_pin.sym} 80 -120 0 0 {name=p6 lab=a}
C {devices/lab_pin.sym} 120 -120 0 1 {name=p7 lab=vss}
C {devices/lab_pin.sym} 120 -90 0 1 {name=p8 lab=vss}
C {devices/iopin.sym} -300 -340 0 0 {name=p20 lab=a}
C {devices/iopin.sym} -300 -310 0 0 {name=p21 lab=y}
C {devices/iopin.sym} -300 -280 0 0 {name=p22 lab=vdd}
C {devices/iopin.sym} -300 -250 0 0 {name=p23 lab=vss}
