v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {scmp: clocked comparator of the spacing detector behind the decision select and the chopping swap} -400 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=a04}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=a48}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=a80}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=sel}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=chop}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=clk}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=ib}
C {devices/opin.sym} -400 -60 0 0 {name=p9 lab=y}
C {devices/iopin.sym} -400 -30 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=vss}
T {Controls: selb, chopb (inverters 0.42/0.84); ck = clk and en (NAND + inverter), so with en low the latch rests precharged} -400 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 290 0 0 {name=MPSEL W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 260 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 290 0 0 {name=l2 lab=sel}
C {devices/lab_pin.sym} 20 320 0 1 {name=l3 lab=selb}
C {devices/lab_pin.sym} 20 290 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 290 0 0 {name=MNSEL W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 260 0 1 {name=l5 lab=selb}
C {devices/lab_pin.sym} 240 290 0 0 {name=l6 lab=sel}
C {devices/lab_pin.sym} 280 320 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 290 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 290 0 0 {name=MPCHP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 260 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 500 290 0 0 {name=l10 lab=chop}
C {devices/lab_pin.sym} 540 320 0 1 {name=l11 lab=chopb}
C {devices/lab_pin.sym} 540 290 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 290 0 0 {name=MNCHP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 260 0 1 {name=l13 lab=chopb}
C {devices/lab_pin.sym} 760 290 0 0 {name=l14 lab=chop}
C {devices/lab_pin.sym} 800 320 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 290 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 290 0 0 {name=MPCK1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l19 lab=ckn}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l20 lab=vdd}
T {NAND(clk, en)} 1000 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 290 0 0 {name=MPCK2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l23 lab=ckn}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 290 0 0 {name=MNCK1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l25 lab=ckn}
C {devices/lab_pin.sym} 1540 290 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l27 lab=nck}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 290 0 0 {name=MNCK2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 260 0 1 {name=l29 lab=nck}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} 1840 320 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1840 290 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 490 0 0 {name=MPCK W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 460 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 490 0 0 {name=l34 lab=ckn}
C {devices/lab_pin.sym} 20 520 0 1 {name=l35 lab=ck}
C {devices/lab_pin.sym} 20 490 0 1 {name=l36 lab=vdd}
T {ck drives the tail switch and 4 precharge gates} -40 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 490 0 0 {name=MNCK W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 460 0 1 {name=l37 lab=ck}
C {devices/lab_pin.sym} 240 490 0 0 {name=l38 lab=ckn}
C {devices/lab_pin.sym} 280 520 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 280 490 0 1 {name=l40 lab=vss}
T {Select and chopping swap, one private path per input gate (two 1.5/1.5 transmission gates in series, about 4 kohm into one 6 um2 gate), so the four gates see the same impedance and their kicks at each strobe cancel (a shared select node gave tens of mV of offset, tt). chop 0: sel 0: pair 1 a80 against a04, pair 2 a80 against a48 (summed: 2 A80 against A04 + A48); sel 1: both pairs a04 against a48. chop 1: each pair takes its inputs swapped (the answer inverts)} -400 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 790 0 0 {name=MNI1PC0S0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 760 0 1 {name=l41 lab=a80}
C {devices/lab_pin.sym} -20 790 0 0 {name=l42 lab=selb}
C {devices/lab_pin.sym} 20 820 0 1 {name=l43 lab=i1p_c0}
C {devices/lab_pin.sym} 20 790 0 1 {name=l44 lab=vss}
T {i1p chop 0: sel 0 a80, sel 1 a04} -40 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 790 0 0 {name=MPI1PC0S0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 760 0 1 {name=l45 lab=a80}
C {devices/lab_pin.sym} 240 790 0 0 {name=l46 lab=sel}
C {devices/lab_pin.sym} 280 820 0 1 {name=l47 lab=i1p_c0}
C {devices/lab_pin.sym} 280 790 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 790 0 0 {name=MNI1PC0S1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 760 0 1 {name=l49 lab=a04}
C {devices/lab_pin.sym} 500 790 0 0 {name=l50 lab=sel}
C {devices/lab_pin.sym} 540 820 0 1 {name=l51 lab=i1p_c0}
C {devices/lab_pin.sym} 540 790 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 790 0 0 {name=MPI1PC0S1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 760 0 1 {name=l53 lab=a04}
C {devices/lab_pin.sym} 760 790 0 0 {name=l54 lab=selb}
C {devices/lab_pin.sym} 800 820 0 1 {name=l55 lab=i1p_c0}
C {devices/lab_pin.sym} 800 790 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 790 0 0 {name=MNI1PC1S0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 760 0 1 {name=l57 lab=a04}
C {devices/lab_pin.sym} 1020 790 0 0 {name=l58 lab=selb}
C {devices/lab_pin.sym} 1060 820 0 1 {name=l59 lab=i1p_c1}
C {devices/lab_pin.sym} 1060 790 0 1 {name=l60 lab=vss}
T {i1p chop 1: sel 0 a04, sel 1 a48} 1000 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 790 0 0 {name=MPI1PC1S0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 760 0 1 {name=l61 lab=a04}
C {devices/lab_pin.sym} 1280 790 0 0 {name=l62 lab=sel}
C {devices/lab_pin.sym} 1320 820 0 1 {name=l63 lab=i1p_c1}
C {devices/lab_pin.sym} 1320 790 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 790 0 0 {name=MNI1PC1S1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 760 0 1 {name=l65 lab=a48}
C {devices/lab_pin.sym} 1540 790 0 0 {name=l66 lab=sel}
C {devices/lab_pin.sym} 1580 820 0 1 {name=l67 lab=i1p_c1}
C {devices/lab_pin.sym} 1580 790 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 790 0 0 {name=MPI1PC1S1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 760 0 1 {name=l69 lab=a48}
C {devices/lab_pin.sym} 1800 790 0 0 {name=l70 lab=selb}
C {devices/lab_pin.sym} 1840 820 0 1 {name=l71 lab=i1p_c1}
C {devices/lab_pin.sym} 1840 790 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 990 0 0 {name=MNI1PC0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 960 0 1 {name=l73 lab=i1p_c0}
C {devices/lab_pin.sym} -20 990 0 0 {name=l74 lab=chopb}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l75 lab=i1p}
C {devices/lab_pin.sym} 20 990 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 990 0 0 {name=MPI1PC0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 960 0 1 {name=l77 lab=i1p_c0}
C {devices/lab_pin.sym} 240 990 0 0 {name=l78 lab=chop}
C {devices/lab_pin.sym} 280 1020 0 1 {name=l79 lab=i1p}
C {devices/lab_pin.sym} 280 990 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 990 0 0 {name=MNI1PC1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 960 0 1 {name=l81 lab=i1p_c1}
C {devices/lab_pin.sym} 500 990 0 0 {name=l82 lab=chop}
C {devices/lab_pin.sym} 540 1020 0 1 {name=l83 lab=i1p}
C {devices/lab_pin.sym} 540 990 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 990 0 0 {name=MPI1PC1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 960 0 1 {name=l85 lab=i1p_c1}
C {devices/lab_pin.sym} 760 990 0 0 {name=l86 lab=chopb}
C {devices/lab_pin.sym} 800 1020 0 1 {name=l87 lab=i1p}
C {devices/lab_pin.sym} 800 990 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 990 0 0 {name=MNI1NC0S0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 960 0 1 {name=l89 lab=a04}
C {devices/lab_pin.sym} 1020 990 0 0 {name=l90 lab=selb}
C {devices/lab_pin.sym} 1060 1020 0 1 {name=l91 lab=i1n_c0}
C {devices/lab_pin.sym} 1060 990 0 1 {name=l92 lab=vss}
T {i1n chop 0: sel 0 a04, sel 1 a48} 1000 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 990 0 0 {name=MPI1NC0S0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 960 0 1 {name=l93 lab=a04}
C {devices/lab_pin.sym} 1280 990 0 0 {name=l94 lab=sel}
C {devices/lab_pin.sym} 1320 1020 0 1 {name=l95 lab=i1n_c0}
C {devices/lab_pin.sym} 1320 990 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 990 0 0 {name=MNI1NC0S1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 960 0 1 {name=l97 lab=a48}
C {devices/lab_pin.sym} 1540 990 0 0 {name=l98 lab=sel}
C {devices/lab_pin.sym} 1580 1020 0 1 {name=l99 lab=i1n_c0}
C {devices/lab_pin.sym} 1580 990 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 990 0 0 {name=MPI1NC0S1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 960 0 1 {name=l101 lab=a48}
C {devices/lab_pin.sym} 1800 990 0 0 {name=l102 lab=selb}
C {devices/lab_pin.sym} 1840 1020 0 1 {name=l103 lab=i1n_c0}
C {devices/lab_pin.sym} 1840 990 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1190 0 0 {name=MNI1NC1S0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1160 0 1 {name=l105 lab=a80}
C {devices/lab_pin.sym} -20 1190 0 0 {name=l106 lab=selb}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l107 lab=i1n_c1}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l108 lab=vss}
T {i1n chop 1: sel 0 a80, sel 1 a04} -40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1190 0 0 {name=MPI1NC1S0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1160 0 1 {name=l109 lab=a80}
C {devices/lab_pin.sym} 240 1190 0 0 {name=l110 lab=sel}
C {devices/lab_pin.sym} 280 1220 0 1 {name=l111 lab=i1n_c1}
C {devices/lab_pin.sym} 280 1190 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1190 0 0 {name=MNI1NC1S1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1160 0 1 {name=l113 lab=a04}
C {devices/lab_pin.sym} 500 1190 0 0 {name=l114 lab=sel}
C {devices/lab_pin.sym} 540 1220 0 1 {name=l115 lab=i1n_c1}
C {devices/lab_pin.sym} 540 1190 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 1190 0 0 {name=MPI1NC1S1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1160 0 1 {name=l117 lab=a04}
C {devices/lab_pin.sym} 760 1190 0 0 {name=l118 lab=selb}
C {devices/lab_pin.sym} 800 1220 0 1 {name=l119 lab=i1n_c1}
C {devices/lab_pin.sym} 800 1190 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1190 0 0 {name=MNI1NC0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1160 0 1 {name=l121 lab=i1n_c0}
C {devices/lab_pin.sym} 1020 1190 0 0 {name=l122 lab=chopb}
C {devices/lab_pin.sym} 1060 1220 0 1 {name=l123 lab=i1n}
C {devices/lab_pin.sym} 1060 1190 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1190 0 0 {name=MPI1NC0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1160 0 1 {name=l125 lab=i1n_c0}
C {devices/lab_pin.sym} 1280 1190 0 0 {name=l126 lab=chop}
C {devices/lab_pin.sym} 1320 1220 0 1 {name=l127 lab=i1n}
C {devices/lab_pin.sym} 1320 1190 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1190 0 0 {name=MNI1NC1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1160 0 1 {name=l129 lab=i1n_c1}
C {devices/lab_pin.sym} 1540 1190 0 0 {name=l130 lab=chop}
C {devices/lab_pin.sym} 1580 1220 0 1 {name=l131 lab=i1n}
C {devices/lab_pin.sym} 1580 1190 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1190 0 0 {name=MPI1NC1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1160 0 1 {name=l133 lab=i1n_c1}
C {devices/lab_pin.sym} 1800 1190 0 0 {name=l134 lab=chopb}
C {devices/lab_pin.sym} 1840 1220 0 1 {name=l135 lab=i1n}
C {devices/lab_pin.sym} 1840 1190 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1390 0 0 {name=MNI2PC0S0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1360 0 1 {name=l137 lab=a80}
C {devices/lab_pin.sym} -20 1390 0 0 {name=l138 lab=selb}
C {devices/lab_pin.sym} 20 1420 0 1 {name=l139 lab=i2p_c0}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l140 lab=vss}
T {i2p chop 0: sel 0 a80, sel 1 a04} -40 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1390 0 0 {name=MPI2PC0S0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1360 0 1 {name=l141 lab=a80}
C {devices/lab_pin.sym} 240 1390 0 0 {name=l142 lab=sel}
C {devices/lab_pin.sym} 280 1420 0 1 {name=l143 lab=i2p_c0}
C {devices/lab_pin.sym} 280 1390 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1390 0 0 {name=MNI2PC0S1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1360 0 1 {name=l145 lab=a04}
C {devices/lab_pin.sym} 500 1390 0 0 {name=l146 lab=sel}
C {devices/lab_pin.sym} 540 1420 0 1 {name=l147 lab=i2p_c0}
C {devices/lab_pin.sym} 540 1390 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 1390 0 0 {name=MPI2PC0S1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1360 0 1 {name=l149 lab=a04}
C {devices/lab_pin.sym} 760 1390 0 0 {name=l150 lab=selb}
C {devices/lab_pin.sym} 800 1420 0 1 {name=l151 lab=i2p_c0}
C {devices/lab_pin.sym} 800 1390 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1390 0 0 {name=MNI2PC1S0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1360 0 1 {name=l153 lab=a48}
C {devices/lab_pin.sym} 1020 1390 0 0 {name=l154 lab=selb}
C {devices/lab_pin.sym} 1060 1420 0 1 {name=l155 lab=i2p_c1}
C {devices/lab_pin.sym} 1060 1390 0 1 {name=l156 lab=vss}
T {i2p chop 1: sel 0 a48, sel 1 a48} 1000 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1390 0 0 {name=MPI2PC1S0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1360 0 1 {name=l157 lab=a48}
C {devices/lab_pin.sym} 1280 1390 0 0 {name=l158 lab=sel}
C {devices/lab_pin.sym} 1320 1420 0 1 {name=l159 lab=i2p_c1}
C {devices/lab_pin.sym} 1320 1390 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1390 0 0 {name=MNI2PC1S1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1360 0 1 {name=l161 lab=a48}
C {devices/lab_pin.sym} 1540 1390 0 0 {name=l162 lab=sel}
C {devices/lab_pin.sym} 1580 1420 0 1 {name=l163 lab=i2p_c1}
C {devices/lab_pin.sym} 1580 1390 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1390 0 0 {name=MPI2PC1S1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1360 0 1 {name=l165 lab=a48}
C {devices/lab_pin.sym} 1800 1390 0 0 {name=l166 lab=selb}
C {devices/lab_pin.sym} 1840 1420 0 1 {name=l167 lab=i2p_c1}
C {devices/lab_pin.sym} 1840 1390 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1590 0 0 {name=MNI2PC0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l169 lab=i2p_c0}
C {devices/lab_pin.sym} -20 1590 0 0 {name=l170 lab=chopb}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l171 lab=i2p}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 1590 0 0 {name=MPI2PC0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1560 0 1 {name=l173 lab=i2p_c0}
C {devices/lab_pin.sym} 240 1590 0 0 {name=l174 lab=chop}
C {devices/lab_pin.sym} 280 1620 0 1 {name=l175 lab=i2p}
C {devices/lab_pin.sym} 280 1590 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1590 0 0 {name=MNI2PC1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1560 0 1 {name=l177 lab=i2p_c1}
C {devices/lab_pin.sym} 500 1590 0 0 {name=l178 lab=chop}
C {devices/lab_pin.sym} 540 1620 0 1 {name=l179 lab=i2p}
C {devices/lab_pin.sym} 540 1590 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 1590 0 0 {name=MPI2PC1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1560 0 1 {name=l181 lab=i2p_c1}
C {devices/lab_pin.sym} 760 1590 0 0 {name=l182 lab=chopb}
C {devices/lab_pin.sym} 800 1620 0 1 {name=l183 lab=i2p}
C {devices/lab_pin.sym} 800 1590 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1590 0 0 {name=MNI2NC0S0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1560 0 1 {name=l185 lab=a48}
C {devices/lab_pin.sym} 1020 1590 0 0 {name=l186 lab=selb}
C {devices/lab_pin.sym} 1060 1620 0 1 {name=l187 lab=i2n_c0}
C {devices/lab_pin.sym} 1060 1590 0 1 {name=l188 lab=vss}
T {i2n chop 0: sel 0 a48, sel 1 a48} 1000 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1590 0 0 {name=MPI2NC0S0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1560 0 1 {name=l189 lab=a48}
C {devices/lab_pin.sym} 1280 1590 0 0 {name=l190 lab=sel}
C {devices/lab_pin.sym} 1320 1620 0 1 {name=l191 lab=i2n_c0}
C {devices/lab_pin.sym} 1320 1590 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1590 0 0 {name=MNI2NC0S1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1560 0 1 {name=l193 lab=a48}
C {devices/lab_pin.sym} 1540 1590 0 0 {name=l194 lab=sel}
C {devices/lab_pin.sym} 1580 1620 0 1 {name=l195 lab=i2n_c0}
C {devices/lab_pin.sym} 1580 1590 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1590 0 0 {name=MPI2NC0S1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1560 0 1 {name=l197 lab=a48}
C {devices/lab_pin.sym} 1800 1590 0 0 {name=l198 lab=selb}
C {devices/lab_pin.sym} 1840 1620 0 1 {name=l199 lab=i2n_c0}
C {devices/lab_pin.sym} 1840 1590 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1790 0 0 {name=MNI2NC1S0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l201 lab=a80}
C {devices/lab_pin.sym} -20 1790 0 0 {name=l202 lab=selb}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l203 lab=i2n_c1}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l204 lab=vss}
T {i2n chop 1: sel 0 a80, sel 1 a04} -40 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1790 0 0 {name=MPI2NC1S0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1760 0 1 {name=l205 lab=a80}
C {devices/lab_pin.sym} 240 1790 0 0 {name=l206 lab=sel}
C {devices/lab_pin.sym} 280 1820 0 1 {name=l207 lab=i2n_c1}
C {devices/lab_pin.sym} 280 1790 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1790 0 0 {name=MNI2NC1S1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1760 0 1 {name=l209 lab=a04}
C {devices/lab_pin.sym} 500 1790 0 0 {name=l210 lab=sel}
C {devices/lab_pin.sym} 540 1820 0 1 {name=l211 lab=i2n_c1}
C {devices/lab_pin.sym} 540 1790 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 1790 0 0 {name=MPI2NC1S1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1760 0 1 {name=l213 lab=a04}
C {devices/lab_pin.sym} 760 1790 0 0 {name=l214 lab=selb}
C {devices/lab_pin.sym} 800 1820 0 1 {name=l215 lab=i2n_c1}
C {devices/lab_pin.sym} 800 1790 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1790 0 0 {name=MNI2NC0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1760 0 1 {name=l217 lab=i2n_c0}
C {devices/lab_pin.sym} 1020 1790 0 0 {name=l218 lab=chopb}
C {devices/lab_pin.sym} 1060 1820 0 1 {name=l219 lab=i2n}
C {devices/lab_pin.sym} 1060 1790 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1790 0 0 {name=MPI2NC0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1760 0 1 {name=l221 lab=i2n_c0}
C {devices/lab_pin.sym} 1280 1790 0 0 {name=l222 lab=chop}
C {devices/lab_pin.sym} 1320 1820 0 1 {name=l223 lab=i2n}
C {devices/lab_pin.sym} 1320 1790 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1790 0 0 {name=MNI2NC1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1760 0 1 {name=l225 lab=i2n_c1}
C {devices/lab_pin.sym} 1540 1790 0 0 {name=l226 lab=chop}
C {devices/lab_pin.sym} 1580 1820 0 1 {name=l227 lab=i2n}
C {devices/lab_pin.sym} 1580 1790 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1790 0 0 {name=MPI2NC1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1760 0 1 {name=l229 lab=i2n_c1}
C {devices/lab_pin.sym} 1800 1790 0 0 {name=l230 lab=chopb}
C {devices/lab_pin.sym} 1840 1820 0 1 {name=l231 lab=i2n}
C {devices/lab_pin.sym} 1840 1790 0 1 {name=l232 lab=vdd}
T {Dummy gates: two more 6/1 devices on the tail (drains to vdd), fed like the inputs (select, then an always-on gate): sel 0: a04 and a48, sel 1: a80 twice. So each averager output carries two input gates in either decision and takes the same kick at each strobe: the kick is common to the three outputs and sets no offset (a80 with two gates against one on a04 and a48 would move 2 A80 - A04 - A48 by the kick)} -400 1990 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2090 0 0 {name=MNID1S0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2060 0 1 {name=l233 lab=a04}
C {devices/lab_pin.sym} -20 2090 0 0 {name=l234 lab=selb}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l235 lab=id1_c}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l236 lab=vss}
T {id1: sel 0 a04, sel 1 a80} -40 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2090 0 0 {name=MPID1S0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2060 0 1 {name=l237 lab=a04}
C {devices/lab_pin.sym} 240 2090 0 0 {name=l238 lab=sel}
C {devices/lab_pin.sym} 280 2120 0 1 {name=l239 lab=id1_c}
C {devices/lab_pin.sym} 280 2090 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 2090 0 0 {name=MNID1S1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2060 0 1 {name=l241 lab=a80}
C {devices/lab_pin.sym} 500 2090 0 0 {name=l242 lab=sel}
C {devices/lab_pin.sym} 540 2120 0 1 {name=l243 lab=id1_c}
C {devices/lab_pin.sym} 540 2090 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 2090 0 0 {name=MPID1S1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2060 0 1 {name=l245 lab=a80}
C {devices/lab_pin.sym} 760 2090 0 0 {name=l246 lab=selb}
C {devices/lab_pin.sym} 800 2120 0 1 {name=l247 lab=id1_c}
C {devices/lab_pin.sym} 800 2090 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2090 0 0 {name=MNID1ON W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2060 0 1 {name=l249 lab=id1_c}
C {devices/lab_pin.sym} 1020 2090 0 0 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 1060 2120 0 1 {name=l251 lab=id1}
C {devices/lab_pin.sym} 1060 2090 0 1 {name=l252 lab=vss}
T {always on} 1000 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2090 0 0 {name=MPID1ON W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2060 0 1 {name=l253 lab=id1_c}
C {devices/lab_pin.sym} 1280 2090 0 0 {name=l254 lab=vss}
C {devices/lab_pin.sym} 1320 2120 0 1 {name=l255 lab=id1}
C {devices/lab_pin.sym} 1320 2090 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2090 0 0 {name=MNID2S0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2060 0 1 {name=l257 lab=a48}
C {devices/lab_pin.sym} 1540 2090 0 0 {name=l258 lab=selb}
C {devices/lab_pin.sym} 1580 2120 0 1 {name=l259 lab=id2_c}
C {devices/lab_pin.sym} 1580 2090 0 1 {name=l260 lab=vss}
T {id2: sel 0 a48, sel 1 a80} 1520 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 2090 0 0 {name=MPID2S0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2060 0 1 {name=l261 lab=a48}
C {devices/lab_pin.sym} 1800 2090 0 0 {name=l262 lab=sel}
C {devices/lab_pin.sym} 1840 2120 0 1 {name=l263 lab=id2_c}
C {devices/lab_pin.sym} 1840 2090 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2290 0 0 {name=MNID2S1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2260 0 1 {name=l265 lab=a80}
C {devices/lab_pin.sym} -20 2290 0 0 {name=l266 lab=sel}
C {devices/lab_pin.sym} 20 2320 0 1 {name=l267 lab=id2_c}
C {devices/lab_pin.sym} 20 2290 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 2290 0 0 {name=MPID2S1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2260 0 1 {name=l269 lab=a80}
C {devices/lab_pin.sym} 240 2290 0 0 {name=l270 lab=selb}
C {devices/lab_pin.sym} 280 2320 0 1 {name=l271 lab=id2_c}
C {devices/lab_pin.sym} 280 2290 0 1 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 2290 0 0 {name=MNID2ON W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2260 0 1 {name=l273 lab=id2_c}
C {devices/lab_pin.sym} 500 2290 0 0 {name=l274 lab=vdd}
C {devices/lab_pin.sym} 540 2320 0 1 {name=l275 lab=id2}
C {devices/lab_pin.sym} 540 2290 0 1 {name=l276 lab=vss}
T {always on} 480 2340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 2290 0 0 {name=MPID2ON W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2260 0 1 {name=l277 lab=id2_c}
C {devices/lab_pin.sym} 760 2290 0 0 {name=l278 lab=vss}
C {devices/lab_pin.sym} 800 2320 0 1 {name=l279 lab=id2}
C {devices/lab_pin.sym} 800 2290 0 1 {name=l280 lab=vdd}
T {StrongARM latch with a clocked tail MNCT (4/0.15): no static current; ib is not used by this dynamic comparator (the port stays for biasgen ib2, which then carries no current). Two NMOS input pairs on the same drains x1/x2 sum the two differences. Input devices 6/1 (6 um2 each) for offset, about 1.5 mV sigma a pair by the kit slopes; chopping cancels it; input common mode 2/3 vdd. Cross-coupled pair n 1/0.15, p 1/0.15; precharge p 0.84/0.15 on op, on, x1, x2 while ck low} -400 2490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2590 0 0 {name=MNCT W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l281 lab=t}
C {devices/lab_pin.sym} -20 2590 0 0 {name=l282 lab=ck}
C {devices/lab_pin.sym} 20 2620 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l284 lab=vss}
T {clocked tail} -40 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2590 0 0 {name=MN1P W=6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2560 0 1 {name=l285 lab=x1}
C {devices/lab_pin.sym} 240 2590 0 0 {name=l286 lab=i1p}
C {devices/lab_pin.sym} 280 2620 0 1 {name=l287 lab=t}
C {devices/lab_pin.sym} 280 2590 0 1 {name=l288 lab=vss}
T {pair 1 +} 220 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2590 0 0 {name=MN1N W=6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2560 0 1 {name=l289 lab=x2}
C {devices/lab_pin.sym} 500 2590 0 0 {name=l290 lab=i1n}
C {devices/lab_pin.sym} 540 2620 0 1 {name=l291 lab=t}
C {devices/lab_pin.sym} 540 2590 0 1 {name=l292 lab=vss}
T {pair 1 -} 480 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2590 0 0 {name=MN2P W=6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2560 0 1 {name=l293 lab=x1}
C {devices/lab_pin.sym} 760 2590 0 0 {name=l294 lab=i2p}
C {devices/lab_pin.sym} 800 2620 0 1 {name=l295 lab=t}
C {devices/lab_pin.sym} 800 2590 0 1 {name=l296 lab=vss}
T {pair 2 +} 740 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2590 0 0 {name=MN2N W=6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2560 0 1 {name=l297 lab=x2}
C {devices/lab_pin.sym} 1020 2590 0 0 {name=l298 lab=i2n}
C {devices/lab_pin.sym} 1060 2620 0 1 {name=l299 lab=t}
C {devices/lab_pin.sym} 1060 2590 0 1 {name=l300 lab=vss}
T {pair 2 -} 1000 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2590 0 0 {name=MND1 W=6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2560 0 1 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 1280 2590 0 0 {name=l302 lab=id1}
C {devices/lab_pin.sym} 1320 2620 0 1 {name=l303 lab=t}
C {devices/lab_pin.sym} 1320 2590 0 1 {name=l304 lab=vss}
T {dummy} 1260 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2590 0 0 {name=MND2 W=6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2560 0 1 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 1540 2590 0 0 {name=l306 lab=id2}
C {devices/lab_pin.sym} 1580 2620 0 1 {name=l307 lab=t}
C {devices/lab_pin.sym} 1580 2590 0 1 {name=l308 lab=vss}
T {dummy} 1520 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2590 0 0 {name=MNL1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2560 0 1 {name=l309 lab=op}
C {devices/lab_pin.sym} 1800 2590 0 0 {name=l310 lab=on}
C {devices/lab_pin.sym} 1840 2620 0 1 {name=l311 lab=x1}
C {devices/lab_pin.sym} 1840 2590 0 1 {name=l312 lab=vss}
T {latch n} 1780 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2790 0 0 {name=MNL2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2760 0 1 {name=l313 lab=on}
C {devices/lab_pin.sym} -20 2790 0 0 {name=l314 lab=op}
C {devices/lab_pin.sym} 20 2820 0 1 {name=l315 lab=x2}
C {devices/lab_pin.sym} 20 2790 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 2790 0 0 {name=MPL1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2760 0 1 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 240 2790 0 0 {name=l318 lab=on}
C {devices/lab_pin.sym} 280 2820 0 1 {name=l319 lab=op}
C {devices/lab_pin.sym} 280 2790 0 1 {name=l320 lab=vdd}
T {latch p} 220 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2790 0 0 {name=MPL2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2760 0 1 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 500 2790 0 0 {name=l322 lab=op}
C {devices/lab_pin.sym} 540 2820 0 1 {name=l323 lab=on}
C {devices/lab_pin.sym} 540 2790 0 1 {name=l324 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 2790 0 0 {name=MPR1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2760 0 1 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 760 2790 0 0 {name=l326 lab=ck}
C {devices/lab_pin.sym} 800 2820 0 1 {name=l327 lab=op}
C {devices/lab_pin.sym} 800 2790 0 1 {name=l328 lab=vdd}
T {precharge} 740 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2790 0 0 {name=MPR2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2760 0 1 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 1020 2790 0 0 {name=l330 lab=ck}
C {devices/lab_pin.sym} 1060 2820 0 1 {name=l331 lab=on}
C {devices/lab_pin.sym} 1060 2790 0 1 {name=l332 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2790 0 0 {name=MPR3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2760 0 1 {name=l333 lab=vdd}
C {devices/lab_pin.sym} 1280 2790 0 0 {name=l334 lab=ck}
C {devices/lab_pin.sym} 1320 2820 0 1 {name=l335 lab=x1}
C {devices/lab_pin.sym} 1320 2790 0 1 {name=l336 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2790 0 0 {name=MPR4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2760 0 1 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 1540 2790 0 0 {name=l338 lab=ck}
C {devices/lab_pin.sym} 1580 2820 0 1 {name=l339 lab=x2}
C {devices/lab_pin.sym} 1580 2790 0 1 {name=l340 lab=vdd}
T {Hold: op and on each drive one inverter (0.42/0.84), the same load whatever the held state (a NAND latch on op/on loaded them by state and set a 10 mV offset, tt); NOR SR latch (n 0.42, p 1.68 in series): op falls first when the + inputs are higher, so q = 1; precharged (op = on = 1) it keeps the decision until the next strobe. y = q through the inverter on qb (1/2); a like inverter on q} -400 2990 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3090 0 0 {name=MPOPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3060 0 1 {name=l341 lab=vdd}
C {devices/lab_pin.sym} -20 3090 0 0 {name=l342 lab=op}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l343 lab=opb}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l344 lab=vdd}
T {opb = not op} -40 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 3090 0 0 {name=MNOPB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3060 0 1 {name=l345 lab=opb}
C {devices/lab_pin.sym} 240 3090 0 0 {name=l346 lab=op}
C {devices/lab_pin.sym} 280 3120 0 1 {name=l347 lab=vss}
C {devices/lab_pin.sym} 280 3090 0 1 {name=l348 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 3090 0 0 {name=MPONB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3060 0 1 {name=l349 lab=vdd}
C {devices/lab_pin.sym} 500 3090 0 0 {name=l350 lab=on}
C {devices/lab_pin.sym} 540 3120 0 1 {name=l351 lab=onb}
C {devices/lab_pin.sym} 540 3090 0 1 {name=l352 lab=vdd}
T {onb = not on} 480 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 3090 0 0 {name=MNONB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 3060 0 1 {name=l353 lab=onb}
C {devices/lab_pin.sym} 760 3090 0 0 {name=l354 lab=on}
C {devices/lab_pin.sym} 800 3120 0 1 {name=l355 lab=vss}
C {devices/lab_pin.sym} 800 3090 0 1 {name=l356 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3090 0 0 {name=MPS1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 3060 0 1 {name=l357 lab=vdd}
C {devices/lab_pin.sym} 1020 3090 0 0 {name=l358 lab=onb}
C {devices/lab_pin.sym} 1060 3120 0 1 {name=l359 lab=u1}
C {devices/lab_pin.sym} 1060 3090 0 1 {name=l360 lab=vdd}
T {q = NOR(onb, qb)} 1000 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3090 0 0 {name=MPS2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 3060 0 1 {name=l361 lab=u1}
C {devices/lab_pin.sym} 1280 3090 0 0 {name=l362 lab=qb}
C {devices/lab_pin.sym} 1320 3120 0 1 {name=l363 lab=q}
C {devices/lab_pin.sym} 1320 3090 0 1 {name=l364 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3090 0 0 {name=MNS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 3060 0 1 {name=l365 lab=q}
C {devices/lab_pin.sym} 1540 3090 0 0 {name=l366 lab=onb}
C {devices/lab_pin.sym} 1580 3120 0 1 {name=l367 lab=vss}
C {devices/lab_pin.sym} 1580 3090 0 1 {name=l368 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 3090 0 0 {name=MNS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 3060 0 1 {name=l369 lab=q}
C {devices/lab_pin.sym} 1800 3090 0 0 {name=l370 lab=qb}
C {devices/lab_pin.sym} 1840 3120 0 1 {name=l371 lab=vss}
C {devices/lab_pin.sym} 1840 3090 0 1 {name=l372 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3290 0 0 {name=MPS3 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3260 0 1 {name=l373 lab=vdd}
C {devices/lab_pin.sym} -20 3290 0 0 {name=l374 lab=opb}
C {devices/lab_pin.sym} 20 3320 0 1 {name=l375 lab=u2}
C {devices/lab_pin.sym} 20 3290 0 1 {name=l376 lab=vdd}
T {qb = NOR(opb, q)} -40 3340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 3290 0 0 {name=MPS4 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3260 0 1 {name=l377 lab=u2}
C {devices/lab_pin.sym} 240 3290 0 0 {name=l378 lab=q}
C {devices/lab_pin.sym} 280 3320 0 1 {name=l379 lab=qb}
C {devices/lab_pin.sym} 280 3290 0 1 {name=l380 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 3290 0 0 {name=MNS3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3260 0 1 {name=l381 lab=qb}
C {devices/lab_pin.sym} 500 3290 0 0 {name=l382 lab=opb}
C {devices/lab_pin.sym} 540 3320 0 1 {name=l383 lab=vss}
C {devices/lab_pin.sym} 540 3290 0 1 {name=l384 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 3290 0 0 {name=MNS4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 3260 0 1 {name=l385 lab=qb}
C {devices/lab_pin.sym} 760 3290 0 0 {name=l386 lab=q}
C {devices/lab_pin.sym} 800 3320 0 1 {name=l387 lab=vss}
C {devices/lab_pin.sym} 800 3290 0 1 {name=l388 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3290 0 0 {name=MPOUT W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 3260 0 1 {name=l389 lab=vdd}
C {devices/lab_pin.sym} 1020 3290 0 0 {name=l390 lab=qb}
C {devices/lab_pin.sym} 1060 3320 0 1 {name=l391 lab=y}
C {devices/lab_pin.sym} 1060 3290 0 1 {name=l392 lab=vdd}
T {y = q} 1000 3340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3290 0 0 {name=MNOUT W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 3260 0 1 {name=l393 lab=y}
C {devices/lab_pin.sym} 1280 3290 0 0 {name=l394 lab=qb}
C {devices/lab_pin.sym} 1320 3320 0 1 {name=l395 lab=vss}
C {devices/lab_pin.sym} 1320 3290 0 1 {name=l396 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3290 0 0 {name=MPDUM W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 3260 0 1 {name=l397 lab=vdd}
C {devices/lab_pin.sym} 1540 3290 0 0 {name=l398 lab=q}
C {devices/lab_pin.sym} 1580 3320 0 1 {name=l399 lab=qd}
C {devices/lab_pin.sym} 1580 3290 0 1 {name=l400 lab=vdd}
T {dummy load on q} 1520 3340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 3290 0 0 {name=MNDUM W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 3260 0 1 {name=l401 lab=qd}
C {devices/lab_pin.sym} 1800 3290 0 0 {name=l402 lab=q}
C {devices/lab_pin.sym} 1840 3320 0 1 {name=l403 lab=vss}
C {devices/lab_pin.sym} 1840 3290 0 1 {name=l404 lab=vss}
