v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vwin: window comparators on vctrl at V_lo - 50 mV and V_hi + 50 mV, references from a divider on vdd} -400 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=ib}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=vw_lo}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=vw_hi}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
T {References: a string of 43 equal xhigh_po units (0.69 x 8 um, about 24 kohm each, 1.0 Mohm, 1.8 uA) from vdd: rl = 7/43 vdd = 0.1628 vdd, rh = 33/43 vdd = 0.7674 vdd. Targets 0.19 vdd - 50 mV and 0.739 vdd + 50 mV: 0.1622 and 0.7668 vdd at 1.8 V, so the fixed 50 mV leaves 1-2 mV of error at 1.71 and 1.89 V. Equal units: the ratio holds over the resistor corners and temperature} -400 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 140 0 0 {name=RU1 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 110 0 1 {name=l1 lab=r1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 140 0 0 {name=l3 lab=vss}
T {unit} -40 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 260 140 0 0 {name=RU2 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 110 0 1 {name=l4 lab=r2}
C {devices/lab_pin.sym} 260 170 0 1 {name=l5 lab=r1}
C {devices/lab_pin.sym} 240 140 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 520 140 0 0 {name=RU3 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 110 0 1 {name=l7 lab=r3}
C {devices/lab_pin.sym} 520 170 0 1 {name=l8 lab=r2}
C {devices/lab_pin.sym} 500 140 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 780 140 0 0 {name=RU4 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 110 0 1 {name=l10 lab=r4}
C {devices/lab_pin.sym} 780 170 0 1 {name=l11 lab=r3}
C {devices/lab_pin.sym} 760 140 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 140 0 0 {name=RU5 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 110 0 1 {name=l13 lab=r5}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l14 lab=r4}
C {devices/lab_pin.sym} 1020 140 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 140 0 0 {name=RU6 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 110 0 1 {name=l16 lab=r6}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l17 lab=r5}
C {devices/lab_pin.sym} 1280 140 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1560 140 0 0 {name=RU7 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 110 0 1 {name=l19 lab=rl}
C {devices/lab_pin.sym} 1560 170 0 1 {name=l20 lab=r6}
C {devices/lab_pin.sym} 1540 140 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1820 140 0 0 {name=RU8 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 110 0 1 {name=l22 lab=r8}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l23 lab=rl}
C {devices/lab_pin.sym} 1800 140 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 340 0 0 {name=RU9 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 310 0 1 {name=l25 lab=r9}
C {devices/lab_pin.sym} 0 370 0 1 {name=l26 lab=r8}
C {devices/lab_pin.sym} -20 340 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 260 340 0 0 {name=RU10 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 310 0 1 {name=l28 lab=r10}
C {devices/lab_pin.sym} 260 370 0 1 {name=l29 lab=r9}
C {devices/lab_pin.sym} 240 340 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 520 340 0 0 {name=RU11 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 310 0 1 {name=l31 lab=r11}
C {devices/lab_pin.sym} 520 370 0 1 {name=l32 lab=r10}
C {devices/lab_pin.sym} 500 340 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 780 340 0 0 {name=RU12 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 310 0 1 {name=l34 lab=r12}
C {devices/lab_pin.sym} 780 370 0 1 {name=l35 lab=r11}
C {devices/lab_pin.sym} 760 340 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 340 0 0 {name=RU13 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 310 0 1 {name=l37 lab=r13}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l38 lab=r12}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 340 0 0 {name=RU14 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 310 0 1 {name=l40 lab=r14}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l41 lab=r13}
C {devices/lab_pin.sym} 1280 340 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1560 340 0 0 {name=RU15 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 310 0 1 {name=l43 lab=r15}
C {devices/lab_pin.sym} 1560 370 0 1 {name=l44 lab=r14}
C {devices/lab_pin.sym} 1540 340 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1820 340 0 0 {name=RU16 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l46 lab=r16}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l47 lab=r15}
C {devices/lab_pin.sym} 1800 340 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 540 0 0 {name=RU17 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 510 0 1 {name=l49 lab=r17}
C {devices/lab_pin.sym} 0 570 0 1 {name=l50 lab=r16}
C {devices/lab_pin.sym} -20 540 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 260 540 0 0 {name=RU18 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 510 0 1 {name=l52 lab=r18}
C {devices/lab_pin.sym} 260 570 0 1 {name=l53 lab=r17}
C {devices/lab_pin.sym} 240 540 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 520 540 0 0 {name=RU19 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 510 0 1 {name=l55 lab=r19}
C {devices/lab_pin.sym} 520 570 0 1 {name=l56 lab=r18}
C {devices/lab_pin.sym} 500 540 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 780 540 0 0 {name=RU20 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 510 0 1 {name=l58 lab=r20}
C {devices/lab_pin.sym} 780 570 0 1 {name=l59 lab=r19}
C {devices/lab_pin.sym} 760 540 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 540 0 0 {name=RU21 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 510 0 1 {name=l61 lab=r21}
C {devices/lab_pin.sym} 1040 570 0 1 {name=l62 lab=r20}
C {devices/lab_pin.sym} 1020 540 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 540 0 0 {name=RU22 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 510 0 1 {name=l64 lab=r22}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l65 lab=r21}
C {devices/lab_pin.sym} 1280 540 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1560 540 0 0 {name=RU23 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 510 0 1 {name=l67 lab=r23}
C {devices/lab_pin.sym} 1560 570 0 1 {name=l68 lab=r22}
C {devices/lab_pin.sym} 1540 540 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1820 540 0 0 {name=RU24 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l70 lab=r24}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l71 lab=r23}
C {devices/lab_pin.sym} 1800 540 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 740 0 0 {name=RU25 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 710 0 1 {name=l73 lab=r25}
C {devices/lab_pin.sym} 0 770 0 1 {name=l74 lab=r24}
C {devices/lab_pin.sym} -20 740 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 260 740 0 0 {name=RU26 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 710 0 1 {name=l76 lab=r26}
C {devices/lab_pin.sym} 260 770 0 1 {name=l77 lab=r25}
C {devices/lab_pin.sym} 240 740 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 520 740 0 0 {name=RU27 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 710 0 1 {name=l79 lab=r27}
C {devices/lab_pin.sym} 520 770 0 1 {name=l80 lab=r26}
C {devices/lab_pin.sym} 500 740 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 780 740 0 0 {name=RU28 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 710 0 1 {name=l82 lab=r28}
C {devices/lab_pin.sym} 780 770 0 1 {name=l83 lab=r27}
C {devices/lab_pin.sym} 760 740 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 740 0 0 {name=RU29 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 710 0 1 {name=l85 lab=r29}
C {devices/lab_pin.sym} 1040 770 0 1 {name=l86 lab=r28}
C {devices/lab_pin.sym} 1020 740 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 740 0 0 {name=RU30 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 710 0 1 {name=l88 lab=r30}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l89 lab=r29}
C {devices/lab_pin.sym} 1280 740 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1560 740 0 0 {name=RU31 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 710 0 1 {name=l91 lab=r31}
C {devices/lab_pin.sym} 1560 770 0 1 {name=l92 lab=r30}
C {devices/lab_pin.sym} 1540 740 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1820 740 0 0 {name=RU32 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 710 0 1 {name=l94 lab=r32}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l95 lab=r31}
C {devices/lab_pin.sym} 1800 740 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 940 0 0 {name=RU33 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 910 0 1 {name=l97 lab=rh}
C {devices/lab_pin.sym} 0 970 0 1 {name=l98 lab=r32}
C {devices/lab_pin.sym} -20 940 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 260 940 0 0 {name=RU34 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 910 0 1 {name=l100 lab=r34}
C {devices/lab_pin.sym} 260 970 0 1 {name=l101 lab=rh}
C {devices/lab_pin.sym} 240 940 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 520 940 0 0 {name=RU35 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 910 0 1 {name=l103 lab=r35}
C {devices/lab_pin.sym} 520 970 0 1 {name=l104 lab=r34}
C {devices/lab_pin.sym} 500 940 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 780 940 0 0 {name=RU36 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 910 0 1 {name=l106 lab=r36}
C {devices/lab_pin.sym} 780 970 0 1 {name=l107 lab=r35}
C {devices/lab_pin.sym} 760 940 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 940 0 0 {name=RU37 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 910 0 1 {name=l109 lab=r37}
C {devices/lab_pin.sym} 1040 970 0 1 {name=l110 lab=r36}
C {devices/lab_pin.sym} 1020 940 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 940 0 0 {name=RU38 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 910 0 1 {name=l112 lab=r38}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l113 lab=r37}
C {devices/lab_pin.sym} 1280 940 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1560 940 0 0 {name=RU39 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 910 0 1 {name=l115 lab=r39}
C {devices/lab_pin.sym} 1560 970 0 1 {name=l116 lab=r38}
C {devices/lab_pin.sym} 1540 940 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1820 940 0 0 {name=RU40 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 910 0 1 {name=l118 lab=r40}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l119 lab=r39}
C {devices/lab_pin.sym} 1800 940 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1140 0 0 {name=RU41 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1110 0 1 {name=l121 lab=r41}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l122 lab=r40}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 260 1140 0 0 {name=RU42 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1110 0 1 {name=l124 lab=r42}
C {devices/lab_pin.sym} 260 1170 0 1 {name=l125 lab=r41}
C {devices/lab_pin.sym} 240 1140 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 520 1140 0 0 {name=RU43 W=0.69 L=8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1110 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l128 lab=r42}
C {devices/lab_pin.sym} 500 1140 0 0 {name=l129 lab=vss}
T {Bias: ib sinks 10 uA (biasgen) from the PMOS diode MPB (4/4); the tails and second stages take 2.5 uA each (1/4 copies); MPN feeds the NMOS diode MNB (1/4) for the NMOS tail and load} -400 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MPB W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l131 lab=ib}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l132 lab=ib}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l133 lab=vdd}
T {diode 10 uA} -40 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1440 0 0 {name=MPN W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1410 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l135 lab=ib}
C {devices/lab_pin.sym} 280 1470 0 1 {name=l136 lab=nb}
C {devices/lab_pin.sym} 280 1440 0 1 {name=l137 lab=vdd}
T {2.5 uA} 220 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1440 0 0 {name=MNB W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1410 0 1 {name=l138 lab=nb}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l139 lab=nb}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l140 lab=vss}
C {devices/lab_pin.sym} 540 1440 0 1 {name=l141 lab=vss}
T {NMOS diode} 480 1490 0 0 0.15 0.15 {}
T {High comparator: NMOS pair 0.5/4 (vctrl against rh, input common mode 1.31-1.45 V), tail MNTH 2.5 uA, PMOS mirror load 8/1; h2 rises when vctrl > rh; second stage PMOS 8/0.5 against a 2.5 uA sink; g2 low when vctrl > rh; vw_hi = not g2. vctrl sees two gates (2 um2 each, as before) and no DC path. Headroom: the pair's drain-source voltage is vdd - Vsg(load) - (vctrl - Vgs(pair)); at ss, 1.71 V, -40 C the former 2/1 pair and 2/1 load left it 25 mV (load 1.20 V, tail 0.49 V: the pair in triode, threshold 43 mV high). A narrow, long pair (W/L 1/8, 16x less) takes a larger Vgs and a wide load (W/L 8, 4x more) a smaller Vsg: op at ss_cold, vctrl 1.314 V: h1 0.558 V, tail 0.338 V, 0.22 V across the pair (scratch operating point on the vwin bench deck, ss_cold, 2026-12-20); vwin bench, 2026-12-20: vwin_hi_err_mv -0.9 to 5.3 at tt, ss, ff and the four crossings (2.2 at ss_cold), power unchanged (39.2 uW at tt)} -400 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1740 0 0 {name=MNTH W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l142 lab=th}
C {devices/lab_pin.sym} -20 1740 0 0 {name=l143 lab=nb}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l144 lab=vss}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l145 lab=vss}
T {tail} -40 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1740 0 0 {name=MH1 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1710 0 1 {name=l146 lab=h1}
C {devices/lab_pin.sym} 240 1740 0 0 {name=l147 lab=vctrl}
C {devices/lab_pin.sym} 280 1770 0 1 {name=l148 lab=th}
C {devices/lab_pin.sym} 280 1740 0 1 {name=l149 lab=vss}
T {vctrl; 0.5/4: large Vgs lowers the tail, headroom} 220 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1740 0 0 {name=MH2 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1710 0 1 {name=l150 lab=h2}
C {devices/lab_pin.sym} 500 1740 0 0 {name=l151 lab=rh}
C {devices/lab_pin.sym} 540 1770 0 1 {name=l152 lab=th}
C {devices/lab_pin.sym} 540 1740 0 1 {name=l153 lab=vss}
T {reference; matches MH1} 480 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1740 0 0 {name=MPH1 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1710 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 760 1740 0 0 {name=l155 lab=h1}
C {devices/lab_pin.sym} 800 1770 0 1 {name=l156 lab=h1}
C {devices/lab_pin.sym} 800 1740 0 1 {name=l157 lab=vdd}
T {mirror load 8/1: small Vsg at ss cold} 740 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1740 0 0 {name=MPH2 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1710 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 1020 1740 0 0 {name=l159 lab=h1}
C {devices/lab_pin.sym} 1060 1770 0 1 {name=l160 lab=h2}
C {devices/lab_pin.sym} 1060 1740 0 1 {name=l161 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1740 0 0 {name=MPG2 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1710 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 1280 1740 0 0 {name=l163 lab=h2}
C {devices/lab_pin.sym} 1320 1770 0 1 {name=l164 lab=g2}
C {devices/lab_pin.sym} 1320 1740 0 1 {name=l165 lab=vdd}
T {second stage 8/0.5: twice the load's W/L at twice its current, so it trips at h2 = h1} 1260 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1740 0 0 {name=MNG2 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1710 0 1 {name=l166 lab=g2}
C {devices/lab_pin.sym} 1540 1740 0 0 {name=l167 lab=nb}
C {devices/lab_pin.sym} 1580 1770 0 1 {name=l168 lab=vss}
C {devices/lab_pin.sym} 1580 1740 0 1 {name=l169 lab=vss}
T {sink 2.5 uA} 1520 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1740 0 0 {name=MPHO W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1710 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 1800 1740 0 0 {name=l171 lab=g2}
C {devices/lab_pin.sym} 1840 1770 0 1 {name=l172 lab=vw_hi}
C {devices/lab_pin.sym} 1840 1740 0 1 {name=l173 lab=vdd}
T {vw_hi} 1780 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1940 0 0 {name=MNHO W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1910 0 1 {name=l174 lab=vw_hi}
C {devices/lab_pin.sym} -20 1940 0 0 {name=l175 lab=g2}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l176 lab=vss}
C {devices/lab_pin.sym} 20 1940 0 1 {name=l177 lab=vss}
T {Low comparator: PMOS pair 2/1 (vctrl against rl, input common mode near 0.29 V), tail MPTL 2.5 uA, NMOS mirror load 2/1; l2 falls when vctrl < rl; second stage NMOS 1/0.5 against a 2.5 uA source: g3 high when vctrl < rl; vw_lo = g3 through two inverters} -400 2140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2240 0 0 {name=MPTL W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l179 lab=ib}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l180 lab=tl}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l181 lab=vdd}
T {tail} -40 2290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2240 0 0 {name=ML1 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2210 0 1 {name=l182 lab=tl}
C {devices/lab_pin.sym} 240 2240 0 0 {name=l183 lab=vctrl}
C {devices/lab_pin.sym} 280 2270 0 1 {name=l184 lab=l1}
C {devices/lab_pin.sym} 280 2240 0 1 {name=l185 lab=vdd}
T {vctrl} 220 2290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2240 0 0 {name=ML2 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2210 0 1 {name=l186 lab=tl}
C {devices/lab_pin.sym} 500 2240 0 0 {name=l187 lab=rl}
C {devices/lab_pin.sym} 540 2270 0 1 {name=l188 lab=l2}
C {devices/lab_pin.sym} 540 2240 0 1 {name=l189 lab=vdd}
T {reference} 480 2290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2240 0 0 {name=MNL1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2210 0 1 {name=l190 lab=l1}
C {devices/lab_pin.sym} 760 2240 0 0 {name=l191 lab=l1}
C {devices/lab_pin.sym} 800 2270 0 1 {name=l192 lab=vss}
C {devices/lab_pin.sym} 800 2240 0 1 {name=l193 lab=vss}
T {mirror load} 740 2290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2240 0 0 {name=MNL2 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2210 0 1 {name=l194 lab=l2}
C {devices/lab_pin.sym} 1020 2240 0 0 {name=l195 lab=l1}
C {devices/lab_pin.sym} 1060 2270 0 1 {name=l196 lab=vss}
C {devices/lab_pin.sym} 1060 2240 0 1 {name=l197 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2240 0 0 {name=MNG3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2210 0 1 {name=l198 lab=g3}
C {devices/lab_pin.sym} 1280 2240 0 0 {name=l199 lab=l2}
C {devices/lab_pin.sym} 1320 2270 0 1 {name=l200 lab=vss}
C {devices/lab_pin.sym} 1320 2240 0 1 {name=l201 lab=vss}
T {second stage} 1260 2290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2240 0 0 {name=MPG3 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2210 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 1540 2240 0 0 {name=l203 lab=ib}
C {devices/lab_pin.sym} 1580 2270 0 1 {name=l204 lab=g3}
C {devices/lab_pin.sym} 1580 2240 0 1 {name=l205 lab=vdd}
T {source 2.5 uA} 1520 2290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 2240 0 0 {name=MPLO1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2210 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 1800 2240 0 0 {name=l207 lab=g3}
C {devices/lab_pin.sym} 1840 2270 0 1 {name=l208 lab=g3b}
C {devices/lab_pin.sym} 1840 2240 0 1 {name=l209 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2440 0 0 {name=MNLO1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2410 0 1 {name=l210 lab=g3b}
C {devices/lab_pin.sym} -20 2440 0 0 {name=l211 lab=g3}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l212 lab=vss}
C {devices/lab_pin.sym} 20 2440 0 1 {name=l213 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 2440 0 0 {name=MPLO2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2410 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 240 2440 0 0 {name=l215 lab=g3b}
C {devices/lab_pin.sym} 280 2470 0 1 {name=l216 lab=vw_lo}
C {devices/lab_pin.sym} 280 2440 0 1 {name=l217 lab=vdd}
T {vw_lo} 220 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2440 0 0 {name=MNLO2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2410 0 1 {name=l218 lab=vw_lo}
C {devices/lab_pin.sym} 500 2440 0 0 {name=l219 lab=g3b}
C {devices/lab_pin.sym} 540 2470 0 1 {name=l220 lab=vss}
C {devices/lab_pin.sym} 540 2440 0 1 {name=l221 lab=vss}
