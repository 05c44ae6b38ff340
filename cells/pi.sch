v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi: capacitor-DAC delay trim of tap a, b a dummy input (not an interpolator)} 0 -120 0 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=c3}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=c2}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=c1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=c0}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=y}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {I1A: the only device on tap a. 0.42/3.2 L 0.15 (about 5 fF): its trip stays near 0.9-0.95 V while vdd/2 moves 0.855-0.945 V, so it adds -1.6, -3.2, -0.7 % of T to the tap's duty at tt, ss, ff, against ibuf's error (bench phases, 2026-12-20); at 0.42/1.0 with the former ibuf the phases read +0.36, -0.39, +0.63 %} -60 50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MP1A W=3.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 lab=n1a}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN1B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=n1b}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=b}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {I1B: identical to I1A, so taps a and b see the same load; b is a dummy input (see note)} 780 50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MP1B W=3.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 lab=n1b}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MN2A W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 lab=n2}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=n1a}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 lab=vss}
T {I2A: DAC driver, 0.75/1.8: with the DAC unit it sets the step (benches/pi.sh tt: 4.0-5.0 ps). Identical to I3} 1620 50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP2A W=1.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=n1a}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 lab=n2}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN2B W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=n2b}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=n1b}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {I2B: copy of I2A, so n1b loads I1B like n1a loads I1A (same Miller charge on b as on a)} -60 310 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=MP2B W=1.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 400 260 0 0 {name=l30 lab=n1b}
C {devices/lab_pin.sym} 440 290 0 0 {name=l31 lab=n2b}
C {devices/lab_pin.sym} 440 260 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MN3 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 0 {name=l33 lab=n3}
C {devices/lab_pin.sym} 820 260 0 0 {name=l34 lab=n2}
C {devices/lab_pin.sym} 860 290 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 860 260 0 0 {name=l36 lab=vss}
T {I3: identical to I2A with an identical DAC: n2 and n3 switch in opposite directions, so the rise/fall asymmetry of the DAC cancels} 780 310 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 260 0 0 {name=MP3 W=1.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l38 lab=n2}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l39 lab=n3}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=MN4 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l41 lab=y}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l42 lab=n3}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l44 lab=vss}
T {I4: output, 1.68/4.0: drives one xor3 input, two spacing-detector inputs and their wires (about 55 fF). At 0.84/2.0 its rise lagged its fall when cold and led it when hot, and the output duty reached 57.7 % at ss, 1.71 V, -40 C (bench duty_cross)} 1620 310 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=MP4 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l46 lab=n3}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l47 lab=y}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNC0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l49 lab=cb0}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 lab=c0}
C {devices/lab_pin.sym} 20 550 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l52 lab=vss}
T {code inverter, static, minimum size} -60 570 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 520 0 0 {name=MPC0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 400 520 0 0 {name=l54 lab=c0}
C {devices/lab_pin.sym} 440 550 0 0 {name=l55 lab=cb0}
C {devices/lab_pin.sym} 440 520 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MND0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 0 {name=l57 lab=cd0}
C {devices/lab_pin.sym} 820 520 0 0 {name=l58 lab=c0}
C {devices/lab_pin.sym} 860 550 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 860 520 0 0 {name=l60 lab=vss}
T {code buffer, 2^i x minimum: carries the channel charge of bit i units; the code input sees two gates only} 780 570 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=MPD0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l62 lab=c0}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l63 lab=cd0}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=MNE0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 490 0 0 {name=l65 lab=ce0}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l66 lab=cb0}
C {devices/lab_pin.sym} 1700 550 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1700 520 0 0 {name=l68 lab=vss}
T {code buffer, 2^i x minimum: carries the channel charge of bit i units; the code input sees two gates only} 1620 570 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 520 0 0 {name=MPE0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l70 lab=cb0}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l71 lab=ce0}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MCNA0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l73 lab=cd0}
C {devices/lab_pin.sym} -20 780 0 0 {name=l74 lab=n2}
C {devices/lab_pin.sym} 20 810 0 0 {name=l75 lab=cd0}
C {devices/lab_pin.sym} 20 780 0 0 {name=l76 lab=vss}
T {DAC unit N: 0.42/0.15 MOS cap, 2^i units for bit i; on (inverted channel) when its S/D cd_i are low} -60 830 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 780 0 0 {name=MCPA0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 750 0 0 {name=l77 lab=ce0}
C {devices/lab_pin.sym} 400 780 0 0 {name=l78 lab=n2}
C {devices/lab_pin.sym} 440 810 0 0 {name=l79 lab=ce0}
C {devices/lab_pin.sym} 440 780 0 0 {name=l80 lab=vdd}
T {DAC unit P: same area: on when ce_i are high; the N+P pair keeps C(V) even about vdd/2} 360 830 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 780 0 0 {name=MCNB0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 750 0 0 {name=l81 lab=cd0}
C {devices/lab_pin.sym} 820 780 0 0 {name=l82 lab=n3}
C {devices/lab_pin.sym} 860 810 0 0 {name=l83 lab=cd0}
C {devices/lab_pin.sym} 860 780 0 0 {name=l84 lab=vss}
T {DAC unit N: 0.42/0.15 MOS cap, 2^i units for bit i; on (inverted channel) when its S/D cd_i are low} 780 830 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 780 0 0 {name=MCPB0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l85 lab=ce0}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l86 lab=n3}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l87 lab=ce0}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l88 lab=vdd}
T {DAC unit P: same area: on when ce_i are high; the N+P pair keeps C(V) even about vdd/2} 1200 830 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 780 0 0 {name=MNC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l89 lab=cb1}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l90 lab=c1}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1700 780 0 0 {name=l92 lab=vss}
T {code inverter, static, minimum size} 1620 830 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 780 0 0 {name=MPC1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l94 lab=c1}
C {devices/lab_pin.sym} 2120 810 0 0 {name=l95 lab=cb1}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MND1 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l97 lab=cd1}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l98 lab=c1}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l100 lab=vss}
T {code buffer, 2^i x minimum: carries the channel charge of bit i units; the code input sees two gates only} -60 1090 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1040 0 0 {name=MPD1 W=0.42 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1010 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l102 lab=c1}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l103 lab=cd1}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=MNE1 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1010 0 0 {name=l105 lab=ce1}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l106 lab=cb1}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 860 1040 0 0 {name=l108 lab=vss}
T {code buffer, 2^i x minimum: carries the channel charge of bit i units; the code input sees two gates only} 780 1090 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1040 0 0 {name=MPE1 W=0.42 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1010 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l110 lab=cb1}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l111 lab=ce1}
C {devices/lab_pin.sym} 1280 1040 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1040 0 0 {name=MCNA1 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1010 0 0 {name=l113 lab=cd1}
C {devices/lab_pin.sym} 1660 1040 0 0 {name=l114 lab=n2}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l115 lab=cd1}
C {devices/lab_pin.sym} 1700 1040 0 0 {name=l116 lab=vss}
T {DAC unit N: 0.42/0.15 MOS cap, 2^i units for bit i; on (inverted channel) when its S/D cd_i are low} 1620 1090 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1040 0 0 {name=MCPA1 W=0.42 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1010 0 0 {name=l117 lab=ce1}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l118 lab=n2}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l119 lab=ce1}
C {devices/lab_pin.sym} 2120 1040 0 0 {name=l120 lab=vdd}
T {DAC unit P: same area: on when ce_i are high; the N+P pair keeps C(V) even about vdd/2} 2040 1090 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MCNB1 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l121 lab=cd1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l122 lab=n3}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l123 lab=cd1}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l124 lab=vss}
T {DAC unit N: 0.42/0.15 MOS cap, 2^i units for bit i; on (inverted channel) when its S/D cd_i are low} -60 1350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=MCPB1 W=0.42 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1270 0 0 {name=l125 lab=ce1}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l126 lab=n3}
C {devices/lab_pin.sym} 440 1330 0 0 {name=l127 lab=ce1}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l128 lab=vdd}
T {DAC unit P: same area: on when ce_i are high; the N+P pair keeps C(V) even about vdd/2} 360 1350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=MNC2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1270 0 0 {name=l129 lab=cb2}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l130 lab=c2}
C {devices/lab_pin.sym} 860 1330 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l132 lab=vss}
T {code inverter, static, minimum size} 780 1350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1300 0 0 {name=MPC2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1270 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l134 lab=c2}
C {devices/lab_pin.sym} 1280 1330 0 0 {name=l135 lab=cb2}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1300 0 0 {name=MND2 W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1270 0 0 {name=l137 lab=cd2}
C {devices/lab_pin.sym} 1660 1300 0 0 {name=l138 lab=c2}
C {devices/lab_pin.sym} 1700 1330 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1700 1300 0 0 {name=l140 lab=vss}
T {code buffer, 2^i x minimum: carries the channel charge of bit i units; the code input sees two gates only} 1620 1350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1300 0 0 {name=MPD2 W=0.42 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1270 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l142 lab=c2}
C {devices/lab_pin.sym} 2120 1330 0 0 {name=l143 lab=cd2}
C {devices/lab_pin.sym} 2120 1300 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MNE2 W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l145 lab=ce2}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l146 lab=cb2}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l148 lab=vss}
T {code buffer, 2^i x minimum: carries the channel charge of bit i units; the code input sees two gates only} -60 1610 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1560 0 0 {name=MPE2 W=0.42 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1530 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 400 1560 0 0 {name=l150 lab=cb2}
C {devices/lab_pin.sym} 440 1590 0 0 {name=l151 lab=ce2}
C {devices/lab_pin.sym} 440 1560 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1560 0 0 {name=MCNA2 W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1530 0 0 {name=l153 lab=cd2}
C {devices/lab_pin.sym} 820 1560 0 0 {name=l154 lab=n2}
C {devices/lab_pin.sym} 860 1590 0 0 {name=l155 lab=cd2}
C {devices/lab_pin.sym} 860 1560 0 0 {name=l156 lab=vss}
T {DAC unit N: 0.42/0.15 MOS cap, 2^i units for bit i; on (inverted channel) when its S/D cd_i are low} 780 1610 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1560 0 0 {name=MCPA2 W=0.42 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1530 0 0 {name=l157 lab=ce2}
C {devices/lab_pin.sym} 1240 1560 0 0 {name=l158 lab=n2}
C {devices/lab_pin.sym} 1280 1590 0 0 {name=l159 lab=ce2}
C {devices/lab_pin.sym} 1280 1560 0 0 {name=l160 lab=vdd}
T {DAC unit P: same area: on when ce_i are high; the N+P pair keeps C(V) even about vdd/2} 1200 1610 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1560 0 0 {name=MCNB2 W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l161 lab=cd2}
C {devices/lab_pin.sym} 1660 1560 0 0 {name=l162 lab=n3}
C {devices/lab_pin.sym} 1700 1590 0 0 {name=l163 lab=cd2}
C {devices/lab_pin.sym} 1700 1560 0 0 {name=l164 lab=vss}
T {DAC unit N: 0.42/0.15 MOS cap, 2^i units for bit i; on (inverted channel) when its S/D cd_i are low} 1620 1610 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1560 0 0 {name=MCPB2 W=0.42 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l165 lab=ce2}
C {devices/lab_pin.sym} 2080 1560 0 0 {name=l166 lab=n3}
C {devices/lab_pin.sym} 2120 1590 0 0 {name=l167 lab=ce2}
C {devices/lab_pin.sym} 2120 1560 0 0 {name=l168 lab=vdd}
T {DAC unit P: same area: on when ce_i are high; the N+P pair keeps C(V) even about vdd/2} 2040 1610 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MNC3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l169 lab=cb3}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l170 lab=c3}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l172 lab=vss}
T {code inverter, static, minimum size} -60 1870 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1820 0 0 {name=MPC3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1790 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 400 1820 0 0 {name=l174 lab=c3}
C {devices/lab_pin.sym} 440 1850 0 0 {name=l175 lab=cb3}
C {devices/lab_pin.sym} 440 1820 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1820 0 0 {name=MND3 W=0.42 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1790 0 0 {name=l177 lab=cd3}
C {devices/lab_pin.sym} 820 1820 0 0 {name=l178 lab=c3}
C {devices/lab_pin.sym} 860 1850 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 860 1820 0 0 {name=l180 lab=vss}
T {code buffer, 2^i x minimum: carries the channel charge of bit i units; the code input sees two gates only} 780 1870 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1820 0 0 {name=MPD3 W=0.42 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1790 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1240 1820 0 0 {name=l182 lab=c3}
C {devices/lab_pin.sym} 1280 1850 0 0 {name=l183 lab=cd3}
C {devices/lab_pin.sym} 1280 1820 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1820 0 0 {name=MNE3 W=0.42 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1790 0 0 {name=l185 lab=ce3}
C {devices/lab_pin.sym} 1660 1820 0 0 {name=l186 lab=cb3}
C {devices/lab_pin.sym} 1700 1850 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1700 1820 0 0 {name=l188 lab=vss}
T {code buffer, 2^i x minimum: carries the channel charge of bit i units; the code input sees two gates only} 1620 1870 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1820 0 0 {name=MPE3 W=0.42 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1790 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 2080 1820 0 0 {name=l190 lab=cb3}
C {devices/lab_pin.sym} 2120 1850 0 0 {name=l191 lab=ce3}
C {devices/lab_pin.sym} 2120 1820 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MCNA3 W=0.42 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l193 lab=cd3}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l194 lab=n2}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l195 lab=cd3}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l196 lab=vss}
T {DAC unit N: 0.42/0.15 MOS cap, 2^i units for bit i; on (inverted channel) when its S/D cd_i are low} -60 2130 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2080 0 0 {name=MCPA3 W=0.42 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2050 0 0 {name=l197 lab=ce3}
C {devices/lab_pin.sym} 400 2080 0 0 {name=l198 lab=n2}
C {devices/lab_pin.sym} 440 2110 0 0 {name=l199 lab=ce3}
C {devices/lab_pin.sym} 440 2080 0 0 {name=l200 lab=vdd}
T {DAC unit P: same area: on when ce_i are high; the N+P pair keeps C(V) even about vdd/2} 360 2130 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2080 0 0 {name=MCNB3 W=0.42 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2050 0 0 {name=l201 lab=cd3}
C {devices/lab_pin.sym} 820 2080 0 0 {name=l202 lab=n3}
C {devices/lab_pin.sym} 860 2110 0 0 {name=l203 lab=cd3}
C {devices/lab_pin.sym} 860 2080 0 0 {name=l204 lab=vss}
T {DAC unit N: 0.42/0.15 MOS cap, 2^i units for bit i; on (inverted channel) when its S/D cd_i are low} 780 2130 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2080 0 0 {name=MCPB3 W=0.42 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2050 0 0 {name=l205 lab=ce3}
C {devices/lab_pin.sym} 1240 2080 0 0 {name=l206 lab=n3}
C {devices/lab_pin.sym} 1280 2110 0 0 {name=l207 lab=ce3}
C {devices/lab_pin.sym} 1280 2080 0 0 {name=l208 lab=vdd}
T {DAC unit P: same area: on when ce_i are high; the N+P pair keeps C(V) even about vdd/2} 1200 2130 0 0 0 0.2 0.2 {}
T {pi: delay trim of tap a, 16 codes c3..c0 (c3 MSB); delay rises with code, code 8 nominal (-8..+7 steps)} -400 -300 0 0 0 0.25 0.25 {}
T {Choice: taps k and k+2 lie two stages apart (834 ps at 200 MHz) and a tap edge lasts about 500 ps (0-100 %): the two edges never overlap,} -400 -340 0 0 0 0.25 0.25 {}
T {so a true interpolation needs a node slower than two stages (jitter, power, duty). The trim is a binary MOS-capacitor DAC on the a path;} -400 -380 0 0 0 0.25 0.25 {}
T {b drives an identical dummy input (I1B, I2B) so both taps carry the same load. Step and range are in ps, set by I2A/I3 and the unit;} -400 -420 0 0 0 0.25 0.25 {}
T {figures: benches/pi.sh (tt, ss, ff; 200 and 250 MHz taps)} -400 -460 0 0 0 0.25 0.25 {}
