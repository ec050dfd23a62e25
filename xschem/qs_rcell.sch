v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_rcell    Replica cell, its bitline node held low} -300 -420 0 0 0.4 0.4 {}
T {input of the left half tied to vdd, so it always discharges bl} -300 -380 0 0 0.25 0.25 {}
C {qs_halfcell.sym} 0 -200 0 0 {name=XL}
C {qs_halfcell.sym} 0 -40 0 0 {name=XR}
C {devices/lab_pin.sym} -60 -220 0 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} 60 -220 0 1 {name=p2 lab=q}
C {devices/lab_pin.sym} -60 -180 0 0 {name=p3 lab=bl}
C {devices/lab_pin.sym} 0 -260 0 0 {name=p4 lab=wl}
C {devices/lab_pin.sym} -20 -140 0 0 {name=p5 lab=vdd}
C {devices/lab_pin.sym} 20 -140 0 1 {name=p6 lab=vss}
C {devices/lab_pin.sym} 60 -200 0 1 {name=p13 lab=vss_a}
C {devices/lab_pin.sym} -60 -60 0 0 {name=p7 lab=q}
C {devices/lab_pin.sym} 60 -60 0 1 {name=p8 lab=qb}
C {devices/lab_pin.sym} -60 -20 0 0 {name=p9 lab=blb}
C {devices/lab_pin.sym} 0 -100 0 0 {name=p10 lab=wl}
C {devices/lab_pin.sym} -20 20 0 0 {name=p11 lab=vdd}
C {devices/lab_pin.sym} 20 20 0 1 {name=p12 lab=vss}
C {devices/lab_pin.sym} 60 -40 0 1 {name=p14 lab=vss_a}
C {devices/iopin.sym} -300 -340 0 0 {name=p20 lab=bl}
C {devices/iopin.sym} -300 -310 0 0 {name=p21 lab=blb}
C {devices/iopin.sym} -300 -280 0 0 {name=p22 lab=wl}
C {devices/iopin.sym} -300 -250 0 0 {name=p23 lab=vdd}
C {devices/iopin.sym} -300 -220 0 0 {name=p24 lab=vss_a}
C {devices/iopin.sym} -300 -190 0 0 {name=p25 lab=vss}
