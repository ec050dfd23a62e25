v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_halfcell    One inverter of the bitcell with its pass gate} 0 -420 0 0 0.4 0.4 {}
T {pull-down twice the pass gate for read stability} 140 -150 0 0 0.25 0.25 {}
T {pull-up as wide as the pass gate, long channel for leakage} 140 -310 0 0 0.25 0.25 {}
T {minimum length, the lv nmos leaks more at longer channels} -330 -40 0 0 0.25 0.25 {}
T {source on the switched array ground, body on vss} 140 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -280 0 0 {name=PU
w=0.15u
l=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=PD
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -40 0 0 {name=PG
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -310 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} 120 -280 0 1 {name=p2 lab=vdd}
C {devices/lab_pin.sym} 120 -250 0 1 {name=p3 lab=out}
C {devices/lab_pin.sym} 80 -280 0 0 {name=p4 lab=in}
C {devices/lab_pin.sym} 120 -150 0 1 {name=p5 lab=out}
C {devices/lab_pin.sym} 80 -120 0 0 {name=p6 lab=in}
C {devices/lab_pin.sym} 120 -120 0 1 {name=p7 lab=vss}
C {devices/lab_pin.sym} 120 -90 0 1 {name=p8 lab=vss_a}
C {devices/lab_pin.sym} -100 -70 0 1 {name=p9 lab=bl}
C {devices/lab_pin.sym} -100 -10 0 1 {name=p10 lab=out}
C {devices/lab_pin.sym} -140 -40 0 0 {name=p11 lab=wl}
C {devices/lab_pin.sym} -100 -40 0 1 {name=p12 lab=vss}
C {devices/iopin.sym} -300 -340 0 0 {name=p20 lab=in}
C {devices/iopin.sym} -300 -310 0 0 {name=p21 lab=out}
C {devices/iopin.sym} -300 -280 0 0 {name=p22 lab=bl}
C {devices/iopin.sym} -300 -250 0 0 {name=p23 lab=wl}
C {devices/iopin.sym} -300 -220 0 0 {name=p24 lab=vdd}
C {devices/iopin.sym} -300 -190 0 0 {name=p25 lab=vss_a}
C {devices/iopin.sym} -300 -160 0 0 {name=p26 lab=vss}
