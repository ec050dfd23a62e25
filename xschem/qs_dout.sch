v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_dout    Read data latch, pin latch and pin driver} -400 -480 0 0 0.4 0.4 {}
T {typed out by scripts/leafdraw.tcl from its device table} -400 -445 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=q_n}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=qb_n}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=user}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=rst_n}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=rd}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=dout}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=UP1
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=p10 lab=ue_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=p11 lab=user}
C {devices/lab_pin.sym} 20 0 0 1 {name=p12 lab=vdd}
T {pin enable nand, static, long channel} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=UP2
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=p13 lab=vdd}
C {devices/lab_pin.sym} 580 30 0 1 {name=p14 lab=ue_b}
C {devices/lab_pin.sym} 540 0 0 0 {name=p15 lab=rst_n}
C {devices/lab_pin.sym} 580 0 0 1 {name=p16 lab=vdd}
T {pin enable nand, static, long channel} 670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=UN1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=p17 lab=ue_b}
C {devices/lab_pin.sym} 1140 30 0 1 {name=p18 lab=u1}
C {devices/lab_pin.sym} 1100 0 0 0 {name=p19 lab=user}
C {devices/lab_pin.sym} 1140 0 0 1 {name=p20 lab=vss}
T {pin enable nand stack} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=UN2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=p21 lab=u1}
C {devices/lab_pin.sym} 20 230 0 1 {name=p22 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=p23 lab=rst_n}
C {devices/lab_pin.sym} 20 200 0 1 {name=p24 lab=vss}
T {pin enable nand stack} 110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=TP
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 170 0 1 {name=p25 lab=vdd}
C {devices/lab_pin.sym} 580 230 0 1 {name=p26 lab=rst}
C {devices/lab_pin.sym} 540 200 0 0 {name=p27 lab=rst_n}
C {devices/lab_pin.sym} 580 200 0 1 {name=p28 lab=vdd}
T {reset inverter, static, long channel} 670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=TN1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 170 0 1 {name=p29 lab=rst}
C {devices/lab_pin.sym} 1140 230 0 1 {name=p30 lab=t1}
C {devices/lab_pin.sym} 1100 200 0 0 {name=p31 lab=rst_n}
C {devices/lab_pin.sym} 1140 200 0 1 {name=p32 lab=vss}
T {reset inverter stack, off in standby} 1230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=TN2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=p33 lab=t1}
C {devices/lab_pin.sym} 20 430 0 1 {name=p34 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=p35 lab=rst_n}
C {devices/lab_pin.sym} 20 400 0 1 {name=p36 lab=vss}
T {reset inverter stack, second device} 110 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 400 0 0 {name=RA1
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 370 0 1 {name=p37 lab=vdd}
C {devices/lab_pin.sym} 580 430 0 1 {name=p38 lab=ra}
C {devices/lab_pin.sym} 540 400 0 0 {name=p39 lab=q_n}
C {devices/lab_pin.sym} 580 400 0 1 {name=p40 lab=vdd}
T {read data nand, weak pull-up puts the trip below the common dip} 670 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 400 0 0 {name=RA2
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 370 0 1 {name=p41 lab=vdd}
C {devices/lab_pin.sym} 1140 430 0 1 {name=p42 lab=ra}
C {devices/lab_pin.sym} 1100 400 0 0 {name=p43 lab=rb}
C {devices/lab_pin.sym} 1140 400 0 1 {name=p44 lab=vdd}
T {read data nand, holds the state} 1230 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=RA4
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=p45 lab=ra}
C {devices/lab_pin.sym} 20 630 0 1 {name=p46 lab=r1}
C {devices/lab_pin.sym} -20 600 0 0 {name=p47 lab=rb}
C {devices/lab_pin.sym} 20 600 0 1 {name=p48 lab=vss}
T {feedback stack, off in standby in one state} 110 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=RA5
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 570 0 1 {name=p49 lab=r1}
C {devices/lab_pin.sym} 580 630 0 1 {name=p50 lab=r2}
C {devices/lab_pin.sym} 540 600 0 0 {name=p51 lab=rb}
C {devices/lab_pin.sym} 580 600 0 1 {name=p52 lab=vss}
T {feedback stack, second device} 670 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 600 0 0 {name=RA3
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 570 0 1 {name=p53 lab=r2}
C {devices/lab_pin.sym} 1140 630 0 1 {name=p54 lab=vss}
C {devices/lab_pin.sym} 1100 600 0 0 {name=p55 lab=q_n}
C {devices/lab_pin.sym} 1140 600 0 1 {name=p56 lab=vss}
T {at the rail, so the load on q_n does not depend on the stored bit} 1230 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=RB1
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=p57 lab=vdd}
C {devices/lab_pin.sym} 20 830 0 1 {name=p58 lab=rb}
C {devices/lab_pin.sym} -20 800 0 0 {name=p59 lab=qb_n}
C {devices/lab_pin.sym} 20 800 0 1 {name=p60 lab=vdd}
T {as RA1} 110 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 800 0 0 {name=RB2
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 770 0 1 {name=p61 lab=vdd}
C {devices/lab_pin.sym} 580 830 0 1 {name=p62 lab=rb}
C {devices/lab_pin.sym} 540 800 0 0 {name=p63 lab=ra}
C {devices/lab_pin.sym} 580 800 0 1 {name=p64 lab=vdd}
T {as RA2} 670 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 800 0 0 {name=RB4
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 770 0 1 {name=p65 lab=rb}
C {devices/lab_pin.sym} 1140 830 0 1 {name=p66 lab=r3}
C {devices/lab_pin.sym} 1100 800 0 0 {name=p67 lab=ra}
C {devices/lab_pin.sym} 1140 800 0 1 {name=p68 lab=vss}
T {as RA4} 1230 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=RB5
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=p69 lab=r3}
C {devices/lab_pin.sym} 20 1030 0 1 {name=p70 lab=r4}
C {devices/lab_pin.sym} -20 1000 0 0 {name=p71 lab=ra}
C {devices/lab_pin.sym} 20 1000 0 1 {name=p72 lab=vss}
T {as RA5} 110 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=RB3
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 970 0 1 {name=p73 lab=r4}
C {devices/lab_pin.sym} 580 1030 0 1 {name=p74 lab=vss}
C {devices/lab_pin.sym} 540 1000 0 0 {name=p75 lab=qb_n}
C {devices/lab_pin.sym} 580 1000 0 1 {name=p76 lab=vss}
T {as RA3} 670 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1000 0 0 {name=OP
w=0.30u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 970 0 1 {name=p77 lab=vdd}
C {devices/lab_pin.sym} 1140 1030 0 1 {name=p78 lab=rd}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=p79 lab=rb}
C {devices/lab_pin.sym} 1140 1000 0 1 {name=p80 lab=vdd}
T {rd buffer, long channel for standby} 1230 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=O1N
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=p81 lab=rd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=p82 lab=o1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=p83 lab=rb}
C {devices/lab_pin.sym} 20 1200 0 1 {name=p84 lab=vss}
T {rd buffer stack} 110 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1200 0 0 {name=O2N
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1170 0 1 {name=p85 lab=o1}
C {devices/lab_pin.sym} 580 1230 0 1 {name=p86 lab=vss}
C {devices/lab_pin.sym} 540 1200 0 0 {name=p87 lab=rb}
C {devices/lab_pin.sym} 580 1200 0 1 {name=p88 lab=vss}
T {rd buffer stack, second device} 670 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1200 0 0 {name=AP1
w=5.00u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1170 0 1 {name=p89 lab=vdd}
C {devices/lab_pin.sym} 1140 1230 0 1 {name=p90 lab=a1}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=p91 lab=ue_b}
C {devices/lab_pin.sym} 1140 1200 0 1 {name=p92 lab=vdd}
T {user gate of the set pull-up, static and wide so it adds no delay} 1230 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=AP2
w=1.60u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 0 1 {name=p93 lab=a1}
C {devices/lab_pin.sym} 20 1430 0 1 {name=p94 lab=dout_q}
C {devices/lab_pin.sym} -20 1400 0 0 {name=p95 lab=q_n}
C {devices/lab_pin.sym} 20 1400 0 1 {name=p96 lab=vdd}
T {set pull-up, with AN1 puts the trip near vdd/4, past the common dip} 110 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1400 0 0 {name=AP3
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1370 0 1 {name=p97 lab=vdd}
C {devices/lab_pin.sym} 580 1430 0 1 {name=p98 lab=dout_q}
C {devices/lab_pin.sym} 540 1400 0 0 {name=p99 lab=dout_b}
C {devices/lab_pin.sym} 580 1400 0 1 {name=p100 lab=vdd}
T {pin latch feedback, only holds the state} 670 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1400 0 0 {name=AN3
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1370 0 1 {name=p101 lab=dout_q}
C {devices/lab_pin.sym} 1140 1430 0 1 {name=p102 lab=a3}
C {devices/lab_pin.sym} 1100 1400 0 0 {name=p103 lab=dout_b}
C {devices/lab_pin.sym} 1140 1400 0 1 {name=p104 lab=vss}
T {pin latch feedback stack, off in standby in one state} 1230 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=AN5
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 0 1 {name=p105 lab=a3}
C {devices/lab_pin.sym} 20 1630 0 1 {name=p106 lab=a2}
C {devices/lab_pin.sym} -20 1600 0 0 {name=p107 lab=dout_b}
C {devices/lab_pin.sym} 20 1600 0 1 {name=p108 lab=vss}
T {pin latch feedback stack, second device} 110 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1600 0 0 {name=AN1
w=0.80u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1570 0 1 {name=p109 lab=a2}
C {devices/lab_pin.sym} 580 1630 0 1 {name=p110 lab=vss}
C {devices/lab_pin.sym} 540 1600 0 0 {name=p111 lab=q_n}
C {devices/lab_pin.sym} 580 1600 0 1 {name=p112 lab=vss}
T {skew pull-down at the rail, keeps the load on q_n independent of dout} 670 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1600 0 0 {name=AN2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1570 0 1 {name=p113 lab=a2}
C {devices/lab_pin.sym} 1140 1630 0 1 {name=p114 lab=vss}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=p115 lab=ue_b}
C {devices/lab_pin.sym} 1140 1600 0 1 {name=p116 lab=vss}
T {holds the latch while user is low} 1230 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=AN4
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1770 0 1 {name=p117 lab=dout_q}
C {devices/lab_pin.sym} 20 1830 0 1 {name=p118 lab=a4}
C {devices/lab_pin.sym} -20 1800 0 0 {name=p119 lab=rst}
C {devices/lab_pin.sym} 20 1800 0 1 {name=p120 lab=vss}
T {reset clears the pin latch} 110 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1800 0 0 {name=AN6
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1770 0 1 {name=p121 lab=a4}
C {devices/lab_pin.sym} 580 1830 0 1 {name=p122 lab=vss}
C {devices/lab_pin.sym} 540 1800 0 0 {name=p123 lab=rst}
C {devices/lab_pin.sym} 580 1800 0 1 {name=p124 lab=vss}
T {reset stack, off in standby} 670 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1800 0 0 {name=BP1
w=5.00u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1770 0 1 {name=p125 lab=vdd}
C {devices/lab_pin.sym} 1140 1830 0 1 {name=p126 lab=b1}
C {devices/lab_pin.sym} 1100 1800 0 0 {name=p127 lab=ue_b}
C {devices/lab_pin.sym} 1140 1800 0 1 {name=p128 lab=vdd}
T {as AP1} 1230 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=BP2
w=1.60u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1970 0 1 {name=p129 lab=b1}
C {devices/lab_pin.sym} 20 2030 0 1 {name=p130 lab=dout_b}
C {devices/lab_pin.sym} -20 2000 0 0 {name=p131 lab=qb_n}
C {devices/lab_pin.sym} 20 2000 0 1 {name=p132 lab=vdd}
T {reset pull-up, as AP2, drives the pin driver directly} 110 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2000 0 0 {name=BP3
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1970 0 1 {name=p133 lab=vdd}
C {devices/lab_pin.sym} 580 2030 0 1 {name=p134 lab=dout_b}
C {devices/lab_pin.sym} 540 2000 0 0 {name=p135 lab=dout_q}
C {devices/lab_pin.sym} 580 2000 0 1 {name=p136 lab=vdd}
T {pin latch feedback, pulls dout_b up in reset} 670 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2000 0 0 {name=BN3
w=1.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1970 0 1 {name=p137 lab=dout_b}
C {devices/lab_pin.sym} 1140 2030 0 1 {name=p138 lab=b3}
C {devices/lab_pin.sym} 1100 2000 0 0 {name=p139 lab=dout_q}
C {devices/lab_pin.sym} 1140 2000 0 1 {name=p140 lab=vss}
T {set path into the pin driver, stacked for the standby leak} 1230 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=BN5
w=1.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2170 0 1 {name=p141 lab=b3}
C {devices/lab_pin.sym} 20 2230 0 1 {name=p142 lab=b2}
C {devices/lab_pin.sym} -20 2200 0 0 {name=p143 lab=dout_q}
C {devices/lab_pin.sym} 20 2200 0 1 {name=p144 lab=vss}
T {set path, second device} 110 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2200 0 0 {name=BN1
w=0.80u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 2170 0 1 {name=p145 lab=b2}
C {devices/lab_pin.sym} 580 2230 0 1 {name=p146 lab=vss}
C {devices/lab_pin.sym} 540 2200 0 0 {name=p147 lab=qb_n}
C {devices/lab_pin.sym} 580 2200 0 1 {name=p148 lab=vss}
T {as AN1} 670 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2200 0 0 {name=BN2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 2170 0 1 {name=p149 lab=b2}
C {devices/lab_pin.sym} 1140 2230 0 1 {name=p150 lab=vss}
C {devices/lab_pin.sym} 1100 2200 0 0 {name=p151 lab=ue_b}
C {devices/lab_pin.sym} 1140 2200 0 1 {name=p152 lab=vss}
T {as AN2} 1230 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=FP
w=1.60u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2370 0 1 {name=p153 lab=vdd}
C {devices/lab_pin.sym} 20 2430 0 1 {name=p154 lab=dout}
C {devices/lab_pin.sym} -20 2400 0 0 {name=p155 lab=dout_b}
C {devices/lab_pin.sym} 20 2400 0 1 {name=p156 lab=vdd}
T {pin pull-up, 15 fF, 0.2 um trades 0.14 ns for a quarter of the leak} 110 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2400 0 0 {name=FN
w=1.00u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 2370 0 1 {name=p157 lab=dout}
C {devices/lab_pin.sym} 580 2430 0 1 {name=p158 lab=vss}
C {devices/lab_pin.sym} 540 2400 0 0 {name=p159 lab=dout_b}
C {devices/lab_pin.sym} 580 2400 0 1 {name=p160 lab=vss}
T {pin pull-down, 15 fF, a single device leaks less than a wide stack's gates} 670 2360 0 0 0.2 0.2 {}
