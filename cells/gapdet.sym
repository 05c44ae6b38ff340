v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=t12 dir=in}
L 4 -60 -20 -40 -20 {}
T {t12} -37 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=tg dir=in}
L 4 -60 0 -40 0 {}
T {tg} -37 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=ck dir=in}
L 4 -60 20 -40 20 {}
T {ck} -37 14 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=gs dir=out}
L 4 40 0 60 0 {}
T {gs} 37 -6 0 1 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {vdd} 3 -38 0 0 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} 3 22 0 0 0.15 0.15 {}
T {@symname} -30 42 0 0 0.2 0.2 {}
T {@name} -30 -58 0 0 0.2 0.2 {}
