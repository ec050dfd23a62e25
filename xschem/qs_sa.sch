v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_sa    StrongARM sense latch, bitlines on the gates} -400 -480 0 0 0.4 0.4 {}
T {typed out by scripts/leafdraw.tcl from its device table} -400 -445 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=blb}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=sae}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=q_n}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=qb_n}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=T1
w=1.50u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p8 lab=tail}
C {devices/lab_pin.sym} 20 30 0 1 {name=p9 lab=ts}
C {devices/lab_pin.sym} -20 0 0 0 {name=p10 lab=sae}
C {devices/lab_pin.sym} 20 0 0 1 {name=p11 lab=vss}
T {tail stack, half the first cut's: the offset row, not speed, sets it} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=T2
w=1.50u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=p12 lab=ts}
C {devices/lab_pin.sym} 580 30 0 1 {name=p13 lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=p14 lab=sae}
C {devices/lab_pin.sym} 580 0 0 1 {name=p15 lab=vss}
T {second tail device, the stack cuts the off current fivefold} 670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=IA1
w=5.00u
l=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=p16 lab=p}
C {devices/lab_pin.sym} 1140 30 0 1 {name=p17 lab=tail}
C {devices/lab_pin.sym} 1100 0 0 0 {name=p18 lab=bl}
C {devices/lab_pin.sym} 1140 0 0 1 {name=p19 lab=vss}
T {input half A1, its gate holds the bitline load that keeps the top-code kick above -300 mV} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=IB1
w=5.00u
l=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=p20 lab=pb}
C {devices/lab_pin.sym} 20 230 0 1 {name=p21 lab=tail}
C {devices/lab_pin.sym} -20 200 0 0 {name=p22 lab=blb}
C {devices/lab_pin.sym} 20 200 0 1 {name=p23 lab=vss}
T {input half B1, mirror of A1} 110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=IB2
w=5.00u
l=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 170 0 1 {name=p24 lab=pb}
C {devices/lab_pin.sym} 580 230 0 1 {name=p25 lab=tail}
C {devices/lab_pin.sym} 540 200 0 0 {name=p26 lab=blb}
C {devices/lab_pin.sym} 580 200 0 1 {name=p27 lab=vss}
T {input half B2, beside B1 in the common-centroid row A1 B1 B2 A2} 670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=IA2
w=5.00u
l=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 170 0 1 {name=p28 lab=p}
C {devices/lab_pin.sym} 1140 230 0 1 {name=p29 lab=tail}
C {devices/lab_pin.sym} 1100 200 0 0 {name=p30 lab=bl}
C {devices/lab_pin.sym} 1140 200 0 1 {name=p31 lab=vss}
T {input half A2, at the far end of that row from A1; one finger, as a shared drain on p raises the offset} 1230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=NA
w=2.40u
l=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=p32 lab=q_n}
C {devices/lab_pin.sym} 20 430 0 1 {name=p33 lab=p}
C {devices/lab_pin.sym} -20 400 0 0 {name=p34 lab=qb_n}
C {devices/lab_pin.sym} 20 400 0 1 {name=p35 lab=vss}
T {latch nmos, long for its offset; its gate is most of the q_n load} 110 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=NB
w=2.40u
l=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 370 0 1 {name=p36 lab=qb_n}
C {devices/lab_pin.sym} 580 430 0 1 {name=p37 lab=pb}
C {devices/lab_pin.sym} 540 400 0 0 {name=p38 lab=q_n}
C {devices/lab_pin.sym} 580 400 0 1 {name=p39 lab=vss}
T {latch nmos, mirror} 670 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 400 0 0 {name=PA
w=1.60u
l=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 370 0 1 {name=p40 lab=vdd}
C {devices/lab_pin.sym} 1140 430 0 1 {name=p41 lab=q_n}
C {devices/lab_pin.sym} 1100 400 0 0 {name=p42 lab=qb_n}
C {devices/lab_pin.sym} 1140 400 0 1 {name=p43 lab=vdd}
T {latch pmos, short for a quick winner recovery after the common dip} 1230 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=PB
w=1.60u
l=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=p44 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=p45 lab=qb_n}
C {devices/lab_pin.sym} -20 600 0 0 {name=p46 lab=q_n}
C {devices/lab_pin.sym} 20 600 0 1 {name=p47 lab=vdd}
T {latch pmos, mirror} 110 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 600 0 0 {name=RA
w=0.50u
l=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 570 0 1 {name=p48 lab=vdd}
C {devices/lab_pin.sym} 580 630 0 1 {name=p49 lab=q_n}
C {devices/lab_pin.sym} 540 600 0 0 {name=p50 lab=sae}
C {devices/lab_pin.sym} 580 600 0 1 {name=p51 lab=vdd}
T {output precharge, kept long: a faster turn-off raises the NA offset term} 670 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 600 0 0 {name=RB
w=0.50u
l=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 570 0 1 {name=p52 lab=vdd}
C {devices/lab_pin.sym} 1140 630 0 1 {name=p53 lab=qb_n}
C {devices/lab_pin.sym} 1100 600 0 0 {name=p54 lab=sae}
C {devices/lab_pin.sym} 1140 600 0 1 {name=p55 lab=vdd}
T {output precharge, mirror} 1230 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=RC
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=p56 lab=vdd}
C {devices/lab_pin.sym} 20 830 0 1 {name=p57 lab=p}
C {devices/lab_pin.sym} -20 800 0 0 {name=p58 lab=sae}
C {devices/lab_pin.sym} 20 800 0 1 {name=p59 lab=vdd}
T {inner precharge, also recharges the tail through the input pair} 110 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 800 0 0 {name=RD
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 770 0 1 {name=p60 lab=vdd}
C {devices/lab_pin.sym} 580 830 0 1 {name=p61 lab=pb}
C {devices/lab_pin.sym} 540 800 0 0 {name=p62 lab=sae}
C {devices/lab_pin.sym} 580 800 0 1 {name=p63 lab=vdd}
T {inner precharge, mirror} 670 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 800 0 0 {name=RE
w=0.40u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 770 0 1 {name=p64 lab=q_n}
C {devices/lab_pin.sym} 1140 830 0 1 {name=p65 lab=qb_n}
C {devices/lab_pin.sym} 1100 800 0 0 {name=p66 lab=sae}
C {devices/lab_pin.sym} 1140 800 0 1 {name=p67 lab=vdd}
T {output equaliser, leaves no trace of the last decision} 1230 760 0 0 0.2 0.2 {}
