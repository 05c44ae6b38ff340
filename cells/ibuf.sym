v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 4 -80 0 -60 0 {}
T {in} -55 -6 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
T {out} 55 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {vdd} 55 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
T {vss} 55 34 0 1 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 70 0 0 0.2 0.2 {}
