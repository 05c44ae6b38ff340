v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vctrl dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=ibf dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vbn dir=out}
B 5 77.5 37.5 82.5 42.5 {name=vbp dir=out}
B 5 77.5 57.5 82.5 62.5 {name=is dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=vdd dir=inout}
B 5 77.5 97.5 82.5 102.5 {name=vss dir=inout}
L 4 -80 0 -60 0 {}
T {vctrl} -55 -6 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
T {ibf} 55 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {vbn} 55 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
T {vbp} 55 34 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
T {is} 55 54 0 1 0.15 0.15 {}
L 4 60 80 80 80 {}
T {vdd} 55 74 0 1 0.15 0.15 {}
L 4 60 100 80 100 {}
T {vss} 55 94 0 1 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 130 0 0 0.2 0.2 {}
