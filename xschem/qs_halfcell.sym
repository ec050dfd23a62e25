v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 -60 20 -40 20 {}
L 4 0 -60 0 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
L 4 40 0 60 0 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=in dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=out dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=bl dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=wl dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=vdd dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=vss_a dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 5 0 0 0.2 0.2 {}
