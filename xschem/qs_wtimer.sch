v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_wtimer    Self-timed write sequence: wen, kick, wordline} -400 -480 0 0 0.4 0.4 {}
T {typed out by scripts/leafdraw.tcl from its device table} -400 -445 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=start}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=tmode}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=wen}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=kick}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=wlw}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=NA1
w=0.15u
l=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p8 lab=a1}
C {devices/lab_pin.sym} 20 30 0 1 {name=p9 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=p10 lab=start}
C {devices/lab_pin.sym} 20 0 0 1 {name=p11 lab=vss}
T {kick about 0.3 to 0.5 ns after the low bitline reaches ground} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=PA1
w=0.30u
l=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=p12 lab=vdd}
C {devices/lab_pin.sym} 580 30 0 1 {name=p13 lab=a1}
C {devices/lab_pin.sym} 540 0 0 0 {name=p14 lab=start}
C {devices/lab_pin.sym} 580 0 0 1 {name=p15 lab=vdd}
T {kick delay} 670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=CA1
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=p16 lab=a1}
C {devices/lab_pin.sym} 1120 30 0 1 {name=p17 lab=vss}
T {kick delay load, one minimum unit} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=NA2
w=0.15u
l=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=p18 lab=a2}
C {devices/lab_pin.sym} 20 230 0 1 {name=p19 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=p20 lab=a1}
C {devices/lab_pin.sym} 20 200 0 1 {name=p21 lab=vss}
T {kick delay} 110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=PA2
w=0.30u
l=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 170 0 1 {name=p22 lab=vdd}
C {devices/lab_pin.sym} 580 230 0 1 {name=p23 lab=a2}
C {devices/lab_pin.sym} 540 200 0 0 {name=p24 lab=a1}
C {devices/lab_pin.sym} 580 200 0 1 {name=p25 lab=vdd}
T {kick delay} 670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 200 0 0 {name=CA2
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 170 0 1 {name=p26 lab=a2}
C {devices/lab_pin.sym} 1120 230 0 1 {name=p27 lab=vss}
T {kick delay load} 1230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=NA3
w=0.15u
l=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=p28 lab=a3}
C {devices/lab_pin.sym} 20 430 0 1 {name=p29 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=p30 lab=a2}
C {devices/lab_pin.sym} 20 400 0 1 {name=p31 lab=vss}
T {kick delay, starved fall} 110 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 400 0 0 {name=PA3
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 370 0 1 {name=p32 lab=vdd}
C {devices/lab_pin.sym} 580 430 0 1 {name=p33 lab=a3}
C {devices/lab_pin.sym} 540 400 0 0 {name=p34 lab=a2}
C {devices/lab_pin.sym} 580 400 0 1 {name=p35 lab=vdd}
T {fast rise, so kick falls early after start} 670 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 400 0 0 {name=CA3
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 370 0 1 {name=p36 lab=a3}
C {devices/lab_pin.sym} 1120 430 0 1 {name=p37 lab=vss}
T {kick delay load} 1230 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=NA4
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=p38 lab=a4}
C {devices/lab_pin.sym} 20 630 0 1 {name=p39 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=p40 lab=a3}
C {devices/lab_pin.sym} 20 600 0 1 {name=p41 lab=vss}
T {fast fall, so kick falls early after start} 110 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 600 0 0 {name=PA4
w=0.30u
l=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 570 0 1 {name=p42 lab=vdd}
C {devices/lab_pin.sym} 580 630 0 1 {name=p43 lab=a4}
C {devices/lab_pin.sym} 540 600 0 0 {name=p44 lab=a3}
C {devices/lab_pin.sym} 580 600 0 1 {name=p45 lab=vdd}
T {kick delay, starved rise} 670 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 600 0 0 {name=CA4
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 570 0 1 {name=p46 lab=a4}
C {devices/lab_pin.sym} 1120 630 0 1 {name=p47 lab=vss}
T {kick delay load} 1230 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=NK1
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=p48 lab=k1}
C {devices/lab_pin.sym} 20 830 0 1 {name=p49 lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=p50 lab=a4}
C {devices/lab_pin.sym} 20 800 0 1 {name=p51 lab=vss}
T {kick buffer} 110 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 800 0 0 {name=PK1
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 770 0 1 {name=p52 lab=vdd}
C {devices/lab_pin.sym} 580 830 0 1 {name=p53 lab=k1}
C {devices/lab_pin.sym} 540 800 0 0 {name=p54 lab=a4}
C {devices/lab_pin.sym} 580 800 0 1 {name=p55 lab=vdd}
T {kick buffer} 670 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 800 0 0 {name=NK2
w=1.00u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 770 0 1 {name=p56 lab=kick}
C {devices/lab_pin.sym} 1140 830 0 1 {name=p57 lab=vss}
C {devices/lab_pin.sym} 1100 800 0 0 {name=p58 lab=k1}
C {devices/lab_pin.sym} 1140 800 0 1 {name=p59 lab=vss}
T {kick drives 16 columns, about 40 fF} 1230 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=PK2
w=2.00u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=p60 lab=vdd}
C {devices/lab_pin.sym} 20 1030 0 1 {name=p61 lab=kick}
C {devices/lab_pin.sym} -20 1000 0 0 {name=p62 lab=k1}
C {devices/lab_pin.sym} 20 1000 0 1 {name=p63 lab=vdd}
T {kick drives 16 columns, about 40 fF} 110 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=NB1
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 970 0 1 {name=p64 lab=b1}
C {devices/lab_pin.sym} 580 1030 0 1 {name=p65 lab=vss}
C {devices/lab_pin.sym} 540 1000 0 0 {name=p66 lab=k1}
C {devices/lab_pin.sym} 580 1000 0 1 {name=p67 lab=vss}
T {pulse delay, fast reset} 670 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1000 0 0 {name=PB1
w=0.15u
l=1.00u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 970 0 1 {name=p68 lab=vdd}
C {devices/lab_pin.sym} 1140 1030 0 1 {name=p69 lab=b1}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=p70 lab=k1}
C {devices/lab_pin.sym} 1140 1000 0 1 {name=p71 lab=vdd}
T {pulse delay, starved rise} 1230 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CB1
model=cap_cmim
w=1.90u
l=1.90u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1170 0 1 {name=p72 lab=b1}
C {devices/lab_pin.sym} 0 1230 0 1 {name=p73 lab=vss}
T {about 5.7 fF: normal pulse 2.78 ns at ff 1.32 V} 110 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1200 0 0 {name=NB2
w=0.15u
l=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1170 0 1 {name=p74 lab=b2}
C {devices/lab_pin.sym} 580 1230 0 1 {name=p75 lab=vss}
C {devices/lab_pin.sym} 540 1200 0 0 {name=p76 lab=b1}
C {devices/lab_pin.sym} 580 1200 0 1 {name=p77 lab=vss}
T {pulse delay, starved fall} 670 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1200 0 0 {name=PB2
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1170 0 1 {name=p78 lab=vdd}
C {devices/lab_pin.sym} 1140 1230 0 1 {name=p79 lab=b2}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=p80 lab=b1}
C {devices/lab_pin.sym} 1140 1200 0 1 {name=p81 lab=vdd}
T {pulse delay, fast reset} 1230 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CB2
model=cap_cmim
w=1.90u
l=1.90u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1370 0 1 {name=p82 lab=b2}
C {devices/lab_pin.sym} 0 1430 0 1 {name=p83 lab=vss}
T {pulse delay load} 110 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1400 0 0 {name=NB3
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1370 0 1 {name=p84 lab=b3}
C {devices/lab_pin.sym} 580 1430 0 1 {name=p85 lab=vss}
C {devices/lab_pin.sym} 540 1400 0 0 {name=p86 lab=b2}
C {devices/lab_pin.sym} 580 1400 0 1 {name=p87 lab=vss}
T {pulse delay, fast reset} 670 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1400 0 0 {name=PB3
w=0.15u
l=1.00u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1370 0 1 {name=p88 lab=vdd}
C {devices/lab_pin.sym} 1140 1430 0 1 {name=p89 lab=b3}
C {devices/lab_pin.sym} 1100 1400 0 0 {name=p90 lab=b2}
C {devices/lab_pin.sym} 1140 1400 0 1 {name=p91 lab=vdd}
T {pulse delay, starved rise} 1230 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CB3
model=cap_cmim
w=1.90u
l=1.90u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1570 0 1 {name=p92 lab=b3}
C {devices/lab_pin.sym} 0 1630 0 1 {name=p93 lab=vss}
T {pulse delay load} 110 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1600 0 0 {name=NB4
w=0.15u
l=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1570 0 1 {name=p94 lab=b4}
C {devices/lab_pin.sym} 580 1630 0 1 {name=p95 lab=vss}
C {devices/lab_pin.sym} 540 1600 0 0 {name=p96 lab=b3}
C {devices/lab_pin.sym} 580 1600 0 1 {name=p97 lab=vss}
T {pulse delay, starved fall} 670 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1600 0 0 {name=PB4
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1570 0 1 {name=p98 lab=vdd}
C {devices/lab_pin.sym} 1140 1630 0 1 {name=p99 lab=b4}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=p100 lab=b3}
C {devices/lab_pin.sym} 1140 1600 0 1 {name=p101 lab=vdd}
T {pulse delay, fast reset} 1230 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CB4
model=cap_cmim
w=1.90u
l=1.90u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1770 0 1 {name=p102 lab=b4}
C {devices/lab_pin.sym} 0 1830 0 1 {name=p103 lab=vss}
T {pulse delay load} 110 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1800 0 0 {name=NB5
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1770 0 1 {name=p104 lab=b5}
C {devices/lab_pin.sym} 580 1830 0 1 {name=p105 lab=vss}
C {devices/lab_pin.sym} 540 1800 0 0 {name=p106 lab=b4}
C {devices/lab_pin.sym} 580 1800 0 1 {name=p107 lab=vss}
T {pulse delay, fast reset} 670 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1800 0 0 {name=PB5
w=0.15u
l=1.00u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1770 0 1 {name=p108 lab=vdd}
C {devices/lab_pin.sym} 1140 1830 0 1 {name=p109 lab=b5}
C {devices/lab_pin.sym} 1100 1800 0 0 {name=p110 lab=b4}
C {devices/lab_pin.sym} 1140 1800 0 1 {name=p111 lab=vdd}
T {pulse delay, starved rise} 1230 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CB5
model=cap_cmim
w=1.90u
l=1.90u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1970 0 1 {name=p112 lab=b5}
C {devices/lab_pin.sym} 0 2030 0 1 {name=p113 lab=vss}
T {pulse delay load} 110 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2000 0 0 {name=NTR
w=0.15u
l=0.80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1970 0 1 {name=p114 lab=tr_n}
C {devices/lab_pin.sym} 580 2030 0 1 {name=p115 lab=vss}
C {devices/lab_pin.sym} 540 2000 0 0 {name=p116 lab=kick}
C {devices/lab_pin.sym} 580 2000 0 1 {name=p117 lab=vss}
T {trim delay, starved nmos so the pulse stretches with the slow write at sf} 670 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2000 0 0 {name=PTR
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1970 0 1 {name=p118 lab=vdd}
C {devices/lab_pin.sym} 1140 2030 0 1 {name=p119 lab=tr_n}
C {devices/lab_pin.sym} 1100 2000 0 0 {name=p120 lab=kick}
C {devices/lab_pin.sym} 1140 2000 0 1 {name=p121 lab=vdd}
T {fast reset when kick falls} 1230 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CTR
model=cap_cmim
w=2.60u
l=2.60u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 2170 0 1 {name=p122 lab=tr_n}
C {devices/lab_pin.sym} 0 2230 0 1 {name=p123 lab=vss}
T {about 10.6 fF: trim pulse 0.28 ns at ff 1.32 V to 0.83 ns at ss 1.08 V} 110 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2200 0 0 {name=NTI
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 2170 0 1 {name=p124 lab=tr}
C {devices/lab_pin.sym} 580 2230 0 1 {name=p125 lab=vss}
C {devices/lab_pin.sym} 540 2200 0 0 {name=p126 lab=tr_n}
C {devices/lab_pin.sym} 580 2200 0 1 {name=p127 lab=vss}
T {squares the slow trim edge} 670 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2200 0 0 {name=PTI
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 2170 0 1 {name=p128 lab=vdd}
C {devices/lab_pin.sym} 1140 2230 0 1 {name=p129 lab=tr}
C {devices/lab_pin.sym} 1100 2200 0 0 {name=p130 lab=tr_n}
C {devices/lab_pin.sym} 1140 2200 0 1 {name=p131 lab=vdd}
T {squares the slow trim edge} 1230 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=NDT
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2370 0 1 {name=p132 lab=dn1}
C {devices/lab_pin.sym} 20 2430 0 1 {name=p133 lab=vss}
C {devices/lab_pin.sym} -20 2400 0 0 {name=p134 lab=tmode}
C {devices/lab_pin.sym} 20 2400 0 1 {name=p135 lab=vss}
T {trim tap enable} 110 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2400 0 0 {name=NDS
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 2370 0 1 {name=p136 lab=done_n}
C {devices/lab_pin.sym} 580 2430 0 1 {name=p137 lab=dn1}
C {devices/lab_pin.sym} 540 2400 0 0 {name=p138 lab=tr}
C {devices/lab_pin.sym} 580 2400 0 1 {name=p139 lab=vss}
T {trim tap ends the short pulse} 670 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2400 0 0 {name=NDL
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 2370 0 1 {name=p140 lab=done_n}
C {devices/lab_pin.sym} 1140 2430 0 1 {name=p141 lab=vss}
C {devices/lab_pin.sym} 1100 2400 0 0 {name=p142 lab=b5}
C {devices/lab_pin.sym} 1140 2400 0 1 {name=p143 lab=vss}
T {normal tap ends the pulse after five stages} 1230 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=PDL
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2570 0 1 {name=p144 lab=vdd}
C {devices/lab_pin.sym} 20 2630 0 1 {name=p145 lab=dpm}
C {devices/lab_pin.sym} -20 2600 0 0 {name=p146 lab=b5}
C {devices/lab_pin.sym} 20 2600 0 1 {name=p147 lab=vdd}
T {series with the trim pair} 110 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2600 0 0 {name=PDT
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 2570 0 1 {name=p148 lab=dpm}
C {devices/lab_pin.sym} 580 2630 0 1 {name=p149 lab=done_n}
C {devices/lab_pin.sym} 540 2600 0 0 {name=p150 lab=tmode}
C {devices/lab_pin.sym} 580 2600 0 1 {name=p151 lab=vdd}
T {trim pair} 670 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2600 0 0 {name=PDS
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 2570 0 1 {name=p152 lab=dpm}
C {devices/lab_pin.sym} 1140 2630 0 1 {name=p153 lab=done_n}
C {devices/lab_pin.sym} 1100 2600 0 0 {name=p154 lab=tr}
C {devices/lab_pin.sym} 1140 2600 0 1 {name=p155 lab=vdd}
T {trim pair} 1230 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=NW1
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2770 0 1 {name=p156 lab=wlw_n}
C {devices/lab_pin.sym} 20 2830 0 1 {name=p157 lab=w1m}
C {devices/lab_pin.sym} -20 2800 0 0 {name=p158 lab=start}
C {devices/lab_pin.sym} 20 2800 0 1 {name=p159 lab=vss}
T {wordline enable gate, three-high stack} 110 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2800 0 0 {name=NW2
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 2770 0 1 {name=p160 lab=w1m}
C {devices/lab_pin.sym} 580 2830 0 1 {name=p161 lab=w2m}
C {devices/lab_pin.sym} 540 2800 0 0 {name=p162 lab=kick}
C {devices/lab_pin.sym} 580 2800 0 1 {name=p163 lab=vss}
T {wordline enable gate} 670 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2800 0 0 {name=NW3
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 2770 0 1 {name=p164 lab=w2m}
C {devices/lab_pin.sym} 1140 2830 0 1 {name=p165 lab=vss}
C {devices/lab_pin.sym} 1100 2800 0 0 {name=p166 lab=done_n}
C {devices/lab_pin.sym} 1140 2800 0 1 {name=p167 lab=vss}
T {wordline enable gate} 1230 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=PW1
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2970 0 1 {name=p168 lab=vdd}
C {devices/lab_pin.sym} 20 3030 0 1 {name=p169 lab=wlw_n}
C {devices/lab_pin.sym} -20 3000 0 0 {name=p170 lab=start}
C {devices/lab_pin.sym} 20 3000 0 1 {name=p171 lab=vdd}
T {wordline enable gate} 110 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3000 0 0 {name=PW2
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 2970 0 1 {name=p172 lab=vdd}
C {devices/lab_pin.sym} 580 3030 0 1 {name=p173 lab=wlw_n}
C {devices/lab_pin.sym} 540 3000 0 0 {name=p174 lab=kick}
C {devices/lab_pin.sym} 580 3000 0 1 {name=p175 lab=vdd}
T {wordline enable gate} 670 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3000 0 0 {name=PW3
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 2970 0 1 {name=p176 lab=vdd}
C {devices/lab_pin.sym} 1140 3030 0 1 {name=p177 lab=wlw_n}
C {devices/lab_pin.sym} 1100 3000 0 0 {name=p178 lab=done_n}
C {devices/lab_pin.sym} 1140 3000 0 1 {name=p179 lab=vdd}
T {wordline enable gate} 1230 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=NWO
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3170 0 1 {name=p180 lab=wlw}
C {devices/lab_pin.sym} 20 3230 0 1 {name=p181 lab=vss}
C {devices/lab_pin.sym} -20 3200 0 0 {name=p182 lab=wlw_n}
C {devices/lab_pin.sym} 20 3200 0 1 {name=p183 lab=vss}
T {drives the final decode gates of 17 rows} 110 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3200 0 0 {name=PWO
w=1.20u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 3170 0 1 {name=p184 lab=vdd}
C {devices/lab_pin.sym} 580 3230 0 1 {name=p185 lab=wlw}
C {devices/lab_pin.sym} 540 3200 0 0 {name=p186 lab=wlw_n}
C {devices/lab_pin.sym} 580 3200 0 1 {name=p187 lab=vdd}
T {drives the final decode gates of 17 rows} 670 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3200 0 0 {name=NE1
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 3170 0 1 {name=p188 lab=wen_n}
C {devices/lab_pin.sym} 1140 3230 0 1 {name=p189 lab=vss}
C {devices/lab_pin.sym} 1100 3200 0 0 {name=p190 lab=start}
C {devices/lab_pin.sym} 1140 3200 0 1 {name=p191 lab=vss}
T {wen stays up until kick falls} 1230 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=NE2
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3370 0 1 {name=p192 lab=wen_n}
C {devices/lab_pin.sym} 20 3430 0 1 {name=p193 lab=vss}
C {devices/lab_pin.sym} -20 3400 0 0 {name=p194 lab=kick}
C {devices/lab_pin.sym} 20 3400 0 1 {name=p195 lab=vss}
T {parallel pull-down of the NOR} 110 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3400 0 0 {name=PE1
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 3370 0 1 {name=p196 lab=e1m}
C {devices/lab_pin.sym} 580 3430 0 1 {name=p197 lab=wen_n}
C {devices/lab_pin.sym} 540 3400 0 0 {name=p198 lab=start}
C {devices/lab_pin.sym} 580 3400 0 1 {name=p199 lab=vdd}
T {series pair} 670 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3400 0 0 {name=PE2
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 3370 0 1 {name=p200 lab=vdd}
C {devices/lab_pin.sym} 1140 3430 0 1 {name=p201 lab=e1m}
C {devices/lab_pin.sym} 1100 3400 0 0 {name=p202 lab=kick}
C {devices/lab_pin.sym} 1140 3400 0 1 {name=p203 lab=vdd}
T {series pair} 1230 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=NEO
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3570 0 1 {name=p204 lab=wen}
C {devices/lab_pin.sym} 20 3630 0 1 {name=p205 lab=vss}
C {devices/lab_pin.sym} -20 3600 0 0 {name=p206 lab=wen_n}
C {devices/lab_pin.sym} 20 3600 0 1 {name=p207 lab=vss}
T {wen drives 16 columns} 110 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3600 0 0 {name=PEO
w=1.20u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 3570 0 1 {name=p208 lab=vdd}
C {devices/lab_pin.sym} 580 3630 0 1 {name=p209 lab=wen}
C {devices/lab_pin.sym} 540 3600 0 0 {name=p210 lab=wen_n}
C {devices/lab_pin.sym} 580 3600 0 1 {name=p211 lab=vdd}
T {wen drives 16 columns} 670 3560 0 0 0.2 0.2 {}
