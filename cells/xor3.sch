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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNMA1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=m}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=nmA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {majority pull-down, stack a over b (m - a - b - vss), 1.0: the input that switches is the one at vss (its partner is already on), so m falls through one on device and one turning on} -60 50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNMA2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=nmA}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPMA1 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=m}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 lab=pmA}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {majority pull-up, the mirror of the pull-down (m - a - b - vdd), 2.4: m rises through two pmos about as fast as it falls through two nmos, so that m and x drift alike with temperature} 780 50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MPMA2 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=pmA}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNMB1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 lab=m}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 20 290 0 0 {name=l19 lab=nmB}
C {devices/lab_pin.sym} 20 260 0 0 {name=l20 lab=vss}
T {the same stack rotated: b over c} -60 310 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=MNMB2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 0 {name=l21 lab=nmB}
C {devices/lab_pin.sym} 400 260 0 0 {name=l22 lab=c}
C {devices/lab_pin.sym} 440 290 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 440 260 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=MPMB1 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 0 {name=l25 lab=m}
C {devices/lab_pin.sym} 820 260 0 0 {name=l26 lab=b}
C {devices/lab_pin.sym} 860 290 0 0 {name=l27 lab=pmB}
C {devices/lab_pin.sym} 860 260 0 0 {name=l28 lab=vdd}
T {the same stack rotated: b over c} 780 310 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 260 0 0 {name=MPMB2 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l29 lab=pmB}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l30 lab=c}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNMC1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l33 lab=m}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 lab=c}
C {devices/lab_pin.sym} 20 550 0 0 {name=l35 lab=nmC}
C {devices/lab_pin.sym} 20 520 0 0 {name=l36 lab=vss}
T {the same stack rotated: c over a} -60 570 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MNMC2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 0 {name=l37 lab=nmC}
C {devices/lab_pin.sym} 400 520 0 0 {name=l38 lab=a}
C {devices/lab_pin.sym} 440 550 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 440 520 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=MPMC1 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 0 {name=l41 lab=m}
C {devices/lab_pin.sym} 820 520 0 0 {name=l42 lab=c}
C {devices/lab_pin.sym} 860 550 0 0 {name=l43 lab=pmC}
C {devices/lab_pin.sym} 860 520 0 0 {name=l44 lab=vdd}
T {the same stack rotated: c over a} 780 570 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=MPMC2 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 0 {name=l45 lab=pmC}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l46 lab=a}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNGA W=1.05 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l49 lab=sg}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 lab=a}
C {devices/lab_pin.sym} 20 830 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l52 lab=vss}
T {sum gate, nmos group a|b|c, 1.05: in operation one of the three is on before m moves (the phases never meet state 000 or 111)} -60 850 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 800 0 0 {name=MPGA W=1.35 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 770 0 0 {name=l53 lab=sgp}
C {devices/lab_pin.sym} 820 800 0 0 {name=l54 lab=a}
C {devices/lab_pin.sym} 860 830 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 860 800 0 0 {name=l56 lab=vdd}
T {sum gate, pmos group a|b|c, 1.35: with MPS 3.0 and MNS 1.0 it sets how fast x rises against how fast it falls; the sizes that held the combiner closest over 1.71/1.89 V, -40/125 C, tt/ss/ff (scratch decks of the xorskew drive, 2026-12-23)} 780 850 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1060 0 0 {name=MNGB W=1.05 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l57 lab=sg}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l58 lab=b}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 1060 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1060 0 0 {name=MPGB W=1.35 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1030 0 0 {name=l61 lab=sgp}
C {devices/lab_pin.sym} 820 1060 0 0 {name=l62 lab=b}
C {devices/lab_pin.sym} 860 1090 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 860 1060 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MNGC W=1.05 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l65 lab=sg}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l66 lab=c}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1320 0 0 {name=MPGC W=1.35 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1290 0 0 {name=l69 lab=sgp}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l70 lab=c}
C {devices/lab_pin.sym} 860 1350 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 860 1320 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1580 0 0 {name=MNS W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l73 lab=x}
C {devices/lab_pin.sym} -20 1580 0 0 {name=l74 lab=m}
C {devices/lab_pin.sym} 20 1610 0 0 {name=l75 lab=sg}
C {devices/lab_pin.sym} 20 1580 0 0 {name=l76 lab=vss}
T {sum gate, x falls through MNS when m rises: 1.0, next to x (the late input nearest the output)} -60 1630 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1580 0 0 {name=MPS W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1550 0 0 {name=l77 lab=x}
C {devices/lab_pin.sym} 820 1580 0 0 {name=l78 lab=m}
C {devices/lab_pin.sym} 860 1610 0 0 {name=l79 lab=sgp}
C {devices/lab_pin.sym} 860 1580 0 0 {name=l80 lab=vdd}
T {sum gate, x rises through MPS when m falls: 3.0; m is the majority gate output, so every output edge passes one nmos and one pmos stack of two} 780 1630 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1880 0 0 {name=MNHA1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l81 lab=x}
C {devices/lab_pin.sym} -20 1880 0 0 {name=l82 lab=a}
C {devices/lab_pin.sym} 20 1910 0 0 {name=l83 lab=hnA1}
C {devices/lab_pin.sym} 20 1880 0 0 {name=l84 lab=vss}
T {holder for state 111 (never met in operation), minimum size; three rotations so that each input loads x alike (one order alone gave 4-7 ps of skew)} -60 1930 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1880 0 0 {name=MNHA2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1850 0 0 {name=l85 lab=hnA1}
C {devices/lab_pin.sym} 400 1880 0 0 {name=l86 lab=b}
C {devices/lab_pin.sym} 440 1910 0 0 {name=l87 lab=hnA2}
C {devices/lab_pin.sym} 440 1880 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1880 0 0 {name=MNHA3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1850 0 0 {name=l89 lab=hnA2}
C {devices/lab_pin.sym} 820 1880 0 0 {name=l90 lab=c}
C {devices/lab_pin.sym} 860 1910 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 860 1880 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1880 0 0 {name=MPHA1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1850 0 0 {name=l93 lab=x}
C {devices/lab_pin.sym} 1240 1880 0 0 {name=l94 lab=a}
C {devices/lab_pin.sym} 1280 1910 0 0 {name=l95 lab=hpA1}
C {devices/lab_pin.sym} 1280 1880 0 0 {name=l96 lab=vdd}
T {holder for state 000, minimum size, three rotations} 1200 1930 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1880 0 0 {name=MPHA2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1850 0 0 {name=l97 lab=hpA1}
C {devices/lab_pin.sym} 1660 1880 0 0 {name=l98 lab=b}
C {devices/lab_pin.sym} 1700 1910 0 0 {name=l99 lab=hpA2}
C {devices/lab_pin.sym} 1700 1880 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1880 0 0 {name=MPHA3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1850 0 0 {name=l101 lab=hpA2}
C {devices/lab_pin.sym} 2080 1880 0 0 {name=l102 lab=c}
C {devices/lab_pin.sym} 2120 1910 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2120 1880 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2140 0 0 {name=MNHB1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l105 lab=x}
C {devices/lab_pin.sym} -20 2140 0 0 {name=l106 lab=b}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l107 lab=hnB1}
C {devices/lab_pin.sym} 20 2140 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 2140 0 0 {name=MNHB2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2110 0 0 {name=l109 lab=hnB1}
C {devices/lab_pin.sym} 400 2140 0 0 {name=l110 lab=c}
C {devices/lab_pin.sym} 440 2170 0 0 {name=l111 lab=hnB2}
C {devices/lab_pin.sym} 440 2140 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 2140 0 0 {name=MNHB3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2110 0 0 {name=l113 lab=hnB2}
C {devices/lab_pin.sym} 820 2140 0 0 {name=l114 lab=a}
C {devices/lab_pin.sym} 860 2170 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 860 2140 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2140 0 0 {name=MPHB1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2110 0 0 {name=l117 lab=x}
C {devices/lab_pin.sym} 1240 2140 0 0 {name=l118 lab=b}
C {devices/lab_pin.sym} 1280 2170 0 0 {name=l119 lab=hpB1}
C {devices/lab_pin.sym} 1280 2140 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2140 0 0 {name=MPHB2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2110 0 0 {name=l121 lab=hpB1}
C {devices/lab_pin.sym} 1660 2140 0 0 {name=l122 lab=c}
C {devices/lab_pin.sym} 1700 2170 0 0 {name=l123 lab=hpB2}
C {devices/lab_pin.sym} 1700 2140 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2140 0 0 {name=MPHB3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2110 0 0 {name=l125 lab=hpB2}
C {devices/lab_pin.sym} 2080 2140 0 0 {name=l126 lab=a}
C {devices/lab_pin.sym} 2120 2170 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2120 2140 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNHC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l129 lab=x}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l130 lab=c}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l131 lab=hnC1}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 2400 0 0 {name=MNHC2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2370 0 0 {name=l133 lab=hnC1}
C {devices/lab_pin.sym} 400 2400 0 0 {name=l134 lab=a}
C {devices/lab_pin.sym} 440 2430 0 0 {name=l135 lab=hnC2}
C {devices/lab_pin.sym} 440 2400 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 2400 0 0 {name=MNHC3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2370 0 0 {name=l137 lab=hnC2}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l138 lab=b}
C {devices/lab_pin.sym} 860 2430 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 860 2400 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2400 0 0 {name=MPHC1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2370 0 0 {name=l141 lab=x}
C {devices/lab_pin.sym} 1240 2400 0 0 {name=l142 lab=c}
C {devices/lab_pin.sym} 1280 2430 0 0 {name=l143 lab=hpC1}
C {devices/lab_pin.sym} 1280 2400 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2400 0 0 {name=MPHC2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2370 0 0 {name=l145 lab=hpC1}
C {devices/lab_pin.sym} 1660 2400 0 0 {name=l146 lab=a}
C {devices/lab_pin.sym} 1700 2430 0 0 {name=l147 lab=hpC2}
C {devices/lab_pin.sym} 1700 2400 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2400 0 0 {name=MPHC3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2370 0 0 {name=l149 lab=hpC2}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l150 lab=b}
C {devices/lab_pin.sym} 2120 2430 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2120 2400 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2660 0 0 {name=MNO W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l153 lab=y}
C {devices/lab_pin.sym} -20 2660 0 0 {name=l154 lab=x}
C {devices/lab_pin.sym} 20 2690 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 20 2660 0 0 {name=l156 lab=vss}
T {output inverter 1.2/1.55: y = a^b^c, drives obuf (1.5/3.35); its ratio centres the output duty: with 1.35 duty_range read 43.95 % at ss, 250 MHz, 49 %, with 1.7 duty_crossings 55.72 % at ff, 125 C, 1.89 V (design runs, 2026-12-23)} -60 2710 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2660 0 0 {name=MPO W=1.55 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2630 0 0 {name=l157 lab=y}
C {devices/lab_pin.sym} 400 2660 0 0 {name=l158 lab=x}
C {devices/lab_pin.sym} 440 2690 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 440 2660 0 0 {name=l160 lab=vdd}
T {xor3: y = a ^ b ^ c as a full adder forms its sum: m = not maj(a, b, c), then x = not (a^b^c) from m and the inputs, then y = not x.} -400 -380 0 0 0 0.25 0.25 {}
T {On the phases p0, p4, p8 (never all high or all low) every input edge flips m, and m flips x: a rising input edge goes through an nmos} -400 -340 0 0 0 0.25 0.25 {}
T {stack at m and a pmos stack at x, a falling one through a pmos stack and an nmos stack, so the stacks drift with temperature alike on both edges.} -400 -300 0 0 0 0.25 0.25 {}
T {Every stack is a rotation a->b->c of the others, so each input sees the same path and load. Figures: benches/xorskew.py; the output duty: benches/pi.sh duty_cross and duty_range} -400 -260 0 0 0 0.25 0.25 {}
