v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div4: two-flop Johnson counter (D1 = not Q2, D2 = Q1), clk_div = Q2 = ref/4 at 50 % duty, async reset low} -400 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=rst_n}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=clk_div}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
T {Clock: ref -> ckb -> ck, min size (ref sees one 0.42/0.84 inverter); reset: rst = not rst_n} -400 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 70 0 1 {name=l2 lab=ckb}
C {devices/lab_pin.sym} -20 40 0 0 {name=l3 lab=ref}
C {devices/lab_pin.sym} 20 40 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 40 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 10 0 1 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 280 70 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 240 40 0 0 {name=l7 lab=ref}
C {devices/lab_pin.sym} 280 40 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 40 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 10 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 540 70 0 1 {name=l10 lab=ck}
C {devices/lab_pin.sym} 500 40 0 0 {name=l11 lab=ckb}
C {devices/lab_pin.sym} 540 40 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 40 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 10 0 1 {name=l13 lab=ck}
C {devices/lab_pin.sym} 800 70 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 760 40 0 0 {name=l15 lab=ckb}
C {devices/lab_pin.sym} 800 40 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 40 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 10 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l18 lab=rst}
C {devices/lab_pin.sym} 1020 40 0 0 {name=l19 lab=rst_n}
C {devices/lab_pin.sym} 1060 40 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 40 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 10 0 1 {name=l21 lab=rst}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1280 40 0 0 {name=l23 lab=rst_n}
C {devices/lab_pin.sym} 1320 40 0 1 {name=l24 lab=vss}
T {Flop 1: master TG (open while ref low) and NAND with rst_n (b forced high in reset), min W; feedback inverter and TG min size} -400 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l25 lab=a1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l26 lab=d1}
C {devices/lab_pin.sym} -20 240 0 0 {name=l27 lab=ckb}
C {devices/lab_pin.sym} 20 240 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 240 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 1 {name=l29 lab=d1}
C {devices/lab_pin.sym} 280 270 0 1 {name=l30 lab=a1}
C {devices/lab_pin.sym} 240 240 0 0 {name=l31 lab=ck}
C {devices/lab_pin.sym} 280 240 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 540 270 0 1 {name=l34 lab=b1}
C {devices/lab_pin.sym} 500 240 0 0 {name=l35 lab=a1}
C {devices/lab_pin.sym} 540 240 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 240 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 800 270 0 1 {name=l38 lab=b1}
C {devices/lab_pin.sym} 760 240 0 0 {name=l39 lab=rst_n}
C {devices/lab_pin.sym} 800 240 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l41 lab=b1}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l42 lab=na1}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l43 lab=a1}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 240 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 1 {name=l45 lab=na1}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l47 lab=rst_n}
C {devices/lab_pin.sym} 1320 240 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 240 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 210 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1580 270 0 1 {name=l50 lab=fa1}
C {devices/lab_pin.sym} 1540 240 0 0 {name=l51 lab=b1}
C {devices/lab_pin.sym} 1580 240 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 240 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 210 0 1 {name=l53 lab=fa1}
C {devices/lab_pin.sym} 1840 270 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1800 240 0 0 {name=l55 lab=b1}
C {devices/lab_pin.sym} 1840 240 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 240 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 210 0 1 {name=l57 lab=a1}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l58 lab=fa1}
C {devices/lab_pin.sym} 2060 240 0 0 {name=l59 lab=ck}
C {devices/lab_pin.sym} 2100 240 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 240 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 210 0 1 {name=l61 lab=fa1}
C {devices/lab_pin.sym} 2360 270 0 1 {name=l62 lab=a1}
C {devices/lab_pin.sym} 2320 240 0 0 {name=l63 lab=ckb}
C {devices/lab_pin.sym} 2360 240 0 1 {name=l64 lab=vdd}
T {Flop 1: slave TG (open while ref high) and NOR with rst (output low in reset), NOR pfets 0.84 in series; feedback inverter q1x = not Q1} -400 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l65 lab=c1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l66 lab=b1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l67 lab=ck}
C {devices/lab_pin.sym} 20 440 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 410 0 1 {name=l69 lab=b1}
C {devices/lab_pin.sym} 280 470 0 1 {name=l70 lab=c1}
C {devices/lab_pin.sym} 240 440 0 0 {name=l71 lab=ckb}
C {devices/lab_pin.sym} 280 440 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 410 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 540 470 0 1 {name=l74 lab=no1}
C {devices/lab_pin.sym} 500 440 0 0 {name=l75 lab=c1}
C {devices/lab_pin.sym} 540 440 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 440 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 410 0 1 {name=l77 lab=no1}
C {devices/lab_pin.sym} 800 470 0 1 {name=l78 lab=q1}
C {devices/lab_pin.sym} 760 440 0 0 {name=l79 lab=rst}
C {devices/lab_pin.sym} 800 440 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l81 lab=q1}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l83 lab=c1}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l85 lab=q1}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l87 lab=rst}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 440 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l90 lab=q1x}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l91 lab=q1}
C {devices/lab_pin.sym} 1580 440 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 440 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 410 0 1 {name=l93 lab=q1x}
C {devices/lab_pin.sym} 1840 470 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1800 440 0 0 {name=l95 lab=q1}
C {devices/lab_pin.sym} 1840 440 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 440 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 410 0 1 {name=l97 lab=c1}
C {devices/lab_pin.sym} 2100 470 0 1 {name=l98 lab=q1x}
C {devices/lab_pin.sym} 2060 440 0 0 {name=l99 lab=ckb}
C {devices/lab_pin.sym} 2100 440 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 440 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 410 0 1 {name=l101 lab=q1x}
C {devices/lab_pin.sym} 2360 470 0 1 {name=l102 lab=c1}
C {devices/lab_pin.sym} 2320 440 0 0 {name=l103 lab=ck}
C {devices/lab_pin.sym} 2360 440 0 1 {name=l104 lab=vdd}
T {Flop 2: master TG (open while ref low) and NAND with rst_n (b forced high in reset), min W; feedback inverter and TG min size} -400 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l105 lab=a2}
C {devices/lab_pin.sym} 20 670 0 1 {name=l106 lab=q1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l107 lab=ckb}
C {devices/lab_pin.sym} 20 640 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 640 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 1 {name=l109 lab=q1}
C {devices/lab_pin.sym} 280 670 0 1 {name=l110 lab=a2}
C {devices/lab_pin.sym} 240 640 0 0 {name=l111 lab=ck}
C {devices/lab_pin.sym} 280 640 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 640 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 540 670 0 1 {name=l114 lab=b2}
C {devices/lab_pin.sym} 500 640 0 0 {name=l115 lab=a2}
C {devices/lab_pin.sym} 540 640 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 640 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 610 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 800 670 0 1 {name=l118 lab=b2}
C {devices/lab_pin.sym} 760 640 0 0 {name=l119 lab=rst_n}
C {devices/lab_pin.sym} 800 640 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 640 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l121 lab=b2}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l122 lab=na2}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l123 lab=a2}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 640 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 610 0 1 {name=l125 lab=na2}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l127 lab=rst_n}
C {devices/lab_pin.sym} 1320 640 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 640 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l130 lab=fa2}
C {devices/lab_pin.sym} 1540 640 0 0 {name=l131 lab=b2}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 640 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 610 0 1 {name=l133 lab=fa2}
C {devices/lab_pin.sym} 1840 670 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1800 640 0 0 {name=l135 lab=b2}
C {devices/lab_pin.sym} 1840 640 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 640 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 610 0 1 {name=l137 lab=a2}
C {devices/lab_pin.sym} 2100 670 0 1 {name=l138 lab=fa2}
C {devices/lab_pin.sym} 2060 640 0 0 {name=l139 lab=ck}
C {devices/lab_pin.sym} 2100 640 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 640 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 610 0 1 {name=l141 lab=fa2}
C {devices/lab_pin.sym} 2360 670 0 1 {name=l142 lab=a2}
C {devices/lab_pin.sym} 2320 640 0 0 {name=l143 lab=ckb}
C {devices/lab_pin.sym} 2360 640 0 1 {name=l144 lab=vdd}
T {Flop 2: slave TG (open while ref high) and NOR with rst (output low in reset), NOR pfets 0.84 in series; feedback inverter d1 = not Q2 is D1} -400 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l145 lab=c2}
C {devices/lab_pin.sym} 20 870 0 1 {name=l146 lab=b2}
C {devices/lab_pin.sym} -20 840 0 0 {name=l147 lab=ck}
C {devices/lab_pin.sym} 20 840 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 840 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 810 0 1 {name=l149 lab=b2}
C {devices/lab_pin.sym} 280 870 0 1 {name=l150 lab=c2}
C {devices/lab_pin.sym} 240 840 0 0 {name=l151 lab=ckb}
C {devices/lab_pin.sym} 280 840 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 840 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 810 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 540 870 0 1 {name=l154 lab=no2}
C {devices/lab_pin.sym} 500 840 0 0 {name=l155 lab=c2}
C {devices/lab_pin.sym} 540 840 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 840 0 0 {name=M40 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 810 0 1 {name=l157 lab=no2}
C {devices/lab_pin.sym} 800 870 0 1 {name=l158 lab=q2}
C {devices/lab_pin.sym} 760 840 0 0 {name=l159 lab=rst}
C {devices/lab_pin.sym} 800 840 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 840 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l161 lab=q2}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l163 lab=c2}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 840 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 810 0 1 {name=l165 lab=q2}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 1280 840 0 0 {name=l167 lab=rst}
C {devices/lab_pin.sym} 1320 840 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 840 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 810 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l170 lab=d1}
C {devices/lab_pin.sym} 1540 840 0 0 {name=l171 lab=q2}
C {devices/lab_pin.sym} 1580 840 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 840 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 810 0 1 {name=l173 lab=d1}
C {devices/lab_pin.sym} 1840 870 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 1800 840 0 0 {name=l175 lab=q2}
C {devices/lab_pin.sym} 1840 840 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 840 0 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 810 0 1 {name=l177 lab=c2}
C {devices/lab_pin.sym} 2100 870 0 1 {name=l178 lab=d1}
C {devices/lab_pin.sym} 2060 840 0 0 {name=l179 lab=ckb}
C {devices/lab_pin.sym} 2100 840 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 840 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 810 0 1 {name=l181 lab=d1}
C {devices/lab_pin.sym} 2360 870 0 1 {name=l182 lab=c2}
C {devices/lab_pin.sym} 2320 840 0 0 {name=l183 lab=ck}
C {devices/lab_pin.sym} 2360 840 0 1 {name=l184 lab=vdd}
T {Output buffer: Q2 -> 0.42/0.84 -> 1.26/2.52 drives the logic's clock tree (tested with 50 fF)} -400 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M47 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l186 lab=q2b}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l187 lab=q2}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1040 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1010 0 1 {name=l189 lab=q2b}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l190 lab=vss}
C {devices/lab_pin.sym} 240 1040 0 0 {name=l191 lab=q2}
C {devices/lab_pin.sym} 280 1040 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1040 0 0 {name=M49 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l194 lab=clk_div}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l195 lab=q2b}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1040 0 0 {name=M50 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1010 0 1 {name=l197 lab=clk_div}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 760 1040 0 0 {name=l199 lab=q2b}
C {devices/lab_pin.sym} 800 1040 0 1 {name=l200 lab=vss}
