v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ibuf: even inverter pair, reference -> d0, sized for the phases' duty} -400 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -370 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=m}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
T {MP1/MN1 W=1.0/0.42: first stage, about balanced, light load on the reference (1.4 um of gate)} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=m}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP2 W=0.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l10 lab=m}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l11 lab=out}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l12 lab=vdd}
T {MP2/MN2 W=0.8/2.5: weak pull-up. The pair's duty error, -1.8, -2.4, -1.4 % of T at tt, ss, ff (bench phases, 2026-12-20), moves with the corner against the pis' input trip (near 0.9 V while vdd/2 moves 0.855-0.945 V): p0, p4, p8 within 0.07, 0.27, 0.08 % of T} 340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN2 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l13 lab=out}
C {devices/lab_pin.sym} 280 60 0 0 {name=l14 lab=m}
C {devices/lab_pin.sym} 320 90 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 60 0 0 {name=l16 lab=vss}
