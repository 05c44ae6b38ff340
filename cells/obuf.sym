v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -50 40 50 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=in dir=in}
L 4 -60 -30 -40 -30 {}
T {in} -35 -36 0 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=out dir=out}
L 4 -60 -10 -40 -10 {}
T {out} -35 -16 0 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=vdd dir=inout}
L 4 -60 10 -40 10 {}
T {vdd} -35 4 0 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vss dir=inout}
L 4 -60 30 -40 30 {}
T {vss} -35 24 0 0 0 0.15 0.15 {}
T {@symname} -30 -75 0 0 0 0.2 0.2 {}
T {@name} -30 55 0 0 0 0.2 0.2 {}
