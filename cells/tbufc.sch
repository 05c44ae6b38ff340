v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tbufc: tap0's buffer, the samplers' clocks (out: clkr, outb: clkf, each 11 sflops, a tflop and 24 fF of wire); tbuf's input stage, its delay matched to a data tbuf's under its own load} -400 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -270 0 0 {name=p2 lab=out}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
T {Input: tbuf's own inverter Wn=0.42 Wp=0.84 L=0.15, unchanged: every tap carries the same load} -400 -60 0 0 0.25 0.25 {}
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
T {Phase split as in tbuf (node a carries the same load; upsizing it slowed the clock, tbufc sizing deck, tt, 2026-12-20); nfets lvt: b and a2 settle faster on a's slow edge (taps' 20-80 % edges about 490 ps)} -400 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 lab=b}
C {devices/lab_pin.sym} -20 240 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 20 240 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 240 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 1 {name=l13 lab=b}
C {devices/lab_pin.sym} 280 270 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 240 240 0 0 {name=l15 lab=a}
C {devices/lab_pin.sym} 280 240 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 240 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 1 {name=l17 lab=a2}
C {devices/lab_pin.sym} 540 270 0 1 {name=l18 lab=a}
C {devices/lab_pin.sym} 500 240 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 540 240 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 240 0 0 {name=M6 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 1 {name=l21 lab=a}
C {devices/lab_pin.sym} 800 270 0 1 {name=l22 lab=a2}
C {devices/lab_pin.sym} 760 240 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 800 240 0 1 {name=l24 lab=vdd}
T {Stage 3 as in tbuf (Wn=0.84 Wp=1.68; a larger stage loads b and a2 and was slower), nfets lvt for the larger drivers' gates; weak cross-coupled pair 0.42/0.42 as in tbuf} -400 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M7 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 470 0 1 {name=l26 lab=c}
C {devices/lab_pin.sym} -20 440 0 0 {name=l27 lab=b}
C {devices/lab_pin.sym} 20 440 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 440 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 410 0 1 {name=l29 lab=c}
C {devices/lab_pin.sym} 280 470 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 240 440 0 0 {name=l31 lab=b}
C {devices/lab_pin.sym} 280 440 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=M9 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 410 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 540 470 0 1 {name=l34 lab=cb}
C {devices/lab_pin.sym} 500 440 0 0 {name=l35 lab=a2}
C {devices/lab_pin.sym} 540 440 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 440 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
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
T {Drivers Wp=8.82 (1.75 x tbuf's) and Wn=3.15 lvt (1.25 x): about 50 fF of clock load against a data tbuf's 10 fF; in a scratch sizing deck (tt, 2026-12-20, 490 ps tap edges, 4 ps steps; not kept) tbuf here was 26/18 ps (rise/fall) later than a data tbuf and larger stages were slower; in the loop bench (tt, 2026-12-20) tbuf here read 41 ps, this cell 28.5 ps (ss 32.9)} -400 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M15 W=8.82 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 20 670 0 1 {name=l58 lab=out}
C {devices/lab_pin.sym} -20 640 0 0 {name=l59 lab=c}
C {devices/lab_pin.sym} 20 640 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 640 0 0 {name=M16 W=3.15 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} 280 670 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 240 640 0 0 {name=l63 lab=c}
C {devices/lab_pin.sym} 280 640 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 640 0 0 {name=M17 W=8.82 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 540 670 0 1 {name=l66 lab=outb}
C {devices/lab_pin.sym} 500 640 0 0 {name=l67 lab=cb}
C {devices/lab_pin.sym} 540 640 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 640 0 0 {name=M18 W=3.15 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 610 0 1 {name=l69 lab=outb}
C {devices/lab_pin.sym} 800 670 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 760 640 0 0 {name=l71 lab=cb}
C {devices/lab_pin.sym} 800 640 0 1 {name=l72 lab=vss}
