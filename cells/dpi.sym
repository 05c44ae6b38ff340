v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -20 -30 20 30 {}
L 4 -40 0 -20 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@symname} -15 -5 0 0 0.2 0.2 {}
T {@name} -15 -45 0 0 0.2 0.2 {}
