v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_latch    Input latch, transparent while en is high} -300 -560 0 0 0.4 0.4 {}
T {minimum widths and long pmos, the latch sits idle in standby} -300 -520 0 0 0.25 0.25 {}
T {local enable inverter} 100 -470 0 0 0.25 0.25 {}
T {input clocked inverter} 300 -470 0 0 0.25 0.25 {}
T {storage and output inverter} 500 -470 0 0 0.25 0.25 {}
T {feedback clocked inverter, weaker} 700 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -380 0 0 {name=MPE
w=0.20u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -220 0 0 {name=MNE
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -410 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} 120 -380 0 1 {name=p2 lab=vdd}
C {devices/lab_pin.sym} 120 -350 0 1 {name=p3 lab=enb}
C {devices/lab_pin.sym} 80 -380 0 0 {name=p4 lab=en}
C {devices/lab_pin.sym} 120 -250 0 1 {name=p5 lab=enb}
C {devices/lab_pin.sym} 80 -220 0 0 {name=p6 lab=en}
C {devices/lab_pin.sym} 120 -220 0 1 {name=p7 lab=vss}
C {devices/lab_pin.sym} 120 -190 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MPD
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -320 0 0 {name=MPDE
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -220 0 0 {name=MNDE
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -140 0 0 {name=MND
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -430 0 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 320 -400 0 1 {name=p10 lab=vdd}
C {devices/lab_pin.sym} 320 -370 0 1 {name=p11 lab=pd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=p12 lab=d}
C {devices/lab_pin.sym} 320 -350 0 1 {name=p13 lab=pd}
C {devices/lab_pin.sym} 320 -320 0 1 {name=p14 lab=vdd}
C {devices/lab_pin.sym} 320 -290 0 1 {name=p15 lab=x}
C {devices/lab_pin.sym} 280 -320 0 0 {name=p16 lab=enb}
C {devices/lab_pin.sym} 320 -250 0 1 {name=p17 lab=x}
C {devices/lab_pin.sym} 280 -220 0 0 {name=p18 lab=en}
C {devices/lab_pin.sym} 320 -220 0 1 {name=p19 lab=vss}
C {devices/lab_pin.sym} 320 -190 0 1 {name=p25 lab=nd}
C {devices/lab_pin.sym} 320 -170 0 1 {name=p26 lab=nd}
C {devices/lab_pin.sym} 280 -140 0 0 {name=p27 lab=d}
C {devices/lab_pin.sym} 320 -140 0 1 {name=p28 lab=vss}
C {devices/lab_pin.sym} 320 -110 0 1 {name=p29 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -380 0 0 {name=MPQ
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -220 0 0 {name=MNQ
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -410 0 1 {name=p30 lab=vdd}
C {devices/lab_pin.sym} 520 -380 0 1 {name=p31 lab=vdd}
C {devices/lab_pin.sym} 520 -350 0 1 {name=p32 lab=q}
C {devices/lab_pin.sym} 480 -380 0 0 {name=p33 lab=x}
C {devices/lab_pin.sym} 520 -250 0 1 {name=p34 lab=q}
C {devices/lab_pin.sym} 480 -220 0 0 {name=p35 lab=x}
C {devices/lab_pin.sym} 520 -220 0 1 {name=p36 lab=vss}
C {devices/lab_pin.sym} 520 -190 0 1 {name=p37 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=MPF
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -320 0 0 {name=MPFE
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -220 0 0 {name=MNFE
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -140 0 0 {name=MNF
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -430 0 1 {name=p40 lab=vdd}
C {devices/lab_pin.sym} 720 -400 0 1 {name=p41 lab=vdd}
C {devices/lab_pin.sym} 720 -370 0 1 {name=p42 lab=pf}
C {devices/lab_pin.sym} 680 -400 0 0 {name=p43 lab=q}
C {devices/lab_pin.sym} 720 -350 0 1 {name=p44 lab=pf}
C {devices/lab_pin.sym} 720 -320 0 1 {name=p45 lab=vdd}
C {devices/lab_pin.sym} 720 -290 0 1 {name=p46 lab=x}
C {devices/lab_pin.sym} 680 -320 0 0 {name=p47 lab=en}
C {devices/lab_pin.sym} 720 -250 0 1 {name=p48 lab=x}
C {devices/lab_pin.sym} 680 -220 0 0 {name=p49 lab=enb}
C {devices/lab_pin.sym} 720 -220 0 1 {name=p50 lab=vss}
C {devices/lab_pin.sym} 720 -190 0 1 {name=p51 lab=nf}
C {devices/lab_pin.sym} 720 -170 0 1 {name=p52 lab=nf}
C {devices/lab_pin.sym} 680 -140 0 0 {name=p53 lab=q}
C {devices/lab_pin.sym} 720 -140 0 1 {name=p54 lab=vss}
C {devices/lab_pin.sym} 720 -110 0 1 {name=p55 lab=vss}
C {devices/iopin.sym} -300 -440 0 0 {name=p60 lab=d}
C {devices/iopin.sym} -300 -410 0 0 {name=p61 lab=en}
C {devices/iopin.sym} -300 -380 0 0 {name=p62 lab=q}
C {devices/iopin.sym} -300 -350 0 0 {name=p63 lab=vdd}
C {devices/iopin.sym} -300 -320 0 0 {name=p64 lab=vss}
