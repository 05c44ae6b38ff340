v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refdet: reference-loss timer; a bias current into 0.2 pF, emptied at each clk_div edge; ref_lost high after about 150 ns without edges} -400 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=clk_div}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=ib}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=ref_lost}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
T {Clock: c1 = not clk_div, c2 = clk_div (0.42/0.84); delayed copy d (four inverters 0.42/0.42 at L = 1, about 1 ns) and db = not d} -400 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 110 0 0 {name=MPC1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 80 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 110 0 0 {name=l2 lab=clk_div}
C {devices/lab_pin.sym} 20 140 0 1 {name=l3 lab=c1}
C {devices/lab_pin.sym} 20 110 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 110 0 0 {name=MNC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 80 0 1 {name=l5 lab=c1}
C {devices/lab_pin.sym} 240 110 0 0 {name=l6 lab=clk_div}
C {devices/lab_pin.sym} 280 140 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 110 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 110 0 0 {name=MPC2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 80 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 500 110 0 0 {name=l10 lab=c1}
C {devices/lab_pin.sym} 540 140 0 1 {name=l11 lab=c2}
C {devices/lab_pin.sym} 540 110 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 110 0 0 {name=MNC2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 80 0 1 {name=l13 lab=c2}
C {devices/lab_pin.sym} 760 110 0 0 {name=l14 lab=c1}
C {devices/lab_pin.sym} 800 140 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 110 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 110 0 0 {name=MPD1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 80 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 110 0 0 {name=l18 lab=c2}
C {devices/lab_pin.sym} 1060 140 0 1 {name=l19 lab=e1}
C {devices/lab_pin.sym} 1060 110 0 1 {name=l20 lab=vdd}
T {delay, L = 1} 1000 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 110 0 0 {name=MND1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l21 lab=e1}
C {devices/lab_pin.sym} 1280 110 0 0 {name=l22 lab=c2}
C {devices/lab_pin.sym} 1320 140 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 110 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 110 0 0 {name=MPD2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 80 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1540 110 0 0 {name=l26 lab=e1}
C {devices/lab_pin.sym} 1580 140 0 1 {name=l27 lab=e2}
C {devices/lab_pin.sym} 1580 110 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 110 0 0 {name=MND2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 80 0 1 {name=l29 lab=e2}
C {devices/lab_pin.sym} 1800 110 0 0 {name=l30 lab=e1}
C {devices/lab_pin.sym} 1840 140 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1840 110 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 310 0 0 {name=MPD3 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 280 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 310 0 0 {name=l34 lab=e2}
C {devices/lab_pin.sym} 20 340 0 1 {name=l35 lab=e3}
C {devices/lab_pin.sym} 20 310 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 310 0 0 {name=MND3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 280 0 1 {name=l37 lab=e3}
C {devices/lab_pin.sym} 240 310 0 0 {name=l38 lab=e2}
C {devices/lab_pin.sym} 280 340 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 280 310 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 310 0 0 {name=MPD4 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 280 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 500 310 0 0 {name=l42 lab=e3}
C {devices/lab_pin.sym} 540 340 0 1 {name=l43 lab=d}
C {devices/lab_pin.sym} 540 310 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 310 0 0 {name=MND4 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 280 0 1 {name=l45 lab=d}
C {devices/lab_pin.sym} 760 310 0 0 {name=l46 lab=e3}
C {devices/lab_pin.sym} 800 340 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 800 310 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 310 0 0 {name=MPD5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 280 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1020 310 0 0 {name=l50 lab=d}
C {devices/lab_pin.sym} 1060 340 0 1 {name=l51 lab=db}
C {devices/lab_pin.sym} 1060 310 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 310 0 0 {name=MND5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 280 0 1 {name=l53 lab=db}
C {devices/lab_pin.sym} 1280 310 0 0 {name=l54 lab=d}
C {devices/lab_pin.sym} 1320 340 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1320 310 0 1 {name=l56 lab=vss}
T {Reset: while c2 differs from its delayed copy (about 1 ns after each clk_div edge, rising or falling) one of two NMOS stacks (1/0.15) empties the capacitor; with clk_div stopped at either level neither conducts} -400 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 610 0 0 {name=MNR1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 580 0 1 {name=l57 lab=vc}
C {devices/lab_pin.sym} -20 610 0 0 {name=l58 lab=c2}
C {devices/lab_pin.sym} 20 640 0 1 {name=l59 lab=rs1}
C {devices/lab_pin.sym} 20 610 0 1 {name=l60 lab=vss}
T {rising edge: c2 and db} -40 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 610 0 0 {name=MNR2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 580 0 1 {name=l61 lab=rs1}
C {devices/lab_pin.sym} 240 610 0 0 {name=l62 lab=db}
C {devices/lab_pin.sym} 280 640 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 280 610 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 610 0 0 {name=MNR3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 580 0 1 {name=l65 lab=vc}
C {devices/lab_pin.sym} 500 610 0 0 {name=l66 lab=c1}
C {devices/lab_pin.sym} 540 640 0 1 {name=l67 lab=rs2}
C {devices/lab_pin.sym} 540 610 0 1 {name=l68 lab=vss}
T {falling edge: c1 and d} 480 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 610 0 0 {name=MNR4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 580 0 1 {name=l69 lab=rs2}
C {devices/lab_pin.sym} 760 610 0 0 {name=l70 lab=d}
C {devices/lab_pin.sym} 800 640 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 800 610 0 1 {name=l72 lab=vss}
T {Timer: ib sinks 10 uA (biasgen) from the PMOS diode MPB (7/2); MPC (0.5/2) copies 1/14 of it, about 0.7 uA, into C (MIM 10 x 10, 0.2 pF): vc reaches the first inverter's threshold (about 0.5 V, L = 0.5) in about 145 ns at tt (a 1/8 copy tripped at 82 ns, refdet bench, tt, 2026-12-20); between clk_div edges (12.5 ns at most in operation) it rises by about 50 mV} -400 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 910 0 0 {name=MPB W=7 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 880 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -20 910 0 0 {name=l74 lab=ib}
C {devices/lab_pin.sym} 20 940 0 1 {name=l75 lab=ib}
C {devices/lab_pin.sym} 20 910 0 1 {name=l76 lab=vdd}
T {diode 10 uA} -40 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 910 0 0 {name=MPC W=0.5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 880 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 240 910 0 0 {name=l78 lab=ib}
C {devices/lab_pin.sym} 280 940 0 1 {name=l79 lab=vc}
C {devices/lab_pin.sym} 280 910 0 1 {name=l80 lab=vdd}
T {0.7 uA} 220 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 910 0 0 {name=CT model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 880 0 1 {name=l81 lab=vc}
C {devices/lab_pin.sym} 520 940 0 1 {name=l82 lab=vss}
T {0.2 pF} 480 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 910 0 0 {name=MPT1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 880 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 760 910 0 0 {name=l84 lab=vc}
C {devices/lab_pin.sym} 800 940 0 1 {name=l85 lab=vt1}
C {devices/lab_pin.sym} 800 910 0 1 {name=l86 lab=vdd}
T {threshold, L = 0.5} 740 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 910 0 0 {name=MNT1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 880 0 1 {name=l87 lab=vt1}
C {devices/lab_pin.sym} 1020 910 0 0 {name=l88 lab=vc}
C {devices/lab_pin.sym} 1060 940 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1060 910 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 910 0 0 {name=MPT2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 880 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1280 910 0 0 {name=l92 lab=vt1}
C {devices/lab_pin.sym} 1320 940 0 1 {name=l93 lab=vt2}
C {devices/lab_pin.sym} 1320 910 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 910 0 0 {name=MNT2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 880 0 1 {name=l95 lab=vt2}
C {devices/lab_pin.sym} 1540 910 0 0 {name=l96 lab=vt1}
C {devices/lab_pin.sym} 1580 940 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1580 910 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 910 0 0 {name=MPT3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 880 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1800 910 0 0 {name=l100 lab=vt2}
C {devices/lab_pin.sym} 1840 940 0 1 {name=l101 lab=vt3}
C {devices/lab_pin.sym} 1840 910 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1110 0 0 {name=MNT3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l103 lab=vt3}
C {devices/lab_pin.sym} -20 1110 0 0 {name=l104 lab=vt2}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 1110 0 0 {name=MPT4 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1080 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 240 1110 0 0 {name=l108 lab=vt3}
C {devices/lab_pin.sym} 280 1140 0 1 {name=l109 lab=ref_lost}
C {devices/lab_pin.sym} 280 1110 0 1 {name=l110 lab=vdd}
T {ref_lost drives the logic (async reset)} 220 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1110 0 0 {name=MNT4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1080 0 1 {name=l111 lab=ref_lost}
C {devices/lab_pin.sym} 500 1110 0 0 {name=l112 lab=vt3}
C {devices/lab_pin.sym} 540 1140 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 540 1110 0 1 {name=l114 lab=vss}
