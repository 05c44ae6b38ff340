v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tflop: toggle flop on the samplers' clock (clkr); the sflop circuit with d tied to qb, so clk loads clkr exactly like one sampler} -400 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=tog}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
T {Input inverters on d (here qb) and clk: as in sflop (Wn=0.42 Wp=0.84), so clkr sees one more sampler clock input: the clk inverter gate, about 2 fF; no reset: the logic only sees tog change} -400 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 70 0 1 {name=l2 lab=di}
C {devices/lab_pin.sym} -20 40 0 0 {name=l3 lab=qb}
C {devices/lab_pin.sym} 20 40 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 40 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 10 0 1 {name=l5 lab=di}
C {devices/lab_pin.sym} 280 70 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 240 40 0 0 {name=l7 lab=qb}
C {devices/lab_pin.sym} 280 40 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 40 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 10 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 540 70 0 1 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 500 40 0 0 {name=l11 lab=clk}
C {devices/lab_pin.sym} 540 40 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 40 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 10 0 1 {name=l13 lab=ckb}
C {devices/lab_pin.sym} 800 70 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 760 40 0 0 {name=l15 lab=clk}
C {devices/lab_pin.sym} 800 40 0 1 {name=l16 lab=vss}
T {Local clock: ck from ckb; min size, it drives 4 TG gates (Wn=0.42 Wp=0.84 for equal edges)} -400 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 270 0 1 {name=l18 lab=ck}
C {devices/lab_pin.sym} -20 240 0 0 {name=l19 lab=ckb}
C {devices/lab_pin.sym} 20 240 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 1 {name=l21 lab=ck}
C {devices/lab_pin.sym} 280 270 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 240 240 0 0 {name=l23 lab=ckb}
C {devices/lab_pin.sym} 280 240 0 1 {name=l24 lab=vss}
T {Master: TG transparent while clk low (n 0.42, p 0.84 so a rises as fast as it falls), latch a->b->fa->a regenerates a metastable sample} -400 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l25 lab=a}
C {devices/lab_pin.sym} 20 470 0 1 {name=l26 lab=di}
C {devices/lab_pin.sym} -20 440 0 0 {name=l27 lab=ckb}
C {devices/lab_pin.sym} 20 440 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 410 0 1 {name=l29 lab=di}
C {devices/lab_pin.sym} 280 470 0 1 {name=l30 lab=a}
C {devices/lab_pin.sym} 240 440 0 0 {name=l31 lab=ck}
C {devices/lab_pin.sym} 280 440 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 410 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 540 470 0 1 {name=l34 lab=b}
C {devices/lab_pin.sym} 500 440 0 0 {name=l35 lab=a}
C {devices/lab_pin.sym} 540 440 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 410 0 1 {name=l37 lab=b}
C {devices/lab_pin.sym} 800 470 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 760 440 0 0 {name=l39 lab=a}
C {devices/lab_pin.sym} 800 440 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 440 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l42 lab=fa}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l43 lab=b}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l45 lab=fa}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l47 lab=b}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 440 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l49 lab=a}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l50 lab=fa}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l51 lab=ck}
C {devices/lab_pin.sym} 1580 440 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 440 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 410 0 1 {name=l53 lab=fa}
C {devices/lab_pin.sym} 1840 470 0 1 {name=l54 lab=a}
C {devices/lab_pin.sym} 1800 440 0 0 {name=l55 lab=ckb}
C {devices/lab_pin.sym} 1840 440 0 1 {name=l56 lab=vdd}
T {Isolation: b -> bi (min) drives the slave, so the slave node's old charge cannot kick a metastable master toward the previous sample (a 20 ps hysteresis without it)} -400 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 20 670 0 1 {name=l58 lab=bi}
C {devices/lab_pin.sym} -20 640 0 0 {name=l59 lab=b}
C {devices/lab_pin.sym} 20 640 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 640 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 1 {name=l61 lab=bi}
C {devices/lab_pin.sym} 280 670 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 240 640 0 0 {name=l63 lab=b}
C {devices/lab_pin.sym} 280 640 0 1 {name=l64 lab=vss}
T {Slave: TG transparent while clk high; static latch c->s->fc->c, min W} -400 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l65 lab=c}
C {devices/lab_pin.sym} 20 870 0 1 {name=l66 lab=bi}
C {devices/lab_pin.sym} -20 840 0 0 {name=l67 lab=ck}
C {devices/lab_pin.sym} 20 840 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 840 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 810 0 1 {name=l69 lab=bi}
C {devices/lab_pin.sym} 280 870 0 1 {name=l70 lab=c}
C {devices/lab_pin.sym} 240 840 0 0 {name=l71 lab=ckb}
C {devices/lab_pin.sym} 280 840 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 840 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 810 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 540 870 0 1 {name=l74 lab=s}
C {devices/lab_pin.sym} 500 840 0 0 {name=l75 lab=c}
C {devices/lab_pin.sym} 540 840 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 840 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 810 0 1 {name=l77 lab=s}
C {devices/lab_pin.sym} 800 870 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 760 840 0 0 {name=l79 lab=c}
C {devices/lab_pin.sym} 800 840 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 840 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l82 lab=fc}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l83 lab=s}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 840 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 810 0 1 {name=l85 lab=fc}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1280 840 0 0 {name=l87 lab=s}
C {devices/lab_pin.sym} 1320 840 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 840 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 810 0 1 {name=l89 lab=c}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l90 lab=fc}
C {devices/lab_pin.sym} 1540 840 0 0 {name=l91 lab=ckb}
C {devices/lab_pin.sym} 1580 840 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 840 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 810 0 1 {name=l93 lab=fc}
C {devices/lab_pin.sym} 1840 870 0 1 {name=l94 lab=c}
C {devices/lab_pin.sym} 1800 840 0 0 {name=l95 lab=ck}
C {devices/lab_pin.sym} 1840 840 0 1 {name=l96 lab=vdd}
T {Outputs: tog = the sampled state via fc (drives the logic's synchroniser and wire); qb = its complement, fed back to the d input inverter, so the flop toggles on each clk rising edge} -400 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l98 lab=tog}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l99 lab=fc}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1040 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1010 0 1 {name=l101 lab=tog}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 240 1040 0 0 {name=l103 lab=fc}
C {devices/lab_pin.sym} 280 1040 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1040 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l106 lab=qb}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l107 lab=s}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1040 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1010 0 1 {name=l109 lab=qb}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 760 1040 0 0 {name=l111 lab=s}
C {devices/lab_pin.sym} 800 1040 0 1 {name=l112 lab=vss}
