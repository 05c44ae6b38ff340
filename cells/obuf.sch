v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {obuf: output clock buffer} 0 -120 0 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=m}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {first stage 1.5/3.35: its delays match the driver stage so N/P drift cancels over the pair (duty)} -60 50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MP1 W=3.35 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 lab=m}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN2 W=8.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=m}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {driver 8/16: 20-80 % edge 118 ps rise, 92 ps fall at ss on 170 fF (benches/xor3.sh ss) (ADC clock input 150 fF + wire)} 780 50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MP2 W=16.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=m}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 lab=vdd}
T {obuf: two inverters (non-inverting) into the ADC clock input. Rising output = N1 + P2, falling = P1 + N2:} -400 -300 0 0 0 0.25 0.25 {}
T {stage delays are matched so a drift between N and P moves both edges alike. Figures: benches/xor3.sh (edge, duty, power)} -400 -340 0 0 0 0.25 0.25 {}
