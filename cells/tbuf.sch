v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tbuf: tap buffer, one per tap; out = in, outb = complement aligned by a pass gate and a cross-coupled pair} -400 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -270 0 0 {name=p2 lab=out}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
T {Input: one small inverter Wn=0.42 Wp=0.84 L=0.15 (the only load a tap sees from tbuf)} -400 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 70 0 1 {name=l2 lab=a}
C {devices/lab_pin.sym} -20 40 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 40 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 40 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 10 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 280 70 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 240 40 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 280 40 0 1 {name=l8 lab=vss}
T {Phase split: inverter a->b (Wn=0.42 Wp=0.84) against an always-on pass gate a->a2 (n 0.42, p 1.26) of the same delay: out and outb within 4 ps at tt (sampler.sh)} -400 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 lab=b}
C {devices/lab_pin.sym} -20 240 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 20 240 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 1 {name=l13 lab=b}
C {devices/lab_pin.sym} 280 270 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 240 240 0 0 {name=l15 lab=a}
C {devices/lab_pin.sym} 280 240 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 1 {name=l17 lab=a2}
C {devices/lab_pin.sym} 540 270 0 1 {name=l18 lab=a}
C {devices/lab_pin.sym} 500 240 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 540 240 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 240 0 0 {name=M6 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 1 {name=l21 lab=a}
C {devices/lab_pin.sym} 800 270 0 1 {name=l22 lab=a2}
C {devices/lab_pin.sym} 760 240 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 800 240 0 1 {name=l24 lab=vdd}
T {Stage 3 on both rails (Wn=0.84 Wp=1.68), weak cross-coupled pair (0.42/0.42, L=0.15) pulls the rails' edges together} -400 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M7 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 470 0 1 {name=l26 lab=c}
C {devices/lab_pin.sym} -20 440 0 0 {name=l27 lab=b}
C {devices/lab_pin.sym} 20 440 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 410 0 1 {name=l29 lab=c}
C {devices/lab_pin.sym} 280 470 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 240 440 0 0 {name=l31 lab=b}
C {devices/lab_pin.sym} 280 440 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=M9 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 410 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 540 470 0 1 {name=l34 lab=cb}
C {devices/lab_pin.sym} 500 440 0 0 {name=l35 lab=a2}
C {devices/lab_pin.sym} 540 440 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 410 0 1 {name=l37 lab=cb}
C {devices/lab_pin.sym} 800 470 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 760 440 0 0 {name=l39 lab=a2}
C {devices/lab_pin.sym} 800 440 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 440 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l42 lab=cb}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l43 lab=c}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l45 lab=cb}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l47 lab=c}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 440 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l50 lab=c}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l51 lab=cb}
C {devices/lab_pin.sym} 1580 440 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 440 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 410 0 1 {name=l53 lab=c}
C {devices/lab_pin.sym} 1840 470 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1800 440 0 0 {name=l55 lab=cb}
C {devices/lab_pin.sym} 1840 440 0 1 {name=l56 lab=vss}
T {Drivers (Wn=2.52 Wp=5.04): sized for 11 sflop clock inputs; output resistance low enough that the 2-flop data load and the 11-flop clock load differ by 24 ps at tt, 31 at ss (sampler.sh)} -400 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M15 W=5.04 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 20 670 0 1 {name=l58 lab=out}
C {devices/lab_pin.sym} -20 640 0 0 {name=l59 lab=c}
C {devices/lab_pin.sym} 20 640 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 640 0 0 {name=M16 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} 280 670 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 240 640 0 0 {name=l63 lab=c}
C {devices/lab_pin.sym} 280 640 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 640 0 0 {name=M17 W=5.04 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 540 670 0 1 {name=l66 lab=outb}
C {devices/lab_pin.sym} 500 640 0 0 {name=l67 lab=cb}
C {devices/lab_pin.sym} 540 640 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 640 0 0 {name=M18 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 610 0 1 {name=l69 lab=outb}
C {devices/lab_pin.sym} 800 670 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 760 640 0 0 {name=l71 lab=cb}
C {devices/lab_pin.sym} 800 640 0 1 {name=l72 lab=vss}
