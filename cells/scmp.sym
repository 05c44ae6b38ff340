v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -100 60 100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=a04 dir=in}
L 4 -80 -80 -60 -80 {}
T {a04} -57 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=a48 dir=in}
L 4 -80 -60 -60 -60 {}
T {a48} -57 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=a80 dir=in}
L 4 -80 -40 -60 -40 {}
T {a80} -57 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=sel dir=in}
L 4 -80 -20 -60 -20 {}
T {sel} -57 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=chop dir=in}
L 4 -80 0 -60 0 {}
T {chop} -57 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
L 4 -80 20 -60 20 {}
T {clk} -57 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=en dir=in}
L 4 -80 40 -60 40 {}
T {en} -57 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ib dir=inout}
L 4 -80 60 -60 60 {}
T {ib} -57 54 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=y dir=out}
L 4 60 -80 80 -80 {}
T {y} 57 -86 0 1 0.15 0.15 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 3 -98 0 0 0.15 0.15 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} 3 82 0 0 0.15 0.15 {}
T {@symname} -30 102 0 0 0.2 0.2 {}
T {@name} -30 -118 0 0 0.2 0.2 {}
