v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=ibias dir=inout}
T {vdd} 5 -37.5 0 0 0.2 0.2 {}
T {vss} 5 37.5 2 1 0.2 0.2 {}
T {inp} -55 -25 0 0 0.2 0.2 {}
T {inn} -55 -5 0 0 0.2 0.2 {}
T {ibias} -55 15 0 0 0.2 0.2 {}
T {out} 55 -5 0 1 0.2 0.2 {}
T {@name} -60 -57.5 0 0 0.2 0.2 {}
T {@symname} -5 -10 0 0 0.25 0.25 {}
