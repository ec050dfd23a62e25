v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_dout    Read data latch, pin latch and pin driver} -600 -620 0 0 0.4 0.4 {}
T {typed out by xschem/type_read_cells.tcl from its device table} -600 -585 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -560 0 0 {name=p1 lab=q_n}
C {devices/iopin.sym} -600 -530 0 0 {name=p2 lab=qb_n}
C {devices/iopin.sym} -600 -500 0 0 {name=p3 lab=user}
C {devices/iopin.sym} -600 -470 0 0 {name=p4 lab=rst_n}
C {devices/iopin.sym} -600 -440 0 0 {name=p5 lab=rd}
C {devices/iopin.sym} -600 -410 0 0 {name=p6 lab=dout}
C {devices/iopin.sym} -600 -380 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -350 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -520 0 0 {name=UP1
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -550 0 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} -20 -520 0 0 {name=p10 lab=user}
C {devices/lab_pin.sym} 20 -490 0 1 {name=p11 lab=ue_b}
C {devices/lab_pin.sym} 20 -520 0 1 {name=p12 lab=vdd}
T {pin enable nand, static, long channel} 80 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -370 0 0 {name=UP2
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -400 0 1 {name=p13 lab=vdd}
C {devices/lab_pin.sym} -20 -370 0 0 {name=p14 lab=rst_n}
C {devices/lab_pin.sym} 20 -340 0 1 {name=p15 lab=ue_b}
C {devices/lab_pin.sym} 20 -370 0 1 {name=p16 lab=vdd}
T {pin enable nand, static, long channel} 80 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -220 0 0 {name=UN1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -250 0 1 {name=p17 lab=ue_b}
C {devices/lab_pin.sym} -20 -220 0 0 {name=p18 lab=user}
C {devices/lab_pin.sym} 20 -190 0 1 {name=p19 lab=u1}
C {devices/lab_pin.sym} 20 -220 0 1 {name=p20 lab=vss}
T {pin enable nand stack} 80 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -70 0 0 {name=UN2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -100 0 1 {name=p21 lab=u1}
C {devices/lab_pin.sym} -20 -70 0 0 {name=p22 lab=rst_n}
C {devices/lab_pin.sym} 20 -40 0 1 {name=p23 lab=vss}
C {devices/lab_pin.sym} 20 -70 0 1 {name=p24 lab=vss}
T {pin enable nand stack} 80 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=TP
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 50 0 1 {name=p25 lab=vdd}
C {devices/lab_pin.sym} -20 80 0 0 {name=p26 lab=rst_n}
C {devices/lab_pin.sym} 20 110 0 1 {name=p27 lab=rst}
C {devices/lab_pin.sym} 20 80 0 1 {name=p28 lab=vdd}
T {reset inverter, static, long channel} 80 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 230 0 0 {name=TN1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 200 0 1 {name=p29 lab=rst}
C {devices/lab_pin.sym} -20 230 0 0 {name=p30 lab=rst_n}
C {devices/lab_pin.sym} 20 260 0 1 {name=p31 lab=t1}
C {devices/lab_pin.sym} 20 230 0 1 {name=p32 lab=vss}
T {reset inverter stack, off in standby} 80 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=TN2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 350 0 1 {name=p33 lab=t1}
C {devices/lab_pin.sym} -20 380 0 0 {name=p34 lab=rst_n}
C {devices/lab_pin.sym} 20 410 0 1 {name=p35 lab=vss}
C {devices/lab_pin.sym} 20 380 0 1 {name=p36 lab=vss}
T {reset inverter stack, second device} 80 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 530 0 0 {name=RA1
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 500 0 1 {name=p37 lab=vdd}
C {devices/lab_pin.sym} -20 530 0 0 {name=p38 lab=q_n}
C {devices/lab_pin.sym} 20 560 0 1 {name=p39 lab=ra}
C {devices/lab_pin.sym} 20 530 0 1 {name=p40 lab=vdd}
T {read data nand, weak pull-up puts the trip below the common dip} 80 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -520 0 0 {name=RA2
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -550 0 1 {name=p41 lab=vdd}
C {devices/lab_pin.sym} 680 -520 0 0 {name=p42 lab=rb}
C {devices/lab_pin.sym} 720 -490 0 1 {name=p43 lab=ra}
C {devices/lab_pin.sym} 720 -520 0 1 {name=p44 lab=vdd}
T {read data nand, holds the state} 780 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -370 0 0 {name=RA4
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -400 0 1 {name=p45 lab=ra}
C {devices/lab_pin.sym} 680 -370 0 0 {name=p46 lab=rb}
C {devices/lab_pin.sym} 720 -340 0 1 {name=p47 lab=r1}
C {devices/lab_pin.sym} 720 -370 0 1 {name=p48 lab=vss}
T {feedback stack, off in standby in one state} 780 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -220 0 0 {name=RA5
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -250 0 1 {name=p49 lab=r1}
C {devices/lab_pin.sym} 680 -220 0 0 {name=p50 lab=rb}
C {devices/lab_pin.sym} 720 -190 0 1 {name=p51 lab=r2}
C {devices/lab_pin.sym} 720 -220 0 1 {name=p52 lab=vss}
T {feedback stack, second device} 780 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -70 0 0 {name=RA3
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -100 0 1 {name=p53 lab=r2}
C {devices/lab_pin.sym} 680 -70 0 0 {name=p54 lab=q_n}
C {devices/lab_pin.sym} 720 -40 0 1 {name=p55 lab=vss}
C {devices/lab_pin.sym} 720 -70 0 1 {name=p56 lab=vss}
T {at the rail, so the load on q_n does not depend on the stored bit} 780 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 80 0 0 {name=RB1
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 50 0 1 {name=p57 lab=vdd}
C {devices/lab_pin.sym} 680 80 0 0 {name=p58 lab=qb_n}
C {devices/lab_pin.sym} 720 110 0 1 {name=p59 lab=rb}
C {devices/lab_pin.sym} 720 80 0 1 {name=p60 lab=vdd}
T {as RA1} 780 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 230 0 0 {name=RB2
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 200 0 1 {name=p61 lab=vdd}
C {devices/lab_pin.sym} 680 230 0 0 {name=p62 lab=ra}
C {devices/lab_pin.sym} 720 260 0 1 {name=p63 lab=rb}
C {devices/lab_pin.sym} 720 230 0 1 {name=p64 lab=vdd}
T {as RA2} 780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 380 0 0 {name=RB4
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 350 0 1 {name=p65 lab=rb}
C {devices/lab_pin.sym} 680 380 0 0 {name=p66 lab=ra}
C {devices/lab_pin.sym} 720 410 0 1 {name=p67 lab=r3}
C {devices/lab_pin.sym} 720 380 0 1 {name=p68 lab=vss}
T {as RA4} 780 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 530 0 0 {name=RB5
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 500 0 1 {name=p69 lab=r3}
C {devices/lab_pin.sym} 680 530 0 0 {name=p70 lab=ra}
C {devices/lab_pin.sym} 720 560 0 1 {name=p71 lab=r4}
C {devices/lab_pin.sym} 720 530 0 1 {name=p72 lab=vss}
T {as RA5} 780 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -520 0 0 {name=RB3
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -550 0 1 {name=p73 lab=r4}
C {devices/lab_pin.sym} 1380 -520 0 0 {name=p74 lab=qb_n}
C {devices/lab_pin.sym} 1420 -490 0 1 {name=p75 lab=vss}
C {devices/lab_pin.sym} 1420 -520 0 1 {name=p76 lab=vss}
T {as RA3} 1480 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -370 0 0 {name=OP
w=0.30u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=p77 lab=vdd}
C {devices/lab_pin.sym} 1380 -370 0 0 {name=p78 lab=rb}
C {devices/lab_pin.sym} 1420 -340 0 1 {name=p79 lab=rd}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=p80 lab=vdd}
T {rd buffer, long channel for standby} 1480 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -220 0 0 {name=O1N
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=p81 lab=rd}
C {devices/lab_pin.sym} 1380 -220 0 0 {name=p82 lab=rb}
C {devices/lab_pin.sym} 1420 -190 0 1 {name=p83 lab=o1}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=p84 lab=vss}
T {rd buffer stack} 1480 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -70 0 0 {name=O2N
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=p85 lab=o1}
C {devices/lab_pin.sym} 1380 -70 0 0 {name=p86 lab=rb}
C {devices/lab_pin.sym} 1420 -40 0 1 {name=p87 lab=vss}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=p88 lab=vss}
T {rd buffer stack, second device} 1480 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 80 0 0 {name=AP1
w=5.00u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 50 0 1 {name=p89 lab=vdd}
C {devices/lab_pin.sym} 1380 80 0 0 {name=p90 lab=ue_b}
C {devices/lab_pin.sym} 1420 110 0 1 {name=p91 lab=a1}
C {devices/lab_pin.sym} 1420 80 0 1 {name=p92 lab=vdd}
T {user gate of the set pull-up, static and wide so it adds no delay} 1480 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 230 0 0 {name=AP2
w=1.60u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 200 0 1 {name=p93 lab=a1}
C {devices/lab_pin.sym} 1380 230 0 0 {name=p94 lab=q_n}
C {devices/lab_pin.sym} 1420 260 0 1 {name=p95 lab=dout_q}
C {devices/lab_pin.sym} 1420 230 0 1 {name=p96 lab=vdd}
T {set pull-up, with AN1 puts the trip near vdd/4, past the common dip} 1480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 380 0 0 {name=AP3
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 350 0 1 {name=p97 lab=vdd}
C {devices/lab_pin.sym} 1380 380 0 0 {name=p98 lab=dout_b}
C {devices/lab_pin.sym} 1420 410 0 1 {name=p99 lab=dout_q}
C {devices/lab_pin.sym} 1420 380 0 1 {name=p100 lab=vdd}
T {pin latch feedback, only holds the state} 1480 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 530 0 0 {name=AN3
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 500 0 1 {name=p101 lab=dout_q}
C {devices/lab_pin.sym} 1380 530 0 0 {name=p102 lab=dout_b}
C {devices/lab_pin.sym} 1420 560 0 1 {name=p103 lab=a3}
C {devices/lab_pin.sym} 1420 530 0 1 {name=p104 lab=vss}
T {pin latch feedback stack, off in standby in one state} 1480 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -520 0 0 {name=AN5
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -550 0 1 {name=p105 lab=a3}
C {devices/lab_pin.sym} 2080 -520 0 0 {name=p106 lab=dout_b}
C {devices/lab_pin.sym} 2120 -490 0 1 {name=p107 lab=a2}
C {devices/lab_pin.sym} 2120 -520 0 1 {name=p108 lab=vss}
T {pin latch feedback stack, second device} 2180 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -370 0 0 {name=AN1
w=0.80u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=p109 lab=a2}
C {devices/lab_pin.sym} 2080 -370 0 0 {name=p110 lab=q_n}
C {devices/lab_pin.sym} 2120 -340 0 1 {name=p111 lab=vss}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=p112 lab=vss}
T {skew pull-down at the rail, keeps the load on q_n independent of dout} 2180 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -220 0 0 {name=AN2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -250 0 1 {name=p113 lab=a2}
C {devices/lab_pin.sym} 2080 -220 0 0 {name=p114 lab=ue_b}
C {devices/lab_pin.sym} 2120 -190 0 1 {name=p115 lab=vss}
C {devices/lab_pin.sym} 2120 -220 0 1 {name=p116 lab=vss}
T {holds the latch while user is low} 2180 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -70 0 0 {name=AN4
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=p117 lab=dout_q}
C {devices/lab_pin.sym} 2080 -70 0 0 {name=p118 lab=rst}
C {devices/lab_pin.sym} 2120 -40 0 1 {name=p119 lab=a4}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=p120 lab=vss}
T {reset clears the pin latch} 2180 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 80 0 0 {name=AN6
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 50 0 1 {name=p121 lab=a4}
C {devices/lab_pin.sym} 2080 80 0 0 {name=p122 lab=rst}
C {devices/lab_pin.sym} 2120 110 0 1 {name=p123 lab=vss}
C {devices/lab_pin.sym} 2120 80 0 1 {name=p124 lab=vss}
T {reset stack, off in standby} 2180 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 230 0 0 {name=BP1
w=5.00u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 200 0 1 {name=p125 lab=vdd}
C {devices/lab_pin.sym} 2080 230 0 0 {name=p126 lab=ue_b}
C {devices/lab_pin.sym} 2120 260 0 1 {name=p127 lab=b1}
C {devices/lab_pin.sym} 2120 230 0 1 {name=p128 lab=vdd}
T {as AP1} 2180 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 380 0 0 {name=BP2
w=1.60u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 350 0 1 {name=p129 lab=b1}
C {devices/lab_pin.sym} 2080 380 0 0 {name=p130 lab=qb_n}
C {devices/lab_pin.sym} 2120 410 0 1 {name=p131 lab=dout_b}
C {devices/lab_pin.sym} 2120 380 0 1 {name=p132 lab=vdd}
T {reset pull-up, as AP2, drives the pin driver directly} 2180 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 530 0 0 {name=BP3
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 500 0 1 {name=p133 lab=vdd}
C {devices/lab_pin.sym} 2080 530 0 0 {name=p134 lab=dout_q}
C {devices/lab_pin.sym} 2120 560 0 1 {name=p135 lab=dout_b}
C {devices/lab_pin.sym} 2120 530 0 1 {name=p136 lab=vdd}
T {pin latch feedback, pulls dout_b up in reset} 2180 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -520 0 0 {name=BN3
w=1.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -550 0 1 {name=p137 lab=dout_b}
C {devices/lab_pin.sym} 2780 -520 0 0 {name=p138 lab=dout_q}
C {devices/lab_pin.sym} 2820 -490 0 1 {name=p139 lab=b3}
C {devices/lab_pin.sym} 2820 -520 0 1 {name=p140 lab=vss}
T {set path into the pin driver, stacked for the standby leak} 2880 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -370 0 0 {name=BN5
w=1.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=p141 lab=b3}
C {devices/lab_pin.sym} 2780 -370 0 0 {name=p142 lab=dout_q}
C {devices/lab_pin.sym} 2820 -340 0 1 {name=p143 lab=b2}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=p144 lab=vss}
T {set path, second device} 2880 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -220 0 0 {name=BN1
w=0.80u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -250 0 1 {name=p145 lab=b2}
C {devices/lab_pin.sym} 2780 -220 0 0 {name=p146 lab=qb_n}
C {devices/lab_pin.sym} 2820 -190 0 1 {name=p147 lab=vss}
C {devices/lab_pin.sym} 2820 -220 0 1 {name=p148 lab=vss}
T {as AN1} 2880 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -70 0 0 {name=BN2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=p149 lab=b2}
C {devices/lab_pin.sym} 2780 -70 0 0 {name=p150 lab=ue_b}
C {devices/lab_pin.sym} 2820 -40 0 1 {name=p151 lab=vss}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=p152 lab=vss}
T {as AN2} 2880 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 80 0 0 {name=FP
w=1.60u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 50 0 1 {name=p153 lab=vdd}
C {devices/lab_pin.sym} 2780 80 0 0 {name=p154 lab=dout_b}
C {devices/lab_pin.sym} 2820 110 0 1 {name=p155 lab=dout}
C {devices/lab_pin.sym} 2820 80 0 1 {name=p156 lab=vdd}
T {pin pull-up, 15 fF, 0.2 um trades 0.14 ns for a quarter of the leak} 2880 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 230 0 0 {name=FN
w=1.00u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 200 0 1 {name=p157 lab=dout}
C {devices/lab_pin.sym} 2780 230 0 0 {name=p158 lab=dout_b}
C {devices/lab_pin.sym} 2820 260 0 1 {name=p159 lab=vss}
C {devices/lab_pin.sym} 2820 230 0 1 {name=p160 lab=vss}
T {pin pull-down, 15 fF, a single device leaks less than a wide stack's gates} 2880 180 0 0 0.2 0.2 {}
