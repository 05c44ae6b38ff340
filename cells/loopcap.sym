v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vctrl dir=inout}
T {vctrl} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vss dir=inout}
T {vss} -55 -6 0 0 0.2 0.2 {}
T {@symname} -40 -70 0 0 0.25 0.25 {}
T {@name} -40 45 0 0 0.25 0.25 {}
