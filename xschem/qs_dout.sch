v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_dout    Read data latches and pin driver} -600 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -560 0 0 {name=p1 lab=q_n}
C {devices/iopin.sym} -600 -530 0 0 {name=p2 lab=qb_n}
C {devices/iopin.sym} -600 -500 0 0 {name=p3 lab=user}
C {devices/iopin.sym} -600 -470 0 0 {name=p4 lab=rst_n}
C {devices/iopin.sym} -600 -440 0 0 {name=p5 lab=rd}
C {devices/iopin.sym} -600 -410 0 0 {name=p6 lab=dout}
C {devices/iopin.sym} -600 -380 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -350 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -520 0 0 {name=SP
w=0.20u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -550 0 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} -20 -520 0 0 {name=p10 lab=q_n}
C {devices/lab_pin.sym} 20 -490 0 1 {name=p11 lab=set}
C {devices/lab_pin.sym} 20 -520 0 1 {name=p12 lab=vdd}
T {weak long pull-up puts the trip near vdd/3, past the common dip} 80 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -370 0 0 {name=SN
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -400 0 1 {name=p13 lab=set}
C {devices/lab_pin.sym} -20 -370 0 0 {name=p14 lab=q_n}
C {devices/lab_pin.sym} 20 -340 0 1 {name=p15 lab=vss}
C {devices/lab_pin.sym} 20 -370 0 1 {name=p16 lab=vss}
T {strong pull-down for the low trip point} 80 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=RP
w=0.20u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -250 0 1 {name=p17 lab=vdd}
C {devices/lab_pin.sym} -20 -220 0 0 {name=p18 lab=qb_n}
C {devices/lab_pin.sym} 20 -190 0 1 {name=p19 lab=reset}
C {devices/lab_pin.sym} 20 -220 0 1 {name=p20 lab=vdd}
T {as XSP} 80 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -70 0 0 {name=RN
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -100 0 1 {name=p21 lab=reset}
C {devices/lab_pin.sym} -20 -70 0 0 {name=p22 lab=qb_n}
C {devices/lab_pin.sym} 20 -40 0 1 {name=p23 lab=vss}
C {devices/lab_pin.sym} 20 -70 0 1 {name=p24 lab=vss}
T {as XSN} 80 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=B1P
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 50 0 1 {name=p25 lab=vdd}
C {devices/lab_pin.sym} -20 80 0 0 {name=p26 lab=set}
C {devices/lab_pin.sym} 20 110 0 1 {name=p27 lab=b1}
C {devices/lab_pin.sym} 20 80 0 1 {name=p28 lab=vdd}
T {on in standby, minimum length} 80 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 230 0 0 {name=B2P
w=0.30u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 200 0 1 {name=p29 lab=b1}
C {devices/lab_pin.sym} -20 230 0 0 {name=p30 lab=rd_q}
C {devices/lab_pin.sym} 20 260 0 1 {name=p31 lab=rd_b}
C {devices/lab_pin.sym} 20 230 0 1 {name=p32 lab=vdd}
T {off in standby in one state, long channel} 80 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=B1N
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 350 0 1 {name=p33 lab=rd_b}
C {devices/lab_pin.sym} -20 380 0 0 {name=p34 lab=set}
C {devices/lab_pin.sym} 20 410 0 1 {name=p35 lab=b3}
C {devices/lab_pin.sym} 20 380 0 1 {name=p36 lab=vss}
T {set stack, off in standby} 80 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 530 0 0 {name=B2N
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 500 0 1 {name=p37 lab=b3}
C {devices/lab_pin.sym} -20 530 0 0 {name=p38 lab=set}
C {devices/lab_pin.sym} 20 560 0 1 {name=p39 lab=vss}
C {devices/lab_pin.sym} 20 530 0 1 {name=p40 lab=vss}
T {set stack, second device} 80 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -520 0 0 {name=B3N
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -550 0 1 {name=p41 lab=rd_b}
C {devices/lab_pin.sym} 680 -520 0 0 {name=p42 lab=rd_q}
C {devices/lab_pin.sym} 720 -490 0 1 {name=p43 lab=b4}
C {devices/lab_pin.sym} 720 -520 0 1 {name=p44 lab=vss}
T {feedback stack, only holds the state} 780 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -370 0 0 {name=B4N
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -400 0 1 {name=p45 lab=b4}
C {devices/lab_pin.sym} 680 -370 0 0 {name=p46 lab=rd_q}
C {devices/lab_pin.sym} 720 -340 0 1 {name=p47 lab=vss}
C {devices/lab_pin.sym} 720 -370 0 1 {name=p48 lab=vss}
T {feedback stack, second device} 780 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -220 0 0 {name=Q1P
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -250 0 1 {name=p49 lab=vdd}
C {devices/lab_pin.sym} 680 -220 0 0 {name=p50 lab=reset}
C {devices/lab_pin.sym} 720 -190 0 1 {name=p51 lab=q1}
C {devices/lab_pin.sym} 720 -220 0 1 {name=p52 lab=vdd}
T {as XB1P} 780 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -70 0 0 {name=Q2P
w=0.30u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -100 0 1 {name=p53 lab=q1}
C {devices/lab_pin.sym} 680 -70 0 0 {name=p54 lab=rd_b}
C {devices/lab_pin.sym} 720 -40 0 1 {name=p55 lab=rd_q}
C {devices/lab_pin.sym} 720 -70 0 1 {name=p56 lab=vdd}
T {as XB2P} 780 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=Q1N
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 50 0 1 {name=p57 lab=rd_q}
C {devices/lab_pin.sym} 680 80 0 0 {name=p58 lab=reset}
C {devices/lab_pin.sym} 720 110 0 1 {name=p59 lab=q3}
C {devices/lab_pin.sym} 720 80 0 1 {name=p60 lab=vss}
T {reset stack, off in standby} 780 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 230 0 0 {name=Q2N
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 200 0 1 {name=p61 lab=q3}
C {devices/lab_pin.sym} 680 230 0 0 {name=p62 lab=reset}
C {devices/lab_pin.sym} 720 260 0 1 {name=p63 lab=vss}
C {devices/lab_pin.sym} 720 230 0 1 {name=p64 lab=vss}
T {reset stack, second device} 780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 380 0 0 {name=Q3N
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 350 0 1 {name=p65 lab=rd_q}
C {devices/lab_pin.sym} 680 380 0 0 {name=p66 lab=rd_b}
C {devices/lab_pin.sym} 720 410 0 1 {name=p67 lab=q4}
C {devices/lab_pin.sym} 720 380 0 1 {name=p68 lab=vss}
T {as XB3N} 780 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 530 0 0 {name=Q4N
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 500 0 1 {name=p69 lab=q4}
C {devices/lab_pin.sym} 680 530 0 0 {name=p70 lab=rd_b}
C {devices/lab_pin.sym} 720 560 0 1 {name=p71 lab=vss}
C {devices/lab_pin.sym} 720 530 0 1 {name=p72 lab=vss}
T {as XB4N} 780 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -520 0 0 {name=OP
w=0.30u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -550 0 1 {name=p73 lab=vdd}
C {devices/lab_pin.sym} 1380 -520 0 0 {name=p74 lab=rd_b}
C {devices/lab_pin.sym} 1420 -490 0 1 {name=p75 lab=rd}
C {devices/lab_pin.sym} 1420 -520 0 1 {name=p76 lab=vdd}
T {rd buffer, long channel for standby} 1480 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -370 0 0 {name=O1N
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=p77 lab=rd}
C {devices/lab_pin.sym} 1380 -370 0 0 {name=p78 lab=rd_b}
C {devices/lab_pin.sym} 1420 -340 0 1 {name=p79 lab=o1}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=p80 lab=vss}
T {rd buffer stack} 1480 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -220 0 0 {name=O2N
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=p81 lab=o1}
C {devices/lab_pin.sym} 1380 -220 0 0 {name=p82 lab=rd_b}
C {devices/lab_pin.sym} 1420 -190 0 1 {name=p83 lab=vss}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=p84 lab=vss}
T {rd buffer stack, second device} 1480 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -70 0 0 {name=D1N
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=p85 lab=dout_b}
C {devices/lab_pin.sym} 1380 -70 0 0 {name=p86 lab=rst_n}
C {devices/lab_pin.sym} 1420 -40 0 1 {name=p87 lab=d1}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=p88 lab=vss}
T {on in standby, wide for the four-high set path} 1480 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 80 0 0 {name=D2N
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 50 0 1 {name=p89 lab=d1}
C {devices/lab_pin.sym} 1380 80 0 0 {name=p90 lab=set}
C {devices/lab_pin.sym} 1420 110 0 1 {name=p91 lab=d2}
C {devices/lab_pin.sym} 1420 80 0 1 {name=p92 lab=vss}
T {set stack, off in standby} 1480 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 230 0 0 {name=D3N
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 200 0 1 {name=p93 lab=d2}
C {devices/lab_pin.sym} 1380 230 0 0 {name=p94 lab=set}
C {devices/lab_pin.sym} 1420 260 0 1 {name=p95 lab=d3}
C {devices/lab_pin.sym} 1420 230 0 1 {name=p96 lab=vss}
T {set stack, second device} 1480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 380 0 0 {name=D4N
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 350 0 1 {name=p97 lab=d3}
C {devices/lab_pin.sym} 1380 380 0 0 {name=p98 lab=user}
C {devices/lab_pin.sym} 1420 410 0 1 {name=p99 lab=vss}
C {devices/lab_pin.sym} 1420 380 0 1 {name=p100 lab=vss}
T {user gate, pin updates on user reads only} 1480 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 530 0 0 {name=D5N
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 500 0 1 {name=p101 lab=d1}
C {devices/lab_pin.sym} 1380 530 0 0 {name=p102 lab=dout_q}
C {devices/lab_pin.sym} 1420 560 0 1 {name=p103 lab=d5}
C {devices/lab_pin.sym} 1420 530 0 1 {name=p104 lab=vss}
T {feedback stack, only holds the state} 1480 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -520 0 0 {name=D6N
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -550 0 1 {name=p105 lab=d5}
C {devices/lab_pin.sym} 2080 -520 0 0 {name=p106 lab=dout_q}
C {devices/lab_pin.sym} 2120 -490 0 1 {name=p107 lab=vss}
C {devices/lab_pin.sym} 2120 -520 0 1 {name=p108 lab=vss}
T {feedback stack, second device} 2180 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -370 0 0 {name=D1P
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=p109 lab=vdd}
C {devices/lab_pin.sym} 2080 -370 0 0 {name=p110 lab=rst_n}
C {devices/lab_pin.sym} 2120 -340 0 1 {name=p111 lab=dout_b}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=p112 lab=vdd}
T {reset pull-up, slow is fine, long channel} 2180 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -220 0 0 {name=D2P
w=0.45u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -250 0 1 {name=p113 lab=vdd}
C {devices/lab_pin.sym} 2080 -220 0 0 {name=p114 lab=set}
C {devices/lab_pin.sym} 2120 -190 0 1 {name=p115 lab=d8}
C {devices/lab_pin.sym} 2120 -220 0 1 {name=p116 lab=vdd}
T {on in standby, wide for the dout fall} 2180 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -70 0 0 {name=D3P
w=0.30u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=p117 lab=vdd}
C {devices/lab_pin.sym} 2080 -70 0 0 {name=p118 lab=user}
C {devices/lab_pin.sym} 2120 -40 0 1 {name=p119 lab=d8}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=p120 lab=vdd}
T {user level is static, long channel} 2180 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 80 0 0 {name=D4P
w=0.45u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 50 0 1 {name=p121 lab=d8}
C {devices/lab_pin.sym} 2080 80 0 0 {name=p122 lab=dout_q}
C {devices/lab_pin.sym} 2120 110 0 1 {name=p123 lab=dout_b}
C {devices/lab_pin.sym} 2120 80 0 1 {name=p124 lab=vdd}
T {feedback, drives the pin driver gates on a fall} 2180 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 230 0 0 {name=E1N
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 200 0 1 {name=p125 lab=dout_q}
C {devices/lab_pin.sym} 2080 230 0 0 {name=p126 lab=reset}
C {devices/lab_pin.sym} 2120 260 0 1 {name=p127 lab=e1}
C {devices/lab_pin.sym} 2120 230 0 1 {name=p128 lab=vss}
T {reset stack, off in standby} 2180 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 380 0 0 {name=E2N
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 350 0 1 {name=p129 lab=e1}
C {devices/lab_pin.sym} 2080 380 0 0 {name=p130 lab=reset}
C {devices/lab_pin.sym} 2120 410 0 1 {name=p131 lab=e2}
C {devices/lab_pin.sym} 2120 380 0 1 {name=p132 lab=vss}
T {reset stack, second device} 2180 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 530 0 0 {name=E3N
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 500 0 1 {name=p133 lab=e2}
C {devices/lab_pin.sym} 2080 530 0 0 {name=p134 lab=user}
C {devices/lab_pin.sym} 2120 560 0 1 {name=p135 lab=vss}
C {devices/lab_pin.sym} 2120 530 0 1 {name=p136 lab=vss}
T {user gate} 2180 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -520 0 0 {name=E4N
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -550 0 1 {name=p137 lab=dout_q}
C {devices/lab_pin.sym} 2780 -520 0 0 {name=p138 lab=dout_b}
C {devices/lab_pin.sym} 2820 -490 0 1 {name=p139 lab=e4}
C {devices/lab_pin.sym} 2820 -520 0 1 {name=p140 lab=vss}
T {feedback stack, only holds the state} 2880 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -370 0 0 {name=E5N
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=p141 lab=e4}
C {devices/lab_pin.sym} 2780 -370 0 0 {name=p142 lab=dout_b}
C {devices/lab_pin.sym} 2820 -340 0 1 {name=p143 lab=vss}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=p144 lab=vss}
T {feedback stack, second device} 2880 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -220 0 0 {name=E1P
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -250 0 1 {name=p145 lab=vdd}
C {devices/lab_pin.sym} 2780 -220 0 0 {name=p146 lab=reset}
C {devices/lab_pin.sym} 2820 -190 0 1 {name=p147 lab=e6}
C {devices/lab_pin.sym} 2820 -220 0 1 {name=p148 lab=vdd}
T {on in standby, minimum} 2880 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -70 0 0 {name=E2P
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=p149 lab=vdd}
C {devices/lab_pin.sym} 2780 -70 0 0 {name=p150 lab=user}
C {devices/lab_pin.sym} 2820 -40 0 1 {name=p151 lab=e6}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=p152 lab=vdd}
T {user level is static, long channel} 2880 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 80 0 0 {name=E3P
w=0.15u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 50 0 1 {name=p153 lab=e6}
C {devices/lab_pin.sym} 2780 80 0 0 {name=p154 lab=dout_b}
C {devices/lab_pin.sym} 2820 110 0 1 {name=p155 lab=dout_q}
C {devices/lab_pin.sym} 2820 80 0 1 {name=p156 lab=vdd}
T {feedback, light node} 2880 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 230 0 0 {name=FP
w=1.00u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 200 0 1 {name=p157 lab=vdd}
C {devices/lab_pin.sym} 2780 230 0 0 {name=p158 lab=dout_b}
C {devices/lab_pin.sym} 2820 260 0 1 {name=p159 lab=dout}
C {devices/lab_pin.sym} 2820 230 0 1 {name=p160 lab=vdd}
T {pin pull-up, 15 fF, long channel for standby} 2880 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 380 0 0 {name=F1N
w=0.80u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 350 0 1 {name=p161 lab=dout}
C {devices/lab_pin.sym} 2780 380 0 0 {name=p162 lab=dout_b}
C {devices/lab_pin.sym} 2820 410 0 1 {name=p163 lab=f1}
C {devices/lab_pin.sym} 2820 380 0 1 {name=p164 lab=vss}
T {pin pull-down stack, 15 fF} 2880 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 530 0 0 {name=F2N
w=0.80u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 500 0 1 {name=p165 lab=f1}
C {devices/lab_pin.sym} 2780 530 0 0 {name=p166 lab=dout_b}
C {devices/lab_pin.sym} 2820 560 0 1 {name=p167 lab=vss}
C {devices/lab_pin.sym} 2820 530 0 1 {name=p168 lab=vss}
T {pin pull-down stack, second device} 2880 480 0 0 0.2 0.2 {}
