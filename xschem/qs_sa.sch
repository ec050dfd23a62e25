v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_sa    StrongARM sense latch, bitlines on the gates} -600 -620 0 0 0.4 0.4 {}
T {typed out by xschem/type_read_cells.tcl from its device table} -600 -585 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -560 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -600 -530 0 0 {name=p2 lab=blb}
C {devices/iopin.sym} -600 -500 0 0 {name=p3 lab=sae}
C {devices/iopin.sym} -600 -470 0 0 {name=p4 lab=q_n}
C {devices/iopin.sym} -600 -440 0 0 {name=p5 lab=qb_n}
C {devices/iopin.sym} -600 -410 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -520 0 0 {name=T1
w=1.50u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -550 0 1 {name=p8 lab=tail}
C {devices/lab_pin.sym} -20 -520 0 0 {name=p9 lab=sae}
C {devices/lab_pin.sym} 20 -490 0 1 {name=p10 lab=ts}
C {devices/lab_pin.sym} 20 -520 0 1 {name=p11 lab=vss}
T {tail stack, half the first cut's: the offset row, not speed, sets it} 80 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -370 0 0 {name=T2
w=1.50u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -400 0 1 {name=p12 lab=ts}
C {devices/lab_pin.sym} -20 -370 0 0 {name=p13 lab=sae}
C {devices/lab_pin.sym} 20 -340 0 1 {name=p14 lab=vss}
C {devices/lab_pin.sym} 20 -370 0 1 {name=p15 lab=vss}
T {second tail device, the stack cuts the off current fivefold} 80 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -220 0 0 {name=IA1
w=5.00u
l=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -250 0 1 {name=p16 lab=p}
C {devices/lab_pin.sym} -20 -220 0 0 {name=p17 lab=bl}
C {devices/lab_pin.sym} 20 -190 0 1 {name=p18 lab=tail}
C {devices/lab_pin.sym} 20 -220 0 1 {name=p19 lab=vss}
T {input half A1, its gate holds the bitline load that keeps the top-code kick above -300 mV} 80 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -70 0 0 {name=IB1
w=5.00u
l=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -100 0 1 {name=p20 lab=pb}
C {devices/lab_pin.sym} -20 -70 0 0 {name=p21 lab=blb}
C {devices/lab_pin.sym} 20 -40 0 1 {name=p22 lab=tail}
C {devices/lab_pin.sym} 20 -70 0 1 {name=p23 lab=vss}
T {input half B1, mirror of A1} 80 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=IB2
w=5.00u
l=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 50 0 1 {name=p24 lab=pb}
C {devices/lab_pin.sym} -20 80 0 0 {name=p25 lab=blb}
C {devices/lab_pin.sym} 20 110 0 1 {name=p26 lab=tail}
C {devices/lab_pin.sym} 20 80 0 1 {name=p27 lab=vss}
T {input half B2, drawn diagonal to B1} 80 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 230 0 0 {name=IA2
w=5.00u
l=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 200 0 1 {name=p28 lab=p}
C {devices/lab_pin.sym} -20 230 0 0 {name=p29 lab=bl}
C {devices/lab_pin.sym} 20 260 0 1 {name=p30 lab=tail}
C {devices/lab_pin.sym} 20 230 0 1 {name=p31 lab=vss}
T {input half A2, drawn diagonal to A1; one finger, as a shared drain on p raises the offset} 80 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=NA
w=2.40u
l=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 350 0 1 {name=p32 lab=q_n}
C {devices/lab_pin.sym} -20 380 0 0 {name=p33 lab=qb_n}
C {devices/lab_pin.sym} 20 410 0 1 {name=p34 lab=p}
C {devices/lab_pin.sym} 20 380 0 1 {name=p35 lab=vss}
T {latch nmos, long for its offset; its gate is most of the q_n load} 80 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 530 0 0 {name=NB
w=2.40u
l=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 500 0 1 {name=p36 lab=qb_n}
C {devices/lab_pin.sym} -20 530 0 0 {name=p37 lab=q_n}
C {devices/lab_pin.sym} 20 560 0 1 {name=p38 lab=pb}
C {devices/lab_pin.sym} 20 530 0 1 {name=p39 lab=vss}
T {latch nmos, mirror} 80 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -520 0 0 {name=PA
w=1.60u
l=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -550 0 1 {name=p40 lab=vdd}
C {devices/lab_pin.sym} 680 -520 0 0 {name=p41 lab=qb_n}
C {devices/lab_pin.sym} 720 -490 0 1 {name=p42 lab=q_n}
C {devices/lab_pin.sym} 720 -520 0 1 {name=p43 lab=vdd}
T {latch pmos, short for a quick winner recovery after the common dip} 780 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -370 0 0 {name=PB
w=1.60u
l=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -400 0 1 {name=p44 lab=vdd}
C {devices/lab_pin.sym} 680 -370 0 0 {name=p45 lab=q_n}
C {devices/lab_pin.sym} 720 -340 0 1 {name=p46 lab=qb_n}
C {devices/lab_pin.sym} 720 -370 0 1 {name=p47 lab=vdd}
T {latch pmos, mirror} 780 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -220 0 0 {name=RA
w=0.50u
l=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -250 0 1 {name=p48 lab=vdd}
C {devices/lab_pin.sym} 680 -220 0 0 {name=p49 lab=sae}
C {devices/lab_pin.sym} 720 -190 0 1 {name=p50 lab=q_n}
C {devices/lab_pin.sym} 720 -220 0 1 {name=p51 lab=vdd}
T {output precharge, kept long: a faster turn-off raises the NA offset term} 780 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -70 0 0 {name=RB
w=0.50u
l=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -100 0 1 {name=p52 lab=vdd}
C {devices/lab_pin.sym} 680 -70 0 0 {name=p53 lab=sae}
C {devices/lab_pin.sym} 720 -40 0 1 {name=p54 lab=qb_n}
C {devices/lab_pin.sym} 720 -70 0 1 {name=p55 lab=vdd}
T {output precharge, mirror} 780 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 80 0 0 {name=RC
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 50 0 1 {name=p56 lab=vdd}
C {devices/lab_pin.sym} 680 80 0 0 {name=p57 lab=sae}
C {devices/lab_pin.sym} 720 110 0 1 {name=p58 lab=p}
C {devices/lab_pin.sym} 720 80 0 1 {name=p59 lab=vdd}
T {inner precharge, also recharges the tail through the input pair} 780 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 230 0 0 {name=RD
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 200 0 1 {name=p60 lab=vdd}
C {devices/lab_pin.sym} 680 230 0 0 {name=p61 lab=sae}
C {devices/lab_pin.sym} 720 260 0 1 {name=p62 lab=pb}
C {devices/lab_pin.sym} 720 230 0 1 {name=p63 lab=vdd}
T {inner precharge, mirror} 780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 380 0 0 {name=RE
w=0.40u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 350 0 1 {name=p64 lab=q_n}
C {devices/lab_pin.sym} 680 380 0 0 {name=p65 lab=sae}
C {devices/lab_pin.sym} 720 410 0 1 {name=p66 lab=qb_n}
C {devices/lab_pin.sym} 720 380 0 1 {name=p67 lab=vdd}
T {output equaliser, leaves no trace of the last decision} 780 330 0 0 0.2 0.2 {}
