v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -100 40 100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=a dir=in}
L 4 -60 -80 -40 -80 {}
T {a} -35 -86 0 0 0 0.15 0.15 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=b dir=in}
L 4 -60 -60 -40 -60 {}
T {b} -35 -66 0 0 0 0.15 0.15 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=c3 dir=in}
L 4 -60 -40 -40 -40 {}
T {c3} -35 -46 0 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=c2 dir=in}
L 4 -60 -20 -40 -20 {}
T {c2} -35 -26 0 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=c1 dir=in}
L 4 -60 0 -40 0 {}
T {c1} -35 -6 0 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=c0 dir=in}
L 4 -60 20 -40 20 {}
T {c0} -35 14 0 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=y dir=out}
L 4 -60 40 -40 40 {}
T {y} -35 34 0 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vdd dir=inout}
L 4 -60 60 -40 60 {}
T {vdd} -35 54 0 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vss dir=inout}
L 4 -60 80 -40 80 {}
T {vss} -35 74 0 0 0 0.15 0.15 {}
T {@symname} -30 -125 0 0 0 0.2 0.2 {}
T {@name} -30 105 0 0 0 0.2 0.2 {}
