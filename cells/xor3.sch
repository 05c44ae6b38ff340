v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xor3: symmetric three-input XOR} 0 -120 0 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=c}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=y}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNIA W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ab}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input inverter 0.7/1.7: the complement that switches every stack (all edges pass here); the same on a, b, c} -60 50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPIA W=1.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 lab=ab}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNIB W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=bb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=b}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {input inverter 0.7/1.7: the complement that switches every stack (all edges pass here); the same on a, b, c} 780 50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MPIB W=1.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 lab=bb}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MNIC W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 lab=cb}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=c}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 lab=vss}
T {input inverter 0.7/1.7: the complement that switches every stack (all edges pass here); the same on a, b, c} 1620 50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPIC W=1.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=c}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 lab=cb}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNDA0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=ab}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 lab=DA_n1}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {pull-down stack, 3 x 1.5 (top to bottom): the input that switches sits on top, the other two below in the order a->b->c rotated, so the three branches are rotations of each other} -60 310 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=MNDA1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 0 {name=l29 lab=DA_n1}
C {devices/lab_pin.sym} 400 260 0 0 {name=l30 lab=b}
C {devices/lab_pin.sym} 440 290 0 0 {name=l31 lab=DA_n2}
C {devices/lab_pin.sym} 440 260 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MNDA2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 0 {name=l33 lab=DA_n2}
C {devices/lab_pin.sym} 820 260 0 0 {name=l34 lab=cb}
C {devices/lab_pin.sym} 860 290 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 860 260 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 260 0 0 {name=MPUA0 W=3.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l37 lab=UA_p1}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l38 lab=ab}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l39 lab=x}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l40 lab=vdd}
T {pull-up stack, 3 x 3.7: same gates as the pull-down branch beside it (rotated like it)} 1200 310 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=MPUA1 W=3.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l41 lab=UA_p2}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l42 lab=b}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l43 lab=UA_p1}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=MPUA2 W=3.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l46 lab=cb}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l47 lab=UA_p2}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNDB0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l49 lab=x}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 lab=bb}
C {devices/lab_pin.sym} 20 550 0 0 {name=l51 lab=DB_n1}
C {devices/lab_pin.sym} 20 520 0 0 {name=l52 lab=vss}
T {pull-down stack, 3 x 1.5 (top to bottom): the input that switches sits on top, the other two below in the order a->b->c rotated, so the three branches are rotations of each other} -60 570 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MNDB1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 0 {name=l53 lab=DB_n1}
C {devices/lab_pin.sym} 400 520 0 0 {name=l54 lab=c}
C {devices/lab_pin.sym} 440 550 0 0 {name=l55 lab=DB_n2}
C {devices/lab_pin.sym} 440 520 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MNDB2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 0 {name=l57 lab=DB_n2}
C {devices/lab_pin.sym} 820 520 0 0 {name=l58 lab=ab}
C {devices/lab_pin.sym} 860 550 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 860 520 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=MPUB0 W=3.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 0 {name=l61 lab=UB_p1}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l62 lab=bb}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l63 lab=x}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l64 lab=vdd}
T {pull-up stack, 3 x 3.7: same gates as the pull-down branch beside it (rotated like it)} 1200 570 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 520 0 0 {name=MPUB1 W=3.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 490 0 0 {name=l65 lab=UB_p2}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l66 lab=c}
C {devices/lab_pin.sym} 1700 550 0 0 {name=l67 lab=UB_p1}
C {devices/lab_pin.sym} 1700 520 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 520 0 0 {name=MPUB2 W=3.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l70 lab=ab}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l71 lab=UB_p2}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNDC0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l73 lab=x}
C {devices/lab_pin.sym} -20 780 0 0 {name=l74 lab=cb}
C {devices/lab_pin.sym} 20 810 0 0 {name=l75 lab=DC_n1}
C {devices/lab_pin.sym} 20 780 0 0 {name=l76 lab=vss}
T {pull-down stack, 3 x 1.5 (top to bottom): the input that switches sits on top, the other two below in the order a->b->c rotated, so the three branches are rotations of each other} -60 830 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=MNDC1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 750 0 0 {name=l77 lab=DC_n1}
C {devices/lab_pin.sym} 400 780 0 0 {name=l78 lab=a}
C {devices/lab_pin.sym} 440 810 0 0 {name=l79 lab=DC_n2}
C {devices/lab_pin.sym} 440 780 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 780 0 0 {name=MNDC2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 750 0 0 {name=l81 lab=DC_n2}
C {devices/lab_pin.sym} 820 780 0 0 {name=l82 lab=bb}
C {devices/lab_pin.sym} 860 810 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 860 780 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 780 0 0 {name=MPUC0 W=3.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l85 lab=UC_p1}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l86 lab=cb}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l87 lab=x}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l88 lab=vdd}
T {pull-up stack, 3 x 3.7: same gates as the pull-down branch beside it (rotated like it)} 1200 830 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 780 0 0 {name=MPUC1 W=3.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l89 lab=UC_p2}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l90 lab=a}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l91 lab=UC_p1}
C {devices/lab_pin.sym} 1700 780 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 780 0 0 {name=MPUC2 W=3.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l94 lab=bb}
C {devices/lab_pin.sym} 2120 810 0 0 {name=l95 lab=UC_p2}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MNHA0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l97 lab=x}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l98 lab=a}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l99 lab=HA_n1}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l100 lab=vss}
T {holder for state 111 (never met in operation): minimum size, three rotations so each input loads x alike} -60 1090 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1040 0 0 {name=MNHA1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1010 0 0 {name=l101 lab=HA_n1}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l102 lab=b}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l103 lab=HA_n2}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=MNHA2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1010 0 0 {name=l105 lab=HA_n2}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l106 lab=c}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 860 1040 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1040 0 0 {name=MPLA0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1010 0 0 {name=l109 lab=LA_p1}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l110 lab=a}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l111 lab=x}
C {devices/lab_pin.sym} 1280 1040 0 0 {name=l112 lab=vdd}
T {holder for state 000: minimum size, three rotations} 1200 1090 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1040 0 0 {name=MPLA1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1010 0 0 {name=l113 lab=LA_p2}
C {devices/lab_pin.sym} 1660 1040 0 0 {name=l114 lab=b}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l115 lab=LA_p1}
C {devices/lab_pin.sym} 1700 1040 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1040 0 0 {name=MPLA2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1010 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l118 lab=c}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l119 lab=LA_p2}
C {devices/lab_pin.sym} 2120 1040 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNHB0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l121 lab=x}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l122 lab=b}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l123 lab=HB_n1}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l124 lab=vss}
T {holder for state 111 (never met in operation): minimum size, three rotations so each input loads x alike} -60 1350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1300 0 0 {name=MNHB1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1270 0 0 {name=l125 lab=HB_n1}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l126 lab=c}
C {devices/lab_pin.sym} 440 1330 0 0 {name=l127 lab=HB_n2}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=MNHB2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1270 0 0 {name=l129 lab=HB_n2}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l130 lab=a}
C {devices/lab_pin.sym} 860 1330 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1300 0 0 {name=MPLB0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1270 0 0 {name=l133 lab=LB_p1}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l134 lab=b}
C {devices/lab_pin.sym} 1280 1330 0 0 {name=l135 lab=x}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l136 lab=vdd}
T {holder for state 000: minimum size, three rotations} 1200 1350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1300 0 0 {name=MPLB1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1270 0 0 {name=l137 lab=LB_p2}
C {devices/lab_pin.sym} 1660 1300 0 0 {name=l138 lab=c}
C {devices/lab_pin.sym} 1700 1330 0 0 {name=l139 lab=LB_p1}
C {devices/lab_pin.sym} 1700 1300 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1300 0 0 {name=MPLB2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1270 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l142 lab=a}
C {devices/lab_pin.sym} 2120 1330 0 0 {name=l143 lab=LB_p2}
C {devices/lab_pin.sym} 2120 1300 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MNHC0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l145 lab=x}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l146 lab=c}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l147 lab=HC_n1}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l148 lab=vss}
T {holder for state 111 (never met in operation): minimum size, three rotations so each input loads x alike} -60 1610 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1560 0 0 {name=MNHC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1530 0 0 {name=l149 lab=HC_n1}
C {devices/lab_pin.sym} 400 1560 0 0 {name=l150 lab=a}
C {devices/lab_pin.sym} 440 1590 0 0 {name=l151 lab=HC_n2}
C {devices/lab_pin.sym} 440 1560 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1560 0 0 {name=MNHC2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1530 0 0 {name=l153 lab=HC_n2}
C {devices/lab_pin.sym} 820 1560 0 0 {name=l154 lab=b}
C {devices/lab_pin.sym} 860 1590 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 860 1560 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1560 0 0 {name=MPLC0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1530 0 0 {name=l157 lab=LC_p1}
C {devices/lab_pin.sym} 1240 1560 0 0 {name=l158 lab=c}
C {devices/lab_pin.sym} 1280 1590 0 0 {name=l159 lab=x}
C {devices/lab_pin.sym} 1280 1560 0 0 {name=l160 lab=vdd}
T {holder for state 000: minimum size, three rotations} 1200 1610 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1560 0 0 {name=MPLC1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l161 lab=LC_p2}
C {devices/lab_pin.sym} 1660 1560 0 0 {name=l162 lab=a}
C {devices/lab_pin.sym} 1700 1590 0 0 {name=l163 lab=LC_p1}
C {devices/lab_pin.sym} 1700 1560 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1560 0 0 {name=MPLC2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 2080 1560 0 0 {name=l166 lab=b}
C {devices/lab_pin.sym} 2120 1590 0 0 {name=l167 lab=LC_p2}
C {devices/lab_pin.sym} 2120 1560 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MNO W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l169 lab=y}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l170 lab=x}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l172 lab=vss}
T {output inverter 1.2/1.7: y = a^b^c, drives obuf (1.5/3.35); n wider than the input inverters' so that y's
fall (x rising through three series pfets) keeps pace with its rise on the drawn cell: with 0.7 the drawn cell
put 1.3-1.5 % more duty on obuf's output than the schematic (bench xorskew, 2026-12-21); with 1.0 the loop's
output duty sat 0.7-2.0 points above 50 % (loop bench, tt ss ff, 2026-12-21); 1.2 centres it} -60 1870 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1820 0 0 {name=MPO W=1.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1790 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 400 1820 0 0 {name=l174 lab=x}
C {devices/lab_pin.sym} 440 1850 0 0 {name=l175 lab=y}
C {devices/lab_pin.sym} 440 1820 0 0 {name=l176 lab=vdd}
T {xor3: y = a ^ b ^ c, one static complementary gate (x = not y) and an output inverter.} -400 -300 0 0 0 0.25 0.25 {}
T {Each parity minterm is a 3-stack; in the branches the pi edges use, the switching input (through its inverter) is on top and} -400 -340 0 0 0 0.25 0.25 {}
T {the branches are rotations a->b->c of each other, so each input sees the same path and load. Figures: benches/xor3.sh} -400 -380 0 0 0 0.25 0.25 {}
