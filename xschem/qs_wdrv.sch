v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_wdrv    Write driver with kick release} -400 -480 0 0 0.4 0.4 {}
T {typed out by scripts/leafdraw.tcl from its device table} -400 -445 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=blb}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=d}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=wen}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=kick}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vdd_sw}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=NDI
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p9 lab=d_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=p10 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=p11 lab=d}
C {devices/lab_pin.sym} 20 0 0 1 {name=p12 lab=vss}
T {data inverter, minimum} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=PDI
w=0.30u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=p13 lab=vdd_sw}
C {devices/lab_pin.sym} 580 30 0 1 {name=p14 lab=d_n}
C {devices/lab_pin.sym} 540 0 0 0 {name=p15 lab=d}
C {devices/lab_pin.sym} 580 0 0 1 {name=p16 lab=vdd}
T {0.2 um channel for leakage, d is static in standby} 670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=NWI
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=p17 lab=wen_n}
C {devices/lab_pin.sym} 1140 30 0 1 {name=p18 lab=vss}
C {devices/lab_pin.sym} 1100 0 0 0 {name=p19 lab=wen}
C {devices/lab_pin.sym} 1140 0 0 1 {name=p20 lab=vss}
T {off in standby, minimum width for leakage} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=PWI
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=p21 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 1 {name=p22 lab=wen_n}
C {devices/lab_pin.sym} -20 200 0 0 {name=p23 lab=wen}
C {devices/lab_pin.sym} 20 200 0 1 {name=p24 lab=vdd}
T {on in standby; on vdd, so that in sleep wen_n holds both selects, go and the hold stack off} 110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=NS0A
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 170 0 1 {name=p25 lab=sel_bl}
C {devices/lab_pin.sym} 580 230 0 1 {name=p26 lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=p27 lab=d}
C {devices/lab_pin.sym} 580 200 0 1 {name=p28 lab=vss}
T {select of bl: d low and wen high} 670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=NS0B
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 170 0 1 {name=p29 lab=sel_bl}
C {devices/lab_pin.sym} 1140 230 0 1 {name=p30 lab=vss}
C {devices/lab_pin.sym} 1100 200 0 0 {name=p31 lab=wen_n}
C {devices/lab_pin.sym} 1140 200 0 1 {name=p32 lab=vss}
T {parallel pull-down of the NOR} 1230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=PS0A
w=0.60u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=p33 lab=s0m}
C {devices/lab_pin.sym} 20 430 0 1 {name=p34 lab=sel_bl}
C {devices/lab_pin.sym} -20 400 0 0 {name=p35 lab=wen_n}
C {devices/lab_pin.sym} 20 400 0 1 {name=p36 lab=vdd}
T {series pair, 0.3 um channel because wen_n holds it off in standby} 110 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 400 0 0 {name=PS0B
w=0.60u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 370 0 1 {name=p37 lab=vdd_sw}
C {devices/lab_pin.sym} 580 430 0 1 {name=p38 lab=s0m}
C {devices/lab_pin.sym} 540 400 0 0 {name=p39 lab=d}
C {devices/lab_pin.sym} 580 400 0 1 {name=p40 lab=vdd}
T {series pair} 670 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 400 0 0 {name=NS1A
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 370 0 1 {name=p41 lab=sel_blb}
C {devices/lab_pin.sym} 1140 430 0 1 {name=p42 lab=vss}
C {devices/lab_pin.sym} 1100 400 0 0 {name=p43 lab=d_n}
C {devices/lab_pin.sym} 1140 400 0 1 {name=p44 lab=vss}
T {select of blb: d high and wen high} 1230 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=NS1B
w=0.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=p45 lab=sel_blb}
C {devices/lab_pin.sym} 20 630 0 1 {name=p46 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=p47 lab=wen_n}
C {devices/lab_pin.sym} 20 600 0 1 {name=p48 lab=vss}
T {parallel pull-down of the NOR} 110 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 600 0 0 {name=PS1A
w=0.60u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 570 0 1 {name=p49 lab=s1m}
C {devices/lab_pin.sym} 580 630 0 1 {name=p50 lab=sel_blb}
C {devices/lab_pin.sym} 540 600 0 0 {name=p51 lab=wen_n}
C {devices/lab_pin.sym} 580 600 0 1 {name=p52 lab=vdd}
T {series pair, off in standby} 670 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 600 0 0 {name=PS1B
w=0.60u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 570 0 1 {name=p53 lab=vdd_sw}
C {devices/lab_pin.sym} 1140 630 0 1 {name=p54 lab=s1m}
C {devices/lab_pin.sym} 1100 600 0 0 {name=p55 lab=d_n}
C {devices/lab_pin.sym} 1140 600 0 1 {name=p56 lab=vdd}
T {series pair} 1230 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=NGA
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=p57 lab=go}
C {devices/lab_pin.sym} 20 830 0 1 {name=p58 lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=p59 lab=wen_n}
C {devices/lab_pin.sym} 20 800 0 1 {name=p60 lab=vss}
T {go = wen and not kick} 110 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 0 {name=NGB
w=0.60u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 770 0 1 {name=p61 lab=go}
C {devices/lab_pin.sym} 580 830 0 1 {name=p62 lab=vss}
C {devices/lab_pin.sym} 540 800 0 0 {name=p63 lab=kick}
C {devices/lab_pin.sym} 580 800 0 1 {name=p64 lab=vss}
T {kick turns the pull-downs off one gate after its edge, before ks rises; no leakage, go is low in standby} 670 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 800 0 0 {name=PGA
w=1.20u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 770 0 1 {name=p65 lab=gm}
C {devices/lab_pin.sym} 1140 830 0 1 {name=p66 lab=go}
C {devices/lab_pin.sym} 1100 800 0 0 {name=p67 lab=wen_n}
C {devices/lab_pin.sym} 1140 800 0 1 {name=p68 lab=vdd}
T {series pair driving two pull-down gates, off in standby} 1230 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=PGB
w=1.20u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=p69 lab=vdd_sw}
C {devices/lab_pin.sym} 20 1030 0 1 {name=p70 lab=gm}
C {devices/lab_pin.sym} -20 1000 0 0 {name=p71 lab=kick}
C {devices/lab_pin.sym} 20 1000 0 1 {name=p72 lab=vdd}
T {series pair} 110 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=NPS0
w=1.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 970 0 1 {name=p73 lab=bl}
C {devices/lab_pin.sym} 580 1030 0 1 {name=p74 lab=p0m}
C {devices/lab_pin.sym} 540 1000 0 0 {name=p75 lab=sel_bl}
C {devices/lab_pin.sym} 580 1000 0 1 {name=p76 lab=vss}
T {stacked pull-down, 30 fF to ground in 0.4 ns at ss 0.95 V} 670 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1000 0 0 {name=NPG0
w=1.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 970 0 1 {name=p77 lab=p0m}
C {devices/lab_pin.sym} 1140 1030 0 1 {name=p78 lab=vss}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=p79 lab=go}
C {devices/lab_pin.sym} 1140 1000 0 1 {name=p80 lab=vss}
T {released by kick; two off devices in standby for leakage} 1230 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=NPS1
w=1.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=p81 lab=blb}
C {devices/lab_pin.sym} 20 1230 0 1 {name=p82 lab=p1m}
C {devices/lab_pin.sym} -20 1200 0 0 {name=p83 lab=sel_blb}
C {devices/lab_pin.sym} 20 1200 0 1 {name=p84 lab=vss}
T {as NPS0} 110 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1200 0 0 {name=NPG1
w=1.20u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1170 0 1 {name=p85 lab=p1m}
C {devices/lab_pin.sym} 580 1230 0 1 {name=p86 lab=vss}
C {devices/lab_pin.sym} 540 1200 0 0 {name=p87 lab=go}
C {devices/lab_pin.sym} 580 1200 0 1 {name=p88 lab=vss}
T {as NPG0} 670 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1200 0 0 {name=PHW0
w=0.50u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1170 0 1 {name=p89 lab=vdd}
C {devices/lab_pin.sym} 1140 1230 0 1 {name=p90 lab=h0m}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=p91 lab=wen_n}
C {devices/lab_pin.sym} 1140 1200 0 1 {name=p92 lab=vdd}
T {holds the high bitline against the cell's low node; on vdd because its stack ends on the bitline} 1230 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=PHS0
w=0.50u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 0 1 {name=p93 lab=h0m}
C {devices/lab_pin.sym} 20 1430 0 1 {name=p94 lab=bl}
C {devices/lab_pin.sym} -20 1400 0 0 {name=p95 lab=sel_bl}
C {devices/lab_pin.sym} 20 1400 0 1 {name=p96 lab=vdd}
T {series with PHW0, on unless bl itself is written low} 110 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1400 0 0 {name=PHW1
w=0.50u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1370 0 1 {name=p97 lab=vdd}
C {devices/lab_pin.sym} 580 1430 0 1 {name=p98 lab=h1m}
C {devices/lab_pin.sym} 540 1400 0 0 {name=p99 lab=wen_n}
C {devices/lab_pin.sym} 580 1400 0 1 {name=p100 lab=vdd}
T {as PHW0} 670 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1400 0 0 {name=PHS1
w=0.50u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1370 0 1 {name=p101 lab=h1m}
C {devices/lab_pin.sym} 1140 1430 0 1 {name=p102 lab=blb}
C {devices/lab_pin.sym} 1100 1400 0 0 {name=p103 lab=sel_blb}
C {devices/lab_pin.sym} 1140 1400 0 1 {name=p104 lab=vdd}
T {series with PHW1, on unless blb itself is written low} 1230 1360 0 0 0.2 0.2 {}
