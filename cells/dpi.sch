v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dpi: the input load of one pi input on a line tap that has no real pi (R6: every tap carries the same load)} -400 -260 0 0 0.3 0.3 {}
T {MN1/MP1: the same devices as the pi's input inverter on a and b (cells/pi.sch: MN1A/MP1A), so the tap sees the same gate and Miller load (0.42/3.2)} -400 -220 0 0 0.2 0.2 {}
T {CW: the drawn pi's wiring on its input a (and b): 1.9 fF (signoff pex of layout/pi.tcl, 2026-12-21); the replica is not
drawn, so it carries the same as an estimate, and every tap keeps the same load} -400 -160 0 0 0.2 0.2 {}
T {MN2/MP2: a minimum inverter (0.42/0.84) loads the replica's output as the pi's next stage roughly does} -400 -190 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -60 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 -20 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 W=3.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 lab=ab}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l6 lab=ab}
C {devices/lab_pin.sym} 20 60 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 90 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l9 lab=ab}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l12 lab=abb}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 60 0 0 {name=l13 lab=ab}
C {devices/lab_pin.sym} 220 30 0 0 {name=l14 lab=abb}
C {devices/lab_pin.sym} 220 60 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 90 0 0 {name=l16 lab=vss}
C {devices/capa.sym} -200 0 0 0 {name=CW
m=1
value=1.9f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} -200 30 0 0 {name=l18 lab=vss}
