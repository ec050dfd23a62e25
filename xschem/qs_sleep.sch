v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_sleep    Clock-stop detector, raises sleep after t_sleep} -400 -480 0 0 0.4 0.4 {}
T {typed out by scripts/leafdraw.tcl from its device table} -400 -445 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=sleep}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=NC
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p5 lab=ck_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=p6 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=p7 lab=clk}
C {devices/lab_pin.sym} 20 0 0 1 {name=p8 lab=vss}
T {clock input, drops the gates of the wide rising-edge pair} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=PC
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 580 30 0 1 {name=p10 lab=ck_n}
C {devices/lab_pin.sym} 540 0 0 0 {name=p11 lab=clk}
C {devices/lab_pin.sym} 580 0 0 1 {name=p12 lab=vdd}
T {clock input, 0.2 um channel for leakage} 670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=ND1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=p13 lab=e1}
C {devices/lab_pin.sym} 1140 30 0 1 {name=p14 lab=vss}
C {devices/lab_pin.sym} 1100 0 0 0 {name=p15 lab=ck_n}
C {devices/lab_pin.sym} 1140 0 0 1 {name=p16 lab=vss}
T {edge delay} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=PD1
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=p17 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 1 {name=p18 lab=e1}
C {devices/lab_pin.sym} -20 200 0 0 {name=p19 lab=ck_n}
C {devices/lab_pin.sym} 20 200 0 1 {name=p20 lab=vdd}
T {edge delay} 110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=ND2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 170 0 1 {name=p21 lab=e2}
C {devices/lab_pin.sym} 580 230 0 1 {name=p22 lab=e2m}
C {devices/lab_pin.sym} 540 200 0 0 {name=p23 lab=e1}
C {devices/lab_pin.sym} 580 200 0 1 {name=p24 lab=vss}
T {starved edge delay, a stack of minimum nmos in place of one long device that leaks more} 670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=ND2B
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 170 0 1 {name=p25 lab=e2m}
C {devices/lab_pin.sym} 1140 230 0 1 {name=p26 lab=e2n}
C {devices/lab_pin.sym} 1100 200 0 0 {name=p27 lab=e1}
C {devices/lab_pin.sym} 1140 200 0 1 {name=p28 lab=vss}
T {second device of the stack} 1230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=ND2C
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=p29 lab=e2n}
C {devices/lab_pin.sym} 20 430 0 1 {name=p30 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=p31 lab=e1}
C {devices/lab_pin.sym} 20 400 0 1 {name=p32 lab=vss}
T {third device of the stack} 110 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 400 0 0 {name=PD2
w=0.15u
l=4.00u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 370 0 1 {name=p33 lab=vdd}
C {devices/lab_pin.sym} 580 430 0 1 {name=p34 lab=e2}
C {devices/lab_pin.sym} 540 400 0 0 {name=p35 lab=e1}
C {devices/lab_pin.sym} 580 400 0 1 {name=p36 lab=vdd}
T {starved edge delay} 670 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 400 0 0 {name=CD2
model=cap_cmim
w=2.60u
l=2.60u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 370 0 1 {name=p37 lab=e2}
C {devices/lab_pin.sym} 1120 430 0 1 {name=p38 lab=vss}
T {edge delay load, about 10 fF: a 2 ns restart pulse at ss -40 C 0.95 V} 1230 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=ND3
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=p39 lab=ckd}
C {devices/lab_pin.sym} 20 630 0 1 {name=p40 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=p41 lab=e2}
C {devices/lab_pin.sym} 20 600 0 1 {name=p42 lab=vss}
T {delayed clock} 110 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 600 0 0 {name=PD3
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 570 0 1 {name=p43 lab=vdd}
C {devices/lab_pin.sym} 580 630 0 1 {name=p44 lab=ckd}
C {devices/lab_pin.sym} 540 600 0 0 {name=p45 lab=e2}
C {devices/lab_pin.sym} 580 600 0 1 {name=p46 lab=vdd}
T {delayed clock} 670 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 600 0 0 {name=ND4
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 570 0 1 {name=p47 lab=ckd_n}
C {devices/lab_pin.sym} 1140 630 0 1 {name=p48 lab=vss}
C {devices/lab_pin.sym} 1100 600 0 0 {name=p49 lab=ckd}
C {devices/lab_pin.sym} 1140 600 0 1 {name=p50 lab=vss}
T {delayed clock, inverted} 1230 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=PD4
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=p51 lab=vdd}
C {devices/lab_pin.sym} 20 830 0 1 {name=p52 lab=ckd_n}
C {devices/lab_pin.sym} -20 800 0 0 {name=p53 lab=ckd}
C {devices/lab_pin.sym} 20 800 0 1 {name=p54 lab=vdd}
T {delayed clock, inverted} 110 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 800 0 0 {name=PRA
w=4.80u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 770 0 1 {name=p55 lab=ram}
C {devices/lab_pin.sym} 580 830 0 1 {name=p56 lab=t}
C {devices/lab_pin.sym} 540 800 0 0 {name=p57 lab=ck_n}
C {devices/lab_pin.sym} 580 800 0 1 {name=p58 lab=vdd}
T {rising edge: clk high while the delayed clock is still low; wide, because the wake-up edge waits for the timer to pass the sense} 670 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 800 0 0 {name=PRB
w=4.80u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 770 0 1 {name=p59 lab=vdd}
C {devices/lab_pin.sym} 1140 830 0 1 {name=p60 lab=ram}
C {devices/lab_pin.sym} 1100 800 0 0 {name=p61 lab=ckd}
C {devices/lab_pin.sym} 1140 800 0 1 {name=p62 lab=vdd}
T {series pair, one of the two is off in sleep and leaks into NFB, so 0.3 um channels} 1230 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=PFA
w=2.40u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=p63 lab=fam}
C {devices/lab_pin.sym} 20 1030 0 1 {name=p64 lab=t}
C {devices/lab_pin.sym} -20 1000 0 0 {name=p65 lab=clk}
C {devices/lab_pin.sym} 20 1000 0 1 {name=p66 lab=vdd}
T {falling edge: clk low while the delayed clock is still high} 110 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1000 0 0 {name=PFB
w=2.40u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 970 0 1 {name=p67 lab=vdd}
C {devices/lab_pin.sym} 580 1030 0 1 {name=p68 lab=fam}
C {devices/lab_pin.sym} 540 1000 0 0 {name=p69 lab=ckd_n}
C {devices/lab_pin.sym} 580 1000 0 1 {name=p70 lab=vdd}
T {series pair} 670 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 1000 0 0 {name=CT
model=cap_cmim
w=6.00u
l=6.00u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 970 0 1 {name=p71 lab=t}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=p72 lab=vss}
T {timer capacitor, about 54 fF, small enough that one restart pulse fills it at ss -40 C} 1230 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=NT1
w=0.15u
l=10.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=p73 lab=t}
C {devices/lab_pin.sym} 20 1230 0 1 {name=p74 lab=t1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=p75 lab=sink}
C {devices/lab_pin.sym} 20 1200 0 1 {name=p76 lab=vss}
T {timer sink, fourteen long devices in series center t_sleep near 0.6 us; off in sleep so their gates draw nothing} 110 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1200 0 0 {name=NT2
w=0.15u
l=10.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1170 0 1 {name=p77 lab=t1}
C {devices/lab_pin.sym} 580 1230 0 1 {name=p78 lab=t2}
C {devices/lab_pin.sym} 540 1200 0 0 {name=p79 lab=sink}
C {devices/lab_pin.sym} 580 1200 0 1 {name=p80 lab=vss}
T {timer sink} 670 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1200 0 0 {name=NT3
w=0.15u
l=10.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1170 0 1 {name=p81 lab=t2}
C {devices/lab_pin.sym} 1140 1230 0 1 {name=p82 lab=t3}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=p83 lab=sink}
C {devices/lab_pin.sym} 1140 1200 0 1 {name=p84 lab=vss}
T {timer sink} 1230 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=NT4
w=0.15u
l=10.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 0 1 {name=p85 lab=t3}
C {devices/lab_pin.sym} 20 1430 0 1 {name=p86 lab=t4}
C {devices/lab_pin.sym} -20 1400 0 0 {name=p87 lab=sink}
C {devices/lab_pin.sym} 20 1400 0 1 {name=p88 lab=vss}
T {timer sink} 110 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1400 0 0 {name=NT5
w=0.15u
l=10.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1370 0 1 {name=p89 lab=t4}
C {devices/lab_pin.sym} 580 1430 0 1 {name=p90 lab=t5}
C {devices/lab_pin.sym} 540 1400 0 0 {name=p91 lab=sink}
C {devices/lab_pin.sym} 580 1400 0 1 {name=p92 lab=vss}
T {timer sink} 670 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1400 0 0 {name=NT6
w=0.15u
l=10.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1370 0 1 {name=p93 lab=t5}
C {devices/lab_pin.sym} 1140 1430 0 1 {name=p94 lab=t6}
C {devices/lab_pin.sym} 1100 1400 0 0 {name=p95 lab=sink}
C {devices/lab_pin.sym} 1140 1400 0 1 {name=p96 lab=vss}
T {timer sink} 1230 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=NT7
w=0.15u
l=10.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 0 1 {name=p97 lab=t6}
C {devices/lab_pin.sym} 20 1630 0 1 {name=p98 lab=t7}
C {devices/lab_pin.sym} -20 1600 0 0 {name=p99 lab=sink}
C {devices/lab_pin.sym} 20 1600 0 1 {name=p100 lab=vss}
T {timer sink} 110 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1600 0 0 {name=NT8
w=0.15u
l=10.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1570 0 1 {name=p101 lab=t7}
C {devices/lab_pin.sym} 580 1630 0 1 {name=p102 lab=t8}
C {devices/lab_pin.sym} 540 1600 0 0 {name=p103 lab=sink}
C {devices/lab_pin.sym} 580 1600 0 1 {name=p104 lab=vss}
T {timer sink} 670 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1600 0 0 {name=NT9
w=0.15u
l=10.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1570 0 1 {name=p105 lab=t8}
C {devices/lab_pin.sym} 1140 1630 0 1 {name=p106 lab=t9}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=p107 lab=sink}
C {devices/lab_pin.sym} 1140 1600 0 1 {name=p108 lab=vss}
T {timer sink} 1230 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=NT10
w=0.15u
l=10.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1770 0 1 {name=p109 lab=t9}
C {devices/lab_pin.sym} 20 1830 0 1 {name=p110 lab=t10}
C {devices/lab_pin.sym} -20 1800 0 0 {name=p111 lab=sink}
C {devices/lab_pin.sym} 20 1800 0 1 {name=p112 lab=vss}
T {timer sink} 110 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1800 0 0 {name=NT11
w=0.15u
l=10.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1770 0 1 {name=p113 lab=t10}
C {devices/lab_pin.sym} 580 1830 0 1 {name=p114 lab=t11}
C {devices/lab_pin.sym} 540 1800 0 0 {name=p115 lab=sink}
C {devices/lab_pin.sym} 580 1800 0 1 {name=p116 lab=vss}
T {timer sink} 670 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1800 0 0 {name=NT12
w=0.15u
l=10.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1770 0 1 {name=p117 lab=t11}
C {devices/lab_pin.sym} 1140 1830 0 1 {name=p118 lab=t12}
C {devices/lab_pin.sym} 1100 1800 0 0 {name=p119 lab=sink}
C {devices/lab_pin.sym} 1140 1800 0 1 {name=p120 lab=vss}
T {timer sink} 1230 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=NT13
w=0.15u
l=10.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1970 0 1 {name=p121 lab=t12}
C {devices/lab_pin.sym} 20 2030 0 1 {name=p122 lab=t13}
C {devices/lab_pin.sym} -20 2000 0 0 {name=p123 lab=sink}
C {devices/lab_pin.sym} 20 2000 0 1 {name=p124 lab=vss}
T {timer sink} 110 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2000 0 0 {name=NT14
w=0.15u
l=10.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1970 0 1 {name=p125 lab=t13}
C {devices/lab_pin.sym} 580 2030 0 1 {name=p126 lab=vss}
C {devices/lab_pin.sym} 540 2000 0 0 {name=p127 lab=sink}
C {devices/lab_pin.sym} 580 2000 0 1 {name=p128 lab=vss}
T {timer sink} 670 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2000 0 0 {name=NS1
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1970 0 1 {name=p129 lab=s1}
C {devices/lab_pin.sym} 1140 2030 0 1 {name=p130 lab=vss}
C {devices/lab_pin.sym} 1100 2000 0 0 {name=p131 lab=t}
C {devices/lab_pin.sym} 1140 2000 0 1 {name=p132 lab=vss}
T {timer sense, quick on the wake-up edge} 1230 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=PS1
w=0.15u
l=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2170 0 1 {name=p133 lab=vdd}
C {devices/lab_pin.sym} 20 2230 0 1 {name=p134 lab=s1}
C {devices/lab_pin.sym} -20 2200 0 0 {name=p135 lab=t}
C {devices/lab_pin.sym} 20 2200 0 1 {name=p136 lab=vdd}
T {timer sense, long for leakage; its crowbar on the slow ramp flows once per stop} 110 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2200 0 0 {name=NFB
w=0.15u
l=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 2170 0 1 {name=p137 lab=t}
C {devices/lab_pin.sym} 580 2230 0 1 {name=p138 lab=vss}
C {devices/lab_pin.sym} 540 2200 0 0 {name=p139 lab=s1}
C {devices/lab_pin.sym} 580 2200 0 1 {name=p140 lab=vss}
T {snaps the timer to ground once sleep is set; weaker than the restart pairs} 670 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2200 0 0 {name=NG
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 2170 0 1 {name=p141 lab=sink}
C {devices/lab_pin.sym} 1140 2230 0 1 {name=p142 lab=vss}
C {devices/lab_pin.sym} 1100 2200 0 0 {name=p143 lab=s1}
C {devices/lab_pin.sym} 1140 2200 0 1 {name=p144 lab=vss}
T {sink gate, apart from sleep_n to keep its 100 fF off the wake-up path} 1230 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=PG
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2370 0 1 {name=p145 lab=vdd}
C {devices/lab_pin.sym} 20 2430 0 1 {name=p146 lab=sink}
C {devices/lab_pin.sym} -20 2400 0 0 {name=p147 lab=s1}
C {devices/lab_pin.sym} 20 2400 0 1 {name=p148 lab=vdd}
T {sink gate} 110 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2400 0 0 {name=NS2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 2370 0 1 {name=p149 lab=sleep_n}
C {devices/lab_pin.sym} 580 2430 0 1 {name=p150 lab=vss}
C {devices/lab_pin.sym} 540 2400 0 0 {name=p151 lab=s1}
C {devices/lab_pin.sym} 580 2400 0 1 {name=p152 lab=vss}
T {squares the sense output} 670 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2400 0 0 {name=PS2
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 2370 0 1 {name=p153 lab=vdd}
C {devices/lab_pin.sym} 1140 2430 0 1 {name=p154 lab=sleep_n}
C {devices/lab_pin.sym} 1100 2400 0 0 {name=p155 lab=s1}
C {devices/lab_pin.sym} 1140 2400 0 1 {name=p156 lab=vdd}
T {squares the sense output} 1230 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=NS3
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2570 0 1 {name=p157 lab=sleep}
C {devices/lab_pin.sym} 20 2630 0 1 {name=p158 lab=vss}
C {devices/lab_pin.sym} -20 2600 0 0 {name=p159 lab=sleep_n}
C {devices/lab_pin.sym} 20 2600 0 1 {name=p160 lab=vss}
T {sleep output, one buffer load} 110 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2600 0 0 {name=PS3
w=0.60u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 2570 0 1 {name=p161 lab=vdd}
C {devices/lab_pin.sym} 580 2630 0 1 {name=p162 lab=sleep}
C {devices/lab_pin.sym} 540 2600 0 0 {name=p163 lab=sleep_n}
C {devices/lab_pin.sym} 580 2600 0 1 {name=p164 lab=vdd}
T {sleep output, on in sleep} 670 2560 0 0 0.2 0.2 {}
