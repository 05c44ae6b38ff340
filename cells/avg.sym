v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -50 60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=a dir=in}
L 4 -80 -30 -60 -30 {}
T {a} -57 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=b dir=in}
L 4 -80 -10 -60 -10 {}
T {b} -57 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=en dir=in}
L 4 -80 10 -60 10 {}
T {en} -57 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=chop dir=in}
L 4 -80 30 -60 30 {}
T {chop} -57 24 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=y dir=out}
L 4 60 -30 80 -30 {}
T {y} 57 -36 0 1 0.15 0.15 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 -70 0 -50 {}
T {vdd} 3 -48 0 0 0.15 0.15 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 50 0 70 {}
T {vss} 3 32 0 0 0.15 0.15 {}
T {@symname} -30 52 0 0 0.2 0.2 {}
T {@name} -30 -68 0 0 0.2 0.2 {}
