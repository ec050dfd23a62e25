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
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=release}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=NSI
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p9 lab=start_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=p10 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=p11 lab=start}
C {devices/lab_pin.sym} 20 0 0 1 {name=p12 lab=vss}
T {fast inverse of start for the power-up hold} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=PSI
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=p13 lab=vdd}
C {devices/lab_pin.sym} 580 30 0 1 {name=p14 lab=start_n}
C {devices/lab_pin.sym} 540 0 0 0 {name=p15 lab=start}
C {devices/lab_pin.sym} 580 0 0 1 {name=p16 lab=vdd}
T {fast inverse of start for the power-up hold} 670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=NA1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=p17 lab=a1}
C {devices/lab_pin.sym} 1140 30 0 1 {name=p18 lab=na1m}
C {devices/lab_pin.sym} 1100 0 0 0 {name=p19 lab=start}
C {devices/lab_pin.sym} 1140 0 0 1 {name=p20 lab=vss}
T {kick delay, starved fall by a stack of minimum nmos, so it tracks the pull-down of the bitline} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=NA1B
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=p21 lab=na1m}
C {devices/lab_pin.sym} 20 230 0 1 {name=p22 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=p23 lab=start}
C {devices/lab_pin.sym} 20 200 0 1 {name=p24 lab=vss}
T {second device of the stack} 110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=PA1
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 170 0 1 {name=p25 lab=vdd}
C {devices/lab_pin.sym} 580 230 0 1 {name=p26 lab=a1}
C {devices/lab_pin.sym} 540 200 0 0 {name=p27 lab=start}
C {devices/lab_pin.sym} 580 200 0 1 {name=p28 lab=vdd}
T {fast reset, so a1 is at rest before start after a wake-up} 670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 200 0 0 {name=CA1
model=cap_cmim
w=2.40u
l=2.40u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 170 0 1 {name=p29 lab=a1}
C {devices/lab_pin.sym} 1120 230 0 1 {name=p30 lab=vss}
T {about 9.1 fF: kick waits until the low bitline has settled at ground through the control's drivers} 1230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=NA2
w=0.15u
l=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=p31 lab=a2}
C {devices/lab_pin.sym} 20 430 0 1 {name=p32 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=p33 lab=a1}
C {devices/lab_pin.sym} 20 400 0 1 {name=p34 lab=vss}
T {kick delay} 110 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 400 0 0 {name=PA2H
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 370 0 1 {name=p35 lab=vdd}
C {devices/lab_pin.sym} 580 430 0 1 {name=p36 lab=a2m}
C {devices/lab_pin.sym} 540 400 0 0 {name=p37 lab=start_n}
C {devices/lab_pin.sym} 580 400 0 1 {name=p38 lab=vdd}
T {holds a2 low while start is low, so the chain comes up with the rail at rest and fires no false kick} 670 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 400 0 0 {name=PA2
w=0.30u
l=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 370 0 1 {name=p39 lab=a2m}
C {devices/lab_pin.sym} 1140 430 0 1 {name=p40 lab=a2}
C {devices/lab_pin.sym} 1100 400 0 0 {name=p41 lab=a1}
C {devices/lab_pin.sym} 1140 400 0 1 {name=p42 lab=vdd}
T {kick delay} 1230 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CA2
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 570 0 1 {name=p43 lab=a2}
C {devices/lab_pin.sym} 0 630 0 1 {name=p44 lab=vss}
T {kick delay load} 110 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=NA3
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 570 0 1 {name=p45 lab=a3}
C {devices/lab_pin.sym} 580 630 0 1 {name=p46 lab=na3m}
C {devices/lab_pin.sym} 540 600 0 0 {name=p47 lab=a2}
C {devices/lab_pin.sym} 580 600 0 1 {name=p48 lab=vss}
T {kick delay, starved fall by a stack of minimum nmos} 670 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 600 0 0 {name=NA3B
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 570 0 1 {name=p49 lab=na3m}
C {devices/lab_pin.sym} 1140 630 0 1 {name=p50 lab=vss}
C {devices/lab_pin.sym} 1100 600 0 0 {name=p51 lab=a2}
C {devices/lab_pin.sym} 1140 600 0 1 {name=p52 lab=vss}
T {second device of the stack} 1230 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=PA3
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=p53 lab=vdd}
C {devices/lab_pin.sym} 20 830 0 1 {name=p54 lab=a3}
C {devices/lab_pin.sym} -20 800 0 0 {name=p55 lab=a2}
C {devices/lab_pin.sym} 20 800 0 1 {name=p56 lab=vdd}
T {fast rise, so kick falls early after start} 110 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 800 0 0 {name=CA3
model=cap_cmim
w=2.40u
l=2.40u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 560 770 0 1 {name=p57 lab=a3}
C {devices/lab_pin.sym} 560 830 0 1 {name=p58 lab=vss}
T {kick delay load, as CA1} 670 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 800 0 0 {name=NA4
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 770 0 1 {name=p59 lab=a4}
C {devices/lab_pin.sym} 1140 830 0 1 {name=p60 lab=vss}
C {devices/lab_pin.sym} 1100 800 0 0 {name=p61 lab=a3}
C {devices/lab_pin.sym} 1140 800 0 1 {name=p62 lab=vss}
T {fast fall, so kick falls early after start} 1230 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=PA4H
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=p63 lab=vdd}
C {devices/lab_pin.sym} 20 1030 0 1 {name=p64 lab=a4m}
C {devices/lab_pin.sym} -20 1000 0 0 {name=p65 lab=start_n}
C {devices/lab_pin.sym} 20 1000 0 1 {name=p66 lab=vdd}
T {holds a4 low while start is low, as PA2H} 110 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1000 0 0 {name=PA4
w=0.30u
l=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 970 0 1 {name=p67 lab=a4m}
C {devices/lab_pin.sym} 580 1030 0 1 {name=p68 lab=a4}
C {devices/lab_pin.sym} 540 1000 0 0 {name=p69 lab=a3}
C {devices/lab_pin.sym} 580 1000 0 1 {name=p70 lab=vdd}
T {kick delay, starved rise} 670 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 1000 0 0 {name=CA4
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 970 0 1 {name=p71 lab=a4}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=p72 lab=vss}
T {kick delay load} 1230 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=NK1
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=p73 lab=k1}
C {devices/lab_pin.sym} 20 1230 0 1 {name=p74 lab=vss}
C {devices/lab_pin.sym} -20 1200 0 0 {name=p75 lab=a4}
C {devices/lab_pin.sym} 20 1200 0 1 {name=p76 lab=vss}
T {kick buffer} 110 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1200 0 0 {name=PK1
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1170 0 1 {name=p77 lab=vdd}
C {devices/lab_pin.sym} 580 1230 0 1 {name=p78 lab=k1}
C {devices/lab_pin.sym} 540 1200 0 0 {name=p79 lab=a4}
C {devices/lab_pin.sym} 580 1200 0 1 {name=p80 lab=vdd}
T {kick buffer} 670 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1200 0 0 {name=NK2
w=1.00u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1170 0 1 {name=p81 lab=kick}
C {devices/lab_pin.sym} 1140 1230 0 1 {name=p82 lab=vss}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=p83 lab=k1}
C {devices/lab_pin.sym} 1140 1200 0 1 {name=p84 lab=vss}
T {kick output to the control's kick driver} 1230 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=PK2
w=2.60u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 0 1 {name=p85 lab=vdd}
C {devices/lab_pin.sym} 20 1430 0 1 {name=p86 lab=kick}
C {devices/lab_pin.sym} -20 1400 0 0 {name=p87 lab=k1}
C {devices/lab_pin.sym} 20 1400 0 1 {name=p88 lab=vdd}
T {kick output, 0.2 um channel because it is off in standby} 110 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1400 0 0 {name=ND1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1370 0 1 {name=p89 lab=d1}
C {devices/lab_pin.sym} 580 1430 0 1 {name=p90 lab=vss}
C {devices/lab_pin.sym} 540 1400 0 0 {name=p91 lab=k1}
C {devices/lab_pin.sym} 580 1400 0 1 {name=p92 lab=vss}
T {wordline delay after kick} 670 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1400 0 0 {name=PD1H
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1370 0 1 {name=p93 lab=vdd}
C {devices/lab_pin.sym} 1140 1430 0 1 {name=p94 lab=d1m}
C {devices/lab_pin.sym} 1100 1400 0 0 {name=p95 lab=start_n}
C {devices/lab_pin.sym} 1140 1400 0 1 {name=p96 lab=vdd}
T {holds d1 low while start is low, as PA2H} 1230 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=PD1
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 0 1 {name=p97 lab=d1m}
C {devices/lab_pin.sym} 20 1630 0 1 {name=p98 lab=d1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=p99 lab=k1}
C {devices/lab_pin.sym} 20 1600 0 1 {name=p100 lab=vdd}
T {wordline delay after kick} 110 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1600 0 0 {name=ND2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1570 0 1 {name=p101 lab=d2}
C {devices/lab_pin.sym} 580 1630 0 1 {name=p102 lab=nd2m}
C {devices/lab_pin.sym} 540 1600 0 0 {name=p103 lab=d1}
C {devices/lab_pin.sym} 580 1600 0 1 {name=p104 lab=vss}
T {wordline delay, starved fall by a stack of minimum nmos, as the plates fall through nmos} 670 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1600 0 0 {name=ND2B
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1570 0 1 {name=p105 lab=nd2m}
C {devices/lab_pin.sym} 1140 1630 0 1 {name=p106 lab=vss}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=p107 lab=d1}
C {devices/lab_pin.sym} 1140 1600 0 1 {name=p108 lab=vss}
T {second device of the stack} 1230 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=PD2
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1770 0 1 {name=p109 lab=vdd}
C {devices/lab_pin.sym} 20 1830 0 1 {name=p110 lab=d2}
C {devices/lab_pin.sym} -20 1800 0 0 {name=p111 lab=d1}
C {devices/lab_pin.sym} 20 1800 0 1 {name=p112 lab=vdd}
T {fast reset} 110 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1800 0 0 {name=CD2
model=cap_cmim
w=3.00u
l=3.00u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 560 1770 0 1 {name=p113 lab=d2}
C {devices/lab_pin.sym} 560 1830 0 1 {name=p114 lab=vss}
T {about 14 fF: the wordline opens after the plates of the kicked bank have fallen} 670 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1800 0 0 {name=ND3
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1770 0 1 {name=p115 lab=d3}
C {devices/lab_pin.sym} 1140 1830 0 1 {name=p116 lab=vss}
C {devices/lab_pin.sym} 1100 1800 0 0 {name=p117 lab=d2}
C {devices/lab_pin.sym} 1140 1800 0 1 {name=p118 lab=vss}
T {kick as the columns see it, for the wordline gate and the trim tap} 1230 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=PD3H
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1970 0 1 {name=p119 lab=vdd}
C {devices/lab_pin.sym} 20 2030 0 1 {name=p120 lab=d3m}
C {devices/lab_pin.sym} -20 2000 0 0 {name=p121 lab=start_n}
C {devices/lab_pin.sym} 20 2000 0 1 {name=p122 lab=vdd}
T {holds d3 low while start is low, so no wordline opens before kick after a wake-up} 110 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2000 0 0 {name=PD3
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1970 0 1 {name=p123 lab=d3m}
C {devices/lab_pin.sym} 580 2030 0 1 {name=p124 lab=d3}
C {devices/lab_pin.sym} 540 2000 0 0 {name=p125 lab=d2}
C {devices/lab_pin.sym} 580 2000 0 1 {name=p126 lab=vdd}
T {kick as the columns see it} 670 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2000 0 0 {name=NB1
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1970 0 1 {name=p127 lab=release}
C {devices/lab_pin.sym} 1140 2030 0 1 {name=p128 lab=vss}
C {devices/lab_pin.sym} 1100 2000 0 0 {name=p129 lab=d2}
C {devices/lab_pin.sym} 1140 2000 0 1 {name=p130 lab=vss}
T {pulse delay, fast reset} 1230 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=PB1
w=0.15u
l=1.00u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2170 0 1 {name=p131 lab=vdd}
C {devices/lab_pin.sym} 20 2230 0 1 {name=p132 lab=release}
C {devices/lab_pin.sym} -20 2200 0 0 {name=p133 lab=d2}
C {devices/lab_pin.sym} 20 2200 0 1 {name=p134 lab=vdd}
T {pulse delay, starved rise, and the end of a write held past the falling clock} 110 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 2200 0 0 {name=CB1
model=cap_cmim
w=1.90u
l=1.90u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 560 2170 0 1 {name=p135 lab=release}
C {devices/lab_pin.sym} 560 2230 0 1 {name=p136 lab=vss}
T {about 5.7 fF: normal pulse 3.2 to 3.3 ns at ff 1.08 V in the write bench} 670 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2200 0 0 {name=NB2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 2170 0 1 {name=p137 lab=b2}
C {devices/lab_pin.sym} 1140 2230 0 1 {name=p138 lab=nb2m}
C {devices/lab_pin.sym} 1100 2200 0 0 {name=p139 lab=release}
C {devices/lab_pin.sym} 1140 2200 0 1 {name=p140 lab=vss}
T {pulse delay, starved fall by a stack of minimum nmos} 1230 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=NB2B
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2370 0 1 {name=p141 lab=nb2m}
C {devices/lab_pin.sym} 20 2430 0 1 {name=p142 lab=nb2n}
C {devices/lab_pin.sym} -20 2400 0 0 {name=p143 lab=release}
C {devices/lab_pin.sym} 20 2400 0 1 {name=p144 lab=vss}
T {second device of the stack} 110 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2400 0 0 {name=NB2C
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 2370 0 1 {name=p145 lab=nb2n}
C {devices/lab_pin.sym} 580 2430 0 1 {name=p146 lab=vss}
C {devices/lab_pin.sym} 540 2400 0 0 {name=p147 lab=release}
C {devices/lab_pin.sym} 580 2400 0 1 {name=p148 lab=vss}
T {third device of the stack} 670 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2400 0 0 {name=PB2
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 2370 0 1 {name=p149 lab=vdd}
C {devices/lab_pin.sym} 1140 2430 0 1 {name=p150 lab=b2}
C {devices/lab_pin.sym} 1100 2400 0 0 {name=p151 lab=release}
C {devices/lab_pin.sym} 1140 2400 0 1 {name=p152 lab=vdd}
T {pulse delay, fast reset} 1230 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=CB2
model=cap_cmim
w=1.90u
l=1.90u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 2570 0 1 {name=p153 lab=b2}
C {devices/lab_pin.sym} 0 2630 0 1 {name=p154 lab=vss}
T {pulse delay load} 110 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2600 0 0 {name=NB3
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 2570 0 1 {name=p155 lab=b3}
C {devices/lab_pin.sym} 580 2630 0 1 {name=p156 lab=vss}
C {devices/lab_pin.sym} 540 2600 0 0 {name=p157 lab=b2}
C {devices/lab_pin.sym} 580 2600 0 1 {name=p158 lab=vss}
T {pulse delay, fast reset} 670 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2600 0 0 {name=PB3
w=0.15u
l=1.00u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 2570 0 1 {name=p159 lab=vdd}
C {devices/lab_pin.sym} 1140 2630 0 1 {name=p160 lab=b3}
C {devices/lab_pin.sym} 1100 2600 0 0 {name=p161 lab=b2}
C {devices/lab_pin.sym} 1140 2600 0 1 {name=p162 lab=vdd}
T {pulse delay, starved rise} 1230 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=CB3
model=cap_cmim
w=1.90u
l=1.90u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 2770 0 1 {name=p163 lab=b3}
C {devices/lab_pin.sym} 0 2830 0 1 {name=p164 lab=vss}
T {pulse delay load} 110 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2800 0 0 {name=NB4
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 2770 0 1 {name=p165 lab=b4}
C {devices/lab_pin.sym} 580 2830 0 1 {name=p166 lab=nb4m}
C {devices/lab_pin.sym} 540 2800 0 0 {name=p167 lab=b3}
C {devices/lab_pin.sym} 580 2800 0 1 {name=p168 lab=vss}
T {as NB2} 670 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2800 0 0 {name=NB4B
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 2770 0 1 {name=p169 lab=nb4m}
C {devices/lab_pin.sym} 1140 2830 0 1 {name=p170 lab=nb4n}
C {devices/lab_pin.sym} 1100 2800 0 0 {name=p171 lab=b3}
C {devices/lab_pin.sym} 1140 2800 0 1 {name=p172 lab=vss}
T {as NB2B} 1230 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=NB4C
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2970 0 1 {name=p173 lab=nb4n}
C {devices/lab_pin.sym} 20 3030 0 1 {name=p174 lab=vss}
C {devices/lab_pin.sym} -20 3000 0 0 {name=p175 lab=b3}
C {devices/lab_pin.sym} 20 3000 0 1 {name=p176 lab=vss}
T {as NB2C} 110 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3000 0 0 {name=PB4
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 2970 0 1 {name=p177 lab=vdd}
C {devices/lab_pin.sym} 580 3030 0 1 {name=p178 lab=b4}
C {devices/lab_pin.sym} 540 3000 0 0 {name=p179 lab=b3}
C {devices/lab_pin.sym} 580 3000 0 1 {name=p180 lab=vdd}
T {pulse delay, fast reset} 670 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 3000 0 0 {name=CB4
model=cap_cmim
w=1.90u
l=1.90u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 2970 0 1 {name=p181 lab=b4}
C {devices/lab_pin.sym} 1120 3030 0 1 {name=p182 lab=vss}
T {pulse delay load} 1230 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=NB5
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3170 0 1 {name=p183 lab=b5}
C {devices/lab_pin.sym} 20 3230 0 1 {name=p184 lab=vss}
C {devices/lab_pin.sym} -20 3200 0 0 {name=p185 lab=b4}
C {devices/lab_pin.sym} 20 3200 0 1 {name=p186 lab=vss}
T {pulse delay, fast reset} 110 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3200 0 0 {name=PB5
w=0.15u
l=1.00u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 3170 0 1 {name=p187 lab=vdd}
C {devices/lab_pin.sym} 580 3230 0 1 {name=p188 lab=b5}
C {devices/lab_pin.sym} 540 3200 0 0 {name=p189 lab=b4}
C {devices/lab_pin.sym} 580 3200 0 1 {name=p190 lab=vdd}
T {pulse delay, starved rise} 670 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 3200 0 0 {name=CB5
model=cap_cmim
w=1.90u
l=1.90u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 3170 0 1 {name=p191 lab=b5}
C {devices/lab_pin.sym} 1120 3230 0 1 {name=p192 lab=vss}
T {pulse delay load} 1230 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=NTR
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3370 0 1 {name=p193 lab=tr_n}
C {devices/lab_pin.sym} 20 3430 0 1 {name=p194 lab=ntrm}
C {devices/lab_pin.sym} -20 3400 0 0 {name=p195 lab=d3}
C {devices/lab_pin.sym} 20 3400 0 1 {name=p196 lab=vss}
T {trim delay, starved nmos stack so the pulse stretches with the slow write at sf} 110 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3400 0 0 {name=NTRB
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 3370 0 1 {name=p197 lab=ntrm}
C {devices/lab_pin.sym} 580 3430 0 1 {name=p198 lab=vss}
C {devices/lab_pin.sym} 540 3400 0 0 {name=p199 lab=d3}
C {devices/lab_pin.sym} 580 3400 0 1 {name=p200 lab=vss}
T {second device of the stack} 670 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3400 0 0 {name=PTR
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 3370 0 1 {name=p201 lab=vdd}
C {devices/lab_pin.sym} 1140 3430 0 1 {name=p202 lab=tr_n}
C {devices/lab_pin.sym} 1100 3400 0 0 {name=p203 lab=d3}
C {devices/lab_pin.sym} 1140 3400 0 1 {name=p204 lab=vdd}
T {fast reset when kick falls} 1230 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3600 0 0 {name=CTR
model=cap_cmim
w=2.60u
l=2.60u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 3570 0 1 {name=p205 lab=tr_n}
C {devices/lab_pin.sym} 0 3630 0 1 {name=p206 lab=vss}
T {about 10.6 fF: trim pulse 0.18 ns at ff 1.08 V to 0.73 ns at ss 0.95 V} 110 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3600 0 0 {name=NTI
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 3570 0 1 {name=p207 lab=tr}
C {devices/lab_pin.sym} 580 3630 0 1 {name=p208 lab=vss}
C {devices/lab_pin.sym} 540 3600 0 0 {name=p209 lab=tr_n}
C {devices/lab_pin.sym} 580 3600 0 1 {name=p210 lab=vss}
T {squares the slow trim edge} 670 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3600 0 0 {name=PTI
w=0.80u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 3570 0 1 {name=p211 lab=vdd}
C {devices/lab_pin.sym} 1140 3630 0 1 {name=p212 lab=tr}
C {devices/lab_pin.sym} 1100 3600 0 0 {name=p213 lab=tr_n}
C {devices/lab_pin.sym} 1140 3600 0 1 {name=p214 lab=vdd}
T {squares the slow trim edge, off in standby} 1230 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=NDT
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3770 0 1 {name=p215 lab=dn1}
C {devices/lab_pin.sym} 20 3830 0 1 {name=p216 lab=vss}
C {devices/lab_pin.sym} -20 3800 0 0 {name=p217 lab=tmode}
C {devices/lab_pin.sym} 20 3800 0 1 {name=p218 lab=vss}
T {trim tap enable} 110 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3800 0 0 {name=NDS
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 3770 0 1 {name=p219 lab=done_n}
C {devices/lab_pin.sym} 580 3830 0 1 {name=p220 lab=dn1}
C {devices/lab_pin.sym} 540 3800 0 0 {name=p221 lab=tr}
C {devices/lab_pin.sym} 580 3800 0 1 {name=p222 lab=vss}
T {trim tap ends the short pulse} 670 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3800 0 0 {name=NDL
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 3770 0 1 {name=p223 lab=done_n}
C {devices/lab_pin.sym} 1140 3830 0 1 {name=p224 lab=vss}
C {devices/lab_pin.sym} 1100 3800 0 0 {name=p225 lab=b5}
C {devices/lab_pin.sym} 1140 3800 0 1 {name=p226 lab=vss}
T {normal tap ends the pulse after five stages} 1230 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=PDL
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3970 0 1 {name=p227 lab=vdd}
C {devices/lab_pin.sym} 20 4030 0 1 {name=p228 lab=dpm}
C {devices/lab_pin.sym} -20 4000 0 0 {name=p229 lab=b5}
C {devices/lab_pin.sym} 20 4000 0 1 {name=p230 lab=vdd}
T {series with the trim pair} 110 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 4000 0 0 {name=PDT
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 3970 0 1 {name=p231 lab=dpm}
C {devices/lab_pin.sym} 580 4030 0 1 {name=p232 lab=done_n}
C {devices/lab_pin.sym} 540 4000 0 0 {name=p233 lab=tmode}
C {devices/lab_pin.sym} 580 4000 0 1 {name=p234 lab=vdd}
T {trim pair} 670 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 4000 0 0 {name=PDS
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 3970 0 1 {name=p235 lab=dpm}
C {devices/lab_pin.sym} 1140 4030 0 1 {name=p236 lab=done_n}
C {devices/lab_pin.sym} 1100 4000 0 0 {name=p237 lab=tr}
C {devices/lab_pin.sym} 1140 4000 0 1 {name=p238 lab=vdd}
T {trim pair} 1230 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=NW1
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 4170 0 1 {name=p239 lab=wlw_n}
C {devices/lab_pin.sym} 20 4230 0 1 {name=p240 lab=w1m}
C {devices/lab_pin.sym} -20 4200 0 0 {name=p241 lab=start}
C {devices/lab_pin.sym} 20 4200 0 1 {name=p242 lab=vss}
T {wordline enable gate, three-high stack} 110 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 4200 0 0 {name=NW2
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 4170 0 1 {name=p243 lab=w1m}
C {devices/lab_pin.sym} 580 4230 0 1 {name=p244 lab=w2m}
C {devices/lab_pin.sym} 540 4200 0 0 {name=p245 lab=d3}
C {devices/lab_pin.sym} 580 4200 0 1 {name=p246 lab=vss}
T {wordline enable gate} 670 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 4200 0 0 {name=NW3
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 4170 0 1 {name=p247 lab=w2m}
C {devices/lab_pin.sym} 1140 4230 0 1 {name=p248 lab=vss}
C {devices/lab_pin.sym} 1100 4200 0 0 {name=p249 lab=done_n}
C {devices/lab_pin.sym} 1140 4200 0 1 {name=p250 lab=vss}
T {wordline enable gate} 1230 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4400 0 0 {name=PW1
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 4370 0 1 {name=p251 lab=vdd}
C {devices/lab_pin.sym} 20 4430 0 1 {name=p252 lab=wlw_n}
C {devices/lab_pin.sym} -20 4400 0 0 {name=p253 lab=start}
C {devices/lab_pin.sym} 20 4400 0 1 {name=p254 lab=vdd}
T {wordline enable gate} 110 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 4400 0 0 {name=PW2
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 4370 0 1 {name=p255 lab=vdd}
C {devices/lab_pin.sym} 580 4430 0 1 {name=p256 lab=wlw_n}
C {devices/lab_pin.sym} 540 4400 0 0 {name=p257 lab=d3}
C {devices/lab_pin.sym} 580 4400 0 1 {name=p258 lab=vdd}
T {wordline enable gate} 670 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 4400 0 0 {name=PW3
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 4370 0 1 {name=p259 lab=vdd}
C {devices/lab_pin.sym} 1140 4430 0 1 {name=p260 lab=wlw_n}
C {devices/lab_pin.sym} 1100 4400 0 0 {name=p261 lab=done_n}
C {devices/lab_pin.sym} 1140 4400 0 1 {name=p262 lab=vdd}
T {wordline enable gate, off in standby} 1230 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4600 0 0 {name=NWO
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 4570 0 1 {name=p263 lab=wlw}
C {devices/lab_pin.sym} 20 4630 0 1 {name=p264 lab=vss}
C {devices/lab_pin.sym} -20 4600 0 0 {name=p265 lab=wlw_n}
C {devices/lab_pin.sym} 20 4600 0 1 {name=p266 lab=vss}
T {drives the final decode gates of 17 rows} 110 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 4600 0 0 {name=PWO
w=1.60u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 4570 0 1 {name=p267 lab=vdd}
C {devices/lab_pin.sym} 580 4630 0 1 {name=p268 lab=wlw}
C {devices/lab_pin.sym} 540 4600 0 0 {name=p269 lab=wlw_n}
C {devices/lab_pin.sym} 580 4600 0 1 {name=p270 lab=vdd}
T {drives the final decode gates of 17 rows, off in standby} 670 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 4600 0 0 {name=NE1
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 4570 0 1 {name=p271 lab=wen_n}
C {devices/lab_pin.sym} 1140 4630 0 1 {name=p272 lab=vss}
C {devices/lab_pin.sym} 1100 4600 0 0 {name=p273 lab=start}
C {devices/lab_pin.sym} 1140 4600 0 1 {name=p274 lab=vss}
T {wen stays up until kick falls} 1230 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=NE2
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 4770 0 1 {name=p275 lab=wen_n}
C {devices/lab_pin.sym} 20 4830 0 1 {name=p276 lab=vss}
C {devices/lab_pin.sym} -20 4800 0 0 {name=p277 lab=kick}
C {devices/lab_pin.sym} 20 4800 0 1 {name=p278 lab=vss}
T {parallel pull-down of the NOR} 110 4760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 4800 0 0 {name=PE1
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 4770 0 1 {name=p279 lab=e1m}
C {devices/lab_pin.sym} 580 4830 0 1 {name=p280 lab=wen_n}
C {devices/lab_pin.sym} 540 4800 0 0 {name=p281 lab=start}
C {devices/lab_pin.sym} 580 4800 0 1 {name=p282 lab=vdd}
T {series pair} 670 4760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 4800 0 0 {name=PE2
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 4770 0 1 {name=p283 lab=vdd}
C {devices/lab_pin.sym} 1140 4830 0 1 {name=p284 lab=e1m}
C {devices/lab_pin.sym} 1100 4800 0 0 {name=p285 lab=kick}
C {devices/lab_pin.sym} 1140 4800 0 1 {name=p286 lab=vdd}
T {series pair} 1230 4760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5000 0 0 {name=NEO
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 4970 0 1 {name=p287 lab=wen}
C {devices/lab_pin.sym} 20 5030 0 1 {name=p288 lab=vss}
C {devices/lab_pin.sym} -20 5000 0 0 {name=p289 lab=wen_n}
C {devices/lab_pin.sym} 20 5000 0 1 {name=p290 lab=vss}
T {wen drives 16 columns} 110 4960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 5000 0 0 {name=PEO
w=1.60u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 4970 0 1 {name=p291 lab=vdd}
C {devices/lab_pin.sym} 580 5030 0 1 {name=p292 lab=wen}
C {devices/lab_pin.sym} 540 5000 0 0 {name=p293 lab=wen_n}
C {devices/lab_pin.sym} 580 5000 0 1 {name=p294 lab=vdd}
T {wen drives 16 columns, off in standby} 670 4960 0 0 0.2 0.2 {}
