v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_clamp    Always-on clamp of a line from the switched rail} -400 -480 0 0 0.4 0.4 {}
T {typed out by scripts/leafdraw.tcl from its device table} -400 -445 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=y}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=hold}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=N
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p4 lab=y}
C {devices/lab_pin.sym} 20 30 0 1 {name=p5 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=p6 lab=hold}
C {devices/lab_pin.sym} 20 0 0 1 {name=p7 lab=vss}
T {holds a line low against its unpowered driver while the rail comes up; off while awake} 110 -40 0 0 0.2 0.2 {}
