v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_mlatch    Input latch of two sources, transparent while en is high} -400 -480 0 0 0.4 0.4 {}
T {typed out by scripts/leafdraw.tcl from its device table} -400 -445 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=du}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=dt}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=sel}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=sel_n}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=q}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=NE
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p9 lab=en_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=p10 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=p11 lab=en}
C {devices/lab_pin.sym} 20 0 0 1 {name=p12 lab=vss}
T {local enable inverter, as in qs_latch} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=PE
w=0.20u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=p13 lab=vdd}
C {devices/lab_pin.sym} 580 30 0 1 {name=p14 lab=en_n}
C {devices/lab_pin.sym} 540 0 0 0 {name=p15 lab=en}
C {devices/lab_pin.sym} 580 0 0 1 {name=p16 lab=vdd}
T {as in qs_latch} 670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=PUD
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=p17 lab=vdd}
C {devices/lab_pin.sym} 1140 30 0 1 {name=p18 lab=pu1}
C {devices/lab_pin.sym} 1100 0 0 0 {name=p19 lab=du}
C {devices/lab_pin.sym} 1140 0 0 1 {name=p20 lab=vdd}
T {pin source, clocked inverter of three in series} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=PUS
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=p21 lab=pu1}
C {devices/lab_pin.sym} 20 230 0 1 {name=p22 lab=pu2}
C {devices/lab_pin.sym} -20 200 0 0 {name=p23 lab=sel}
C {devices/lab_pin.sym} 20 200 0 1 {name=p24 lab=vdd}
T {open while sel is low} 110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=PUE
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 170 0 1 {name=p25 lab=pu2}
C {devices/lab_pin.sym} 580 230 0 1 {name=p26 lab=x}
C {devices/lab_pin.sym} 540 200 0 0 {name=p27 lab=en_n}
C {devices/lab_pin.sym} 580 200 0 1 {name=p28 lab=vdd}
T {clock device next to the storage node} 670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=NUE
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 170 0 1 {name=p29 lab=x}
C {devices/lab_pin.sym} 1140 230 0 1 {name=p30 lab=nu2}
C {devices/lab_pin.sym} 1100 200 0 0 {name=p31 lab=en}
C {devices/lab_pin.sym} 1140 200 0 1 {name=p32 lab=vss}
T {clock device next to the storage node} 1230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=NUS
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=p33 lab=nu2}
C {devices/lab_pin.sym} 20 430 0 1 {name=p34 lab=nu1}
C {devices/lab_pin.sym} -20 400 0 0 {name=p35 lab=sel_n}
C {devices/lab_pin.sym} 20 400 0 1 {name=p36 lab=vss}
T {open while sel is low} 110 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=NUD
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 370 0 1 {name=p37 lab=nu1}
C {devices/lab_pin.sym} 580 430 0 1 {name=p38 lab=vss}
C {devices/lab_pin.sym} 540 400 0 0 {name=p39 lab=du}
C {devices/lab_pin.sym} 580 400 0 1 {name=p40 lab=vss}
T {pin source} 670 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 400 0 0 {name=PTD
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 370 0 1 {name=p41 lab=vdd}
C {devices/lab_pin.sym} 1140 430 0 1 {name=p42 lab=pt1}
C {devices/lab_pin.sym} 1100 400 0 0 {name=p43 lab=dt}
C {devices/lab_pin.sym} 1140 400 0 1 {name=p44 lab=vdd}
T {trim source, a mirror of the pin stack} 1230 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=PTS
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=p45 lab=pt1}
C {devices/lab_pin.sym} 20 630 0 1 {name=p46 lab=pt2}
C {devices/lab_pin.sym} -20 600 0 0 {name=p47 lab=sel_n}
C {devices/lab_pin.sym} 20 600 0 1 {name=p48 lab=vdd}
T {open while sel is high} 110 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 600 0 0 {name=PTE
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 570 0 1 {name=p49 lab=pt2}
C {devices/lab_pin.sym} 580 630 0 1 {name=p50 lab=x}
C {devices/lab_pin.sym} 540 600 0 0 {name=p51 lab=en_n}
C {devices/lab_pin.sym} 580 600 0 1 {name=p52 lab=vdd}
T {as PUE} 670 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 600 0 0 {name=NTE
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 570 0 1 {name=p53 lab=x}
C {devices/lab_pin.sym} 1140 630 0 1 {name=p54 lab=nt2}
C {devices/lab_pin.sym} 1100 600 0 0 {name=p55 lab=en}
C {devices/lab_pin.sym} 1140 600 0 1 {name=p56 lab=vss}
T {as NUE} 1230 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=NTS
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=p57 lab=nt2}
C {devices/lab_pin.sym} 20 830 0 1 {name=p58 lab=nt1}
C {devices/lab_pin.sym} -20 800 0 0 {name=p59 lab=sel}
C {devices/lab_pin.sym} 20 800 0 1 {name=p60 lab=vss}
T {open while sel is high} 110 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 0 {name=NTD
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 770 0 1 {name=p61 lab=nt1}
C {devices/lab_pin.sym} 580 830 0 1 {name=p62 lab=vss}
C {devices/lab_pin.sym} 540 800 0 0 {name=p63 lab=dt}
C {devices/lab_pin.sym} 580 800 0 1 {name=p64 lab=vss}
T {trim source} 670 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 800 0 0 {name=PQ
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 770 0 1 {name=p65 lab=vdd}
C {devices/lab_pin.sym} 1140 830 0 1 {name=p66 lab=q}
C {devices/lab_pin.sym} 1100 800 0 0 {name=p67 lab=x}
C {devices/lab_pin.sym} 1140 800 0 1 {name=p68 lab=vdd}
T {storage and output inverter, as in qs_latch} 1230 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=NQ
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=p69 lab=q}
C {devices/lab_pin.sym} 20 1030 0 1 {name=p70 lab=vss}
C {devices/lab_pin.sym} -20 1000 0 0 {name=p71 lab=x}
C {devices/lab_pin.sym} 20 1000 0 1 {name=p72 lab=vss}
T {as in qs_latch} 110 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1000 0 0 {name=PF
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 970 0 1 {name=p73 lab=vdd}
C {devices/lab_pin.sym} 580 1030 0 1 {name=p74 lab=pf}
C {devices/lab_pin.sym} 540 1000 0 0 {name=p75 lab=q}
C {devices/lab_pin.sym} 580 1000 0 1 {name=p76 lab=vdd}
T {feedback clocked inverter, weaker} 670 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1000 0 0 {name=PFE
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 970 0 1 {name=p77 lab=pf}
C {devices/lab_pin.sym} 1140 1030 0 1 {name=p78 lab=x}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=p79 lab=en}
C {devices/lab_pin.sym} 1140 1000 0 1 {name=p80 lab=vdd}
T {feedback holds x while en is low} 1230 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=NFE
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=p81 lab=x}
C {devices/lab_pin.sym} 20 1230 0 1 {name=p82 lab=nf}
C {devices/lab_pin.sym} -20 1200 0 0 {name=p83 lab=en_n}
C {devices/lab_pin.sym} 20 1200 0 1 {name=p84 lab=vss}
T {feedback clock device} 110 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1200 0 0 {name=NF
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1170 0 1 {name=p85 lab=nf}
C {devices/lab_pin.sym} 580 1230 0 1 {name=p86 lab=vss}
C {devices/lab_pin.sym} 540 1200 0 0 {name=p87 lab=q}
C {devices/lab_pin.sym} 580 1200 0 1 {name=p88 lab=vss}
T {feedback} 670 1160 0 0 0.2 0.2 {}
