v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qs_swhdr    Switched periphery header, driver, decap and rail detector} -400 -480 0 0 0.4 0.4 {}
T {typed out by scripts/leafdraw.tcl from its device table} -400 -445 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=sleep}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=good}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vdd_sw}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vsup}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=NI
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p7 lab=sl_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=p8 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=p9 lab=sleep}
C {devices/lab_pin.sym} 20 0 0 1 {name=p10 lab=vss}
T {header driver input} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=PI
w=1.50u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=p11 lab=vdd}
C {devices/lab_pin.sym} 580 30 0 1 {name=p12 lab=sl_n}
C {devices/lab_pin.sym} 540 0 0 0 {name=p13 lab=sleep}
C {devices/lab_pin.sym} 580 0 0 1 {name=p14 lab=vdd}
T {lifts the 24 um of NG gates on the wake-up path, off in sleep, 0.2 um channel for leakage} 670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=NG1
w=12.0u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=p15 lab=hg}
C {devices/lab_pin.sym} 1140 30 0 1 {name=p16 lab=gm}
C {devices/lab_pin.sym} 1100 0 0 0 {name=p17 lab=sl_n}
C {devices/lab_pin.sym} 1140 0 0 1 {name=p18 lab=vss}
T {hg at half supply 0.84 ns after sleep falls, six slices, ss -40 C 0.95 V} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=NG2
w=12.0u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=p19 lab=gm}
C {devices/lab_pin.sym} 20 230 0 1 {name=p20 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=p21 lab=sl_n}
C {devices/lab_pin.sym} 20 200 0 1 {name=p22 lab=vss}
T {stack of two, off in sleep, a fifth of the leakage of one} 110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=PG
w=2.00u
l=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 170 0 1 {name=p23 lab=vdd}
C {devices/lab_pin.sym} 580 230 0 1 {name=p24 lab=hg}
C {devices/lab_pin.sym} 540 200 0 0 {name=p25 lab=sl_n}
C {devices/lab_pin.sym} 580 200 0 1 {name=p26 lab=vdd}
T {turns the header off, not timed} 670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 200 0 0 {name=H1
w=60.0u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 170 0 1 {name=p27 lab=vsup}
C {devices/lab_pin.sym} 1140 230 0 1 {name=p28 lab=vdd_sw}
C {devices/lab_pin.sym} 1100 200 0 0 {name=p29 lab=hg}
C {devices/lab_pin.sym} 1140 200 0 1 {name=p30 lab=vdd}
T {thick oxide, 360 um in all: 0.5 nA off per slice at ff 85 C, 125 uA on per slice at ss -40 C 0.95 V} 1230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=H2
w=60.0u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=p31 lab=vsup}
C {devices/lab_pin.sym} 20 430 0 1 {name=p32 lab=vdd_sw}
C {devices/lab_pin.sym} -20 400 0 0 {name=p33 lab=hg}
C {devices/lab_pin.sym} 20 400 0 1 {name=p34 lab=vdd}
T {second slice} 110 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 400 0 0 {name=H3
w=60.0u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 370 0 1 {name=p35 lab=vsup}
C {devices/lab_pin.sym} 580 430 0 1 {name=p36 lab=vdd_sw}
C {devices/lab_pin.sym} 540 400 0 0 {name=p37 lab=hg}
C {devices/lab_pin.sym} 580 400 0 1 {name=p38 lab=vdd}
T {third slice} 670 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 400 0 0 {name=H4
w=60.0u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 370 0 1 {name=p39 lab=vsup}
C {devices/lab_pin.sym} 1140 430 0 1 {name=p40 lab=vdd_sw}
C {devices/lab_pin.sym} 1100 400 0 0 {name=p41 lab=hg}
C {devices/lab_pin.sym} 1140 400 0 1 {name=p42 lab=vdd}
T {fourth slice} 1230 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=H5
w=60.0u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=p43 lab=vsup}
C {devices/lab_pin.sym} 20 630 0 1 {name=p44 lab=vdd_sw}
C {devices/lab_pin.sym} -20 600 0 0 {name=p45 lab=hg}
C {devices/lab_pin.sym} 20 600 0 1 {name=p46 lab=vdd}
T {fifth slice: with six the rail is good 5.7 ns after the wake-up edge at ss -40 C 0.95 V, against 7.4 with four} 110 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 600 0 0 {name=H6
w=60.0u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 570 0 1 {name=p47 lab=vsup}
C {devices/lab_pin.sym} 580 630 0 1 {name=p48 lab=vdd_sw}
C {devices/lab_pin.sym} 540 600 0 0 {name=p49 lab=hg}
C {devices/lab_pin.sym} 580 600 0 1 {name=p50 lab=vdd}
T {sixth slice} 670 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 600 0 0 {name=NR
w=0.15u
l=2.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 570 0 1 {name=p51 lab=vdd_sw}
C {devices/lab_pin.sym} 1140 630 0 1 {name=p52 lab=vss}
C {devices/lab_pin.sym} 1100 600 0 0 {name=p53 lab=sleep}
C {devices/lab_pin.sym} 1140 600 0 1 {name=p54 lab=vss}
T {takes the rail to 0 V within microseconds of sleep, so the rail detector draws no crowbar current; weak, as a fast pull-down stalls the simulator at sleep entry} 1230 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=CD1
w=20.0u
l=3.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=p55 lab=vss}
C {devices/lab_pin.sym} 20 830 0 1 {name=p56 lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=p57 lab=vdd_sw}
C {devices/lab_pin.sym} 20 800 0 1 {name=p58 lab=vss}
T {decap, about 0.5 pF each, holds the rail at the kick; its gate leaks only while awake} 110 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 0 {name=CD2
w=20.0u
l=3.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 770 0 1 {name=p59 lab=vss}
C {devices/lab_pin.sym} 580 830 0 1 {name=p60 lab=vss}
C {devices/lab_pin.sym} 540 800 0 0 {name=p61 lab=vdd_sw}
C {devices/lab_pin.sym} 580 800 0 1 {name=p62 lab=vss}
T {decap} 670 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 800 0 0 {name=DP
w=1.00u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 770 0 1 {name=p63 lab=vdd}
C {devices/lab_pin.sym} 1140 830 0 1 {name=p64 lab=vlow}
C {devices/lab_pin.sym} 1100 800 0 0 {name=p65 lab=vdd_sw}
C {devices/lab_pin.sym} 1140 800 0 1 {name=p66 lab=vdd}
T {strong pull-up puts the trip near 0.6 vdd} 1230 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=DN1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=p67 lab=vlow}
C {devices/lab_pin.sym} 20 1030 0 1 {name=p68 lab=dm}
C {devices/lab_pin.sym} -20 1000 0 0 {name=p69 lab=vdd_sw}
C {devices/lab_pin.sym} 20 1000 0 1 {name=p70 lab=vss}
T {weak stacked pull-down, short for leakage} 110 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=DN2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 970 0 1 {name=p71 lab=dm}
C {devices/lab_pin.sym} 580 1030 0 1 {name=p72 lab=vss}
C {devices/lab_pin.sym} 540 1000 0 0 {name=p73 lab=vdd_sw}
C {devices/lab_pin.sym} 580 1000 0 1 {name=p74 lab=vss}
T {second of the stack} 670 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1000 0 0 {name=GP
w=0.30u
l=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 970 0 1 {name=p75 lab=vdd}
C {devices/lab_pin.sym} 1140 1030 0 1 {name=p76 lab=good}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=p77 lab=vlow}
C {devices/lab_pin.sym} 1140 1000 0 1 {name=p78 lab=vdd}
T {off in sleep, long for leakage} 1230 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=GN
w=0.30u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=p79 lab=good}
C {devices/lab_pin.sym} 20 1230 0 1 {name=p80 lab=vss}
C {devices/lab_pin.sym} -20 1200 0 0 {name=p81 lab=vlow}
C {devices/lab_pin.sym} 20 1200 0 1 {name=p82 lab=vss}
T {rail good} 110 1160 0 0 0.2 0.2 {}
