v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_boost    Kick capacitor bank on both bitlines} -400 -480 0 0 0.4 0.4 {}
T {typed out by scripts/leafdraw.tcl from its device table} -400 -445 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=blb}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=d}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=kick}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=code0}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=code1}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=vdd_sw}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=NKI
w=0.40u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p10 lab=kick_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=p11 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=p12 lab=kick}
C {devices/lab_pin.sym} 20 0 0 1 {name=p13 lab=vss}
T {drops kick_n, 4 fF of wiring and the ks gates, in 0.2 ns at sf 0.95 V} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=PKI
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=p14 lab=vdd_sw}
C {devices/lab_pin.sym} 580 30 0 1 {name=p15 lab=kick_n}
C {devices/lab_pin.sym} 540 0 0 0 {name=p16 lab=kick}
C {devices/lab_pin.sym} 580 0 0 1 {name=p17 lab=vdd}
T {on in standby} 670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=NDI
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=p18 lab=d_n}
C {devices/lab_pin.sym} 1140 30 0 1 {name=p19 lab=vss}
C {devices/lab_pin.sym} 1100 0 0 0 {name=p20 lab=d}
C {devices/lab_pin.sym} 1140 0 0 1 {name=p21 lab=vss}
T {data inverter, minimum} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=PDI
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=p22 lab=vdd_sw}
C {devices/lab_pin.sym} 20 230 0 1 {name=p23 lab=d_n}
C {devices/lab_pin.sym} -20 200 0 0 {name=p24 lab=d}
C {devices/lab_pin.sym} 20 200 0 1 {name=p25 lab=vdd}
T {0.2 um channel for leakage, d is static in standby} 110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=NK0A
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 170 0 1 {name=p26 lab=ks_bl}
C {devices/lab_pin.sym} 580 230 0 1 {name=p27 lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=p28 lab=kick_n}
C {devices/lab_pin.sym} 580 200 0 1 {name=p29 lab=vss}
T {ks_bl = kick and not d: bl is the low side} 670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=NK0B
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 170 0 1 {name=p30 lab=ks_bl}
C {devices/lab_pin.sym} 1140 230 0 1 {name=p31 lab=vss}
C {devices/lab_pin.sym} 1100 200 0 0 {name=p32 lab=d}
C {devices/lab_pin.sym} 1140 200 0 1 {name=p33 lab=vss}
T {parallel pull-down of the NOR} 1230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=PK0A
w=1.20u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=p34 lab=k0m}
C {devices/lab_pin.sym} 20 430 0 1 {name=p35 lab=ks_bl}
C {devices/lab_pin.sym} -20 400 0 0 {name=p36 lab=kick_n}
C {devices/lab_pin.sym} 20 400 0 1 {name=p37 lab=vdd}
T {series pair lifts ks_bl and its 5 to 7 fF of wiring in 0.15 ns at sf 0.95 V, off in standby} 110 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 400 0 0 {name=PK0B
w=1.20u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 370 0 1 {name=p38 lab=vdd_sw}
C {devices/lab_pin.sym} 580 430 0 1 {name=p39 lab=k0m}
C {devices/lab_pin.sym} 540 400 0 0 {name=p40 lab=d}
C {devices/lab_pin.sym} 580 400 0 1 {name=p41 lab=vdd}
T {series pair} 670 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 400 0 0 {name=NK1A
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 370 0 1 {name=p42 lab=ks_blb}
C {devices/lab_pin.sym} 1140 430 0 1 {name=p43 lab=vss}
C {devices/lab_pin.sym} 1100 400 0 0 {name=p44 lab=kick_n}
C {devices/lab_pin.sym} 1140 400 0 1 {name=p45 lab=vss}
T {ks_blb = kick and d: blb is the low side} 1230 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=NK1B
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=p46 lab=ks_blb}
C {devices/lab_pin.sym} 20 630 0 1 {name=p47 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=p48 lab=d_n}
C {devices/lab_pin.sym} 20 600 0 1 {name=p49 lab=vss}
T {parallel pull-down of the NOR} 110 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 600 0 0 {name=PK1A
w=1.20u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 570 0 1 {name=p50 lab=k1m}
C {devices/lab_pin.sym} 580 630 0 1 {name=p51 lab=ks_blb}
C {devices/lab_pin.sym} 540 600 0 0 {name=p52 lab=kick_n}
C {devices/lab_pin.sym} 580 600 0 1 {name=p53 lab=vdd}
T {as PK0A} 670 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 600 0 0 {name=PK1B
w=1.20u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 570 0 1 {name=p54 lab=vdd_sw}
C {devices/lab_pin.sym} 1140 630 0 1 {name=p55 lab=k1m}
C {devices/lab_pin.sym} 1100 600 0 0 {name=p56 lab=d_n}
C {devices/lab_pin.sym} 1140 600 0 1 {name=p57 lab=vdd}
T {series pair} 1230 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=NA0
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=p58 lab=pa_bl}
C {devices/lab_pin.sym} 20 830 0 1 {name=p59 lab=a0m}
C {devices/lab_pin.sym} -20 800 0 0 {name=p60 lab=ks_bl}
C {devices/lab_pin.sym} 20 800 0 1 {name=p61 lab=vss}
T {stack drops the 1-unit plate and its 6 to 7 fF of wiring to 10 % 0.15 ns before the wordline at sf 0.95 V and 0.07 ns before it at ff 1.32 V} 110 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 0 {name=NA0C
w=1.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 770 0 1 {name=p62 lab=a0m}
C {devices/lab_pin.sym} 580 830 0 1 {name=p63 lab=vss}
C {devices/lab_pin.sym} 540 800 0 0 {name=p64 lab=code0}
C {devices/lab_pin.sym} 580 800 0 1 {name=p65 lab=vss}
T {code bit in the stack keeps an unselected unit at vdd, twice NA0 because it is on in standby} 670 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 800 0 0 {name=PA0
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 770 0 1 {name=p66 lab=vdd_sw}
C {devices/lab_pin.sym} 1140 830 0 1 {name=p67 lab=pa_bl}
C {devices/lab_pin.sym} 1100 800 0 0 {name=p68 lab=ks_bl}
C {devices/lab_pin.sym} 1140 800 0 1 {name=p69 lab=vdd}
T {restores the plate after the wordline closes} 1230 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=PA0C
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=p70 lab=vdd_sw}
C {devices/lab_pin.sym} 20 1030 0 1 {name=p71 lab=pa_bl}
C {devices/lab_pin.sym} -20 1000 0 0 {name=p72 lab=code0}
C {devices/lab_pin.sym} 20 1000 0 1 {name=p73 lab=vdd}
T {holds an unselected plate at vdd} 110 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=NB0
w=0.90u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 970 0 1 {name=p74 lab=pb_bl}
C {devices/lab_pin.sym} 580 1030 0 1 {name=p75 lab=b0m}
C {devices/lab_pin.sym} 540 1000 0 0 {name=p76 lab=ks_bl}
C {devices/lab_pin.sym} 580 1000 0 1 {name=p77 lab=vss}
T {the 2-unit plate with 7 to 9 fF of wiring, as fast as the 1-unit plate} 670 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1000 0 0 {name=NB0C
w=1.80u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 970 0 1 {name=p78 lab=b0m}
C {devices/lab_pin.sym} 1140 1030 0 1 {name=p79 lab=vss}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=p80 lab=code1}
C {devices/lab_pin.sym} 1140 1000 0 1 {name=p81 lab=vss}
T {code bit in the stack, twice NB0} 1230 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=PB0
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=p82 lab=vdd_sw}
C {devices/lab_pin.sym} 20 1230 0 1 {name=p83 lab=pb_bl}
C {devices/lab_pin.sym} -20 1200 0 0 {name=p84 lab=ks_bl}
C {devices/lab_pin.sym} 20 1200 0 1 {name=p85 lab=vdd}
T {restores the plate} 110 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1200 0 0 {name=PB0C
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1170 0 1 {name=p86 lab=vdd_sw}
C {devices/lab_pin.sym} 580 1230 0 1 {name=p87 lab=pb_bl}
C {devices/lab_pin.sym} 540 1200 0 0 {name=p88 lab=code1}
C {devices/lab_pin.sym} 580 1200 0 1 {name=p89 lab=vdd}
T {holds an unselected plate at vdd} 670 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1200 0 0 {name=NA1
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1170 0 1 {name=p90 lab=pa_blb}
C {devices/lab_pin.sym} 1140 1230 0 1 {name=p91 lab=a1m}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=p92 lab=ks_blb}
C {devices/lab_pin.sym} 1140 1200 0 1 {name=p93 lab=vss}
T {as NA0} 1230 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=NA1C
w=1.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 0 1 {name=p94 lab=a1m}
C {devices/lab_pin.sym} 20 1430 0 1 {name=p95 lab=vss}
C {devices/lab_pin.sym} -20 1400 0 0 {name=p96 lab=code0}
C {devices/lab_pin.sym} 20 1400 0 1 {name=p97 lab=vss}
T {as NA0C} 110 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1400 0 0 {name=PA1
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1370 0 1 {name=p98 lab=vdd_sw}
C {devices/lab_pin.sym} 580 1430 0 1 {name=p99 lab=pa_blb}
C {devices/lab_pin.sym} 540 1400 0 0 {name=p100 lab=ks_blb}
C {devices/lab_pin.sym} 580 1400 0 1 {name=p101 lab=vdd}
T {as PA0} 670 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1400 0 0 {name=PA1C
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1370 0 1 {name=p102 lab=vdd_sw}
C {devices/lab_pin.sym} 1140 1430 0 1 {name=p103 lab=pa_blb}
C {devices/lab_pin.sym} 1100 1400 0 0 {name=p104 lab=code0}
C {devices/lab_pin.sym} 1140 1400 0 1 {name=p105 lab=vdd}
T {as PA0C} 1230 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=NB1
w=0.90u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 0 1 {name=p106 lab=pb_blb}
C {devices/lab_pin.sym} 20 1630 0 1 {name=p107 lab=b1m}
C {devices/lab_pin.sym} -20 1600 0 0 {name=p108 lab=ks_blb}
C {devices/lab_pin.sym} 20 1600 0 1 {name=p109 lab=vss}
T {as NB0} 110 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1600 0 0 {name=NB1C
w=1.80u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1570 0 1 {name=p110 lab=b1m}
C {devices/lab_pin.sym} 580 1630 0 1 {name=p111 lab=vss}
C {devices/lab_pin.sym} 540 1600 0 0 {name=p112 lab=code1}
C {devices/lab_pin.sym} 580 1600 0 1 {name=p113 lab=vss}
T {as NB0C} 670 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1600 0 0 {name=PB1
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1570 0 1 {name=p114 lab=vdd_sw}
C {devices/lab_pin.sym} 1140 1630 0 1 {name=p115 lab=pb_blb}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=p116 lab=ks_blb}
C {devices/lab_pin.sym} 1140 1600 0 1 {name=p117 lab=vdd}
T {as PB0} 1230 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=PB1C
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1770 0 1 {name=p118 lab=vdd_sw}
C {devices/lab_pin.sym} 20 1830 0 1 {name=p119 lab=pb_blb}
C {devices/lab_pin.sym} -20 1800 0 0 {name=p120 lab=code1}
C {devices/lab_pin.sym} 20 1800 0 1 {name=p121 lab=vdd}
T {as PB0C} 110 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1800 0 0 {name=CA0
model=cap_cmim
w=1.23u
l=1.23u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 560 1770 0 1 {name=p122 lab=bl}
C {devices/lab_pin.sym} 560 1830 0 1 {name=p123 lab=pa_bl}
T {one unit, about 2.5 fF: code-3 ratio 0.18 against the finished bitline, whose sense-amplifier gates take the place of padding} 670 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 1800 0 0 {name=CB0A
model=cap_cmim
w=1.23u
l=1.23u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1770 0 1 {name=p124 lab=bl}
C {devices/lab_pin.sym} 1120 1830 0 1 {name=p125 lab=pb_bl}
T {2-unit weight as two units, for matching} 1230 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CB0B
model=cap_cmim
w=1.23u
l=1.23u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1970 0 1 {name=p126 lab=bl}
C {devices/lab_pin.sym} 0 2030 0 1 {name=p127 lab=pb_bl}
T {second half of the 2-unit weight} 110 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 2000 0 0 {name=CA1
model=cap_cmim
w=1.23u
l=1.23u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 560 1970 0 1 {name=p128 lab=blb}
C {devices/lab_pin.sym} 560 2030 0 1 {name=p129 lab=pa_blb}
T {as CA0} 670 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 2000 0 0 {name=CB1A
model=cap_cmim
w=1.23u
l=1.23u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1970 0 1 {name=p130 lab=blb}
C {devices/lab_pin.sym} 1120 2030 0 1 {name=p131 lab=pb_blb}
T {as CB0A} 1230 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CB1B
model=cap_cmim
w=1.23u
l=1.23u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 2170 0 1 {name=p132 lab=blb}
C {devices/lab_pin.sym} 0 2230 0 1 {name=p133 lab=pb_blb}
T {as CB0B} 110 2160 0 0 0.2 0.2 {}
