v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gapdet: missing-reference-edge flag. A toggle flop on tap12 (t12, its tbuf's output) against the samplers' toggle flop on tap0 (tg = tog), their XOR sampled on tap0 falling (ck = clkf): gs} -400 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -270 0 0 {name=p1 lab=t12}
C {devices/ipin.sym} -400 -240 0 0 {name=p2 lab=tg}
C {devices/ipin.sym} -400 -210 0 0 {name=p3 lab=ck}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=gs}
C {devices/iopin.sym} -400 -150 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p6 lab=vss}
T {While the line holds one period, tap12's edge k comes with tap0's edge k+1, so at each tap0 falling edge tap0's flop has counted one edge more than tap12's and gs keeps one level. A missing reference pulse (tap0 held high) removes one tap0 rising edge a period before tap12's: the next tap0 falling edge (the pulse after the gap) samples equal counts and gs takes the other level for one period. The logic flags any change of gs while locked.} 0 -340 0 0 0.25 0.25 {}
T {Loads: t12 sees one flop clock input (the clk inverter, about 2 fF) where tap12's dummy tbuf carried two sampler inputs; ck sees one flop clock input, replacing the toggle-flop replica that balanced clkr; tg sees one inverter gate. No reset: only a change of gs counts.} 0 -300 0 0 0.25 0.25 {}
T {Toggle flop on t12 (the tflop circuit, sflop sizes): input inverters on its own qb (d) and on t12 (clk), Wn=0.42 Wp=0.84 as in sflop} -400 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 70 0 1 {name=l2 lab=tdi}
C {devices/lab_pin.sym} -20 40 0 0 {name=l3 lab=tqb}
C {devices/lab_pin.sym} 20 40 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 40 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 10 0 1 {name=l5 lab=tdi}
C {devices/lab_pin.sym} 280 70 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 240 40 0 0 {name=l7 lab=tqb}
C {devices/lab_pin.sym} 280 40 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 40 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 10 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 540 70 0 1 {name=l10 lab=tckb}
C {devices/lab_pin.sym} 500 40 0 0 {name=l11 lab=t12}
C {devices/lab_pin.sym} 540 40 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 40 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 10 0 1 {name=l13 lab=tckb}
C {devices/lab_pin.sym} 800 70 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 760 40 0 0 {name=l15 lab=t12}
C {devices/lab_pin.sym} 800 40 0 1 {name=l16 lab=vss}
T {local clock ck from ckb, min size: it drives 4 TG gates} -400 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 270 0 1 {name=l18 lab=tck}
C {devices/lab_pin.sym} -20 240 0 0 {name=l19 lab=tckb}
C {devices/lab_pin.sym} 20 240 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 1 {name=l21 lab=tck}
C {devices/lab_pin.sym} 280 270 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 240 240 0 0 {name=l23 lab=tckb}
C {devices/lab_pin.sym} 280 240 0 1 {name=l24 lab=vss}
T {master: TG transparent while t12 low, latch ta->tb->tfa->ta regenerates a metastable sample} -400 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l25 lab=ta}
C {devices/lab_pin.sym} 20 470 0 1 {name=l26 lab=tdi}
C {devices/lab_pin.sym} -20 440 0 0 {name=l27 lab=tckb}
C {devices/lab_pin.sym} 20 440 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 410 0 1 {name=l29 lab=tdi}
C {devices/lab_pin.sym} 280 470 0 1 {name=l30 lab=ta}
C {devices/lab_pin.sym} 240 440 0 0 {name=l31 lab=tck}
C {devices/lab_pin.sym} 280 440 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 410 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 540 470 0 1 {name=l34 lab=tb}
C {devices/lab_pin.sym} 500 440 0 0 {name=l35 lab=ta}
C {devices/lab_pin.sym} 540 440 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 410 0 1 {name=l37 lab=tb}
C {devices/lab_pin.sym} 800 470 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 760 440 0 0 {name=l39 lab=ta}
C {devices/lab_pin.sym} 800 440 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 440 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l42 lab=tfa}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l43 lab=tb}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l45 lab=tfa}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l47 lab=tb}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 440 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l49 lab=ta}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l50 lab=tfa}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l51 lab=tck}
C {devices/lab_pin.sym} 1580 440 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 440 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 410 0 1 {name=l53 lab=tfa}
C {devices/lab_pin.sym} 1840 470 0 1 {name=l54 lab=ta}
C {devices/lab_pin.sym} 1800 440 0 0 {name=l55 lab=tckb}
C {devices/lab_pin.sym} 1840 440 0 1 {name=l56 lab=vdd}
T {isolation tb -> tbi (min) drives the slave, so the slave's old charge cannot kick a metastable master} -400 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 20 670 0 1 {name=l58 lab=tbi}
C {devices/lab_pin.sym} -20 640 0 0 {name=l59 lab=tb}
C {devices/lab_pin.sym} 20 640 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 640 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 1 {name=l61 lab=tbi}
C {devices/lab_pin.sym} 280 670 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 240 640 0 0 {name=l63 lab=tb}
C {devices/lab_pin.sym} 280 640 0 1 {name=l64 lab=vss}
T {slave: TG transparent while t12 high; static latch tc->ts->tfc->tc, min W} -400 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l65 lab=tc}
C {devices/lab_pin.sym} 20 870 0 1 {name=l66 lab=tbi}
C {devices/lab_pin.sym} -20 840 0 0 {name=l67 lab=tck}
C {devices/lab_pin.sym} 20 840 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 840 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 810 0 1 {name=l69 lab=tbi}
C {devices/lab_pin.sym} 280 870 0 1 {name=l70 lab=tc}
C {devices/lab_pin.sym} 240 840 0 0 {name=l71 lab=tckb}
C {devices/lab_pin.sym} 280 840 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 840 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 810 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 540 870 0 1 {name=l74 lab=ts}
C {devices/lab_pin.sym} 500 840 0 0 {name=l75 lab=tc}
C {devices/lab_pin.sym} 540 840 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 840 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 810 0 1 {name=l77 lab=ts}
C {devices/lab_pin.sym} 800 870 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 760 840 0 0 {name=l79 lab=tc}
C {devices/lab_pin.sym} 800 840 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 840 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l82 lab=tfc}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l83 lab=ts}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 840 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 810 0 1 {name=l85 lab=tfc}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1280 840 0 0 {name=l87 lab=ts}
C {devices/lab_pin.sym} 1320 840 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 840 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 810 0 1 {name=l89 lab=tc}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l90 lab=tfc}
C {devices/lab_pin.sym} 1540 840 0 0 {name=l91 lab=tckb}
C {devices/lab_pin.sym} 1580 840 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 840 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 810 0 1 {name=l93 lab=tfc}
C {devices/lab_pin.sym} 1840 870 0 1 {name=l94 lab=tc}
C {devices/lab_pin.sym} 1800 840 0 0 {name=l95 lab=tck}
C {devices/lab_pin.sym} 1840 840 0 1 {name=l96 lab=vdd}
T {outputs: tq = the flop's state via tfc, tqb its complement (fed back to d: the flop toggles on each t12 rising edge); both drive one XOR pass gate each} -400 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l98 lab=tq}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l99 lab=tfc}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1040 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1010 0 1 {name=l101 lab=tq}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 240 1040 0 0 {name=l103 lab=tfc}
C {devices/lab_pin.sym} 280 1040 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1040 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l106 lab=tqb}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l107 lab=ts}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1040 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1010 0 1 {name=l109 lab=tqb}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 760 1040 0 0 {name=l111 lab=ts}
C {devices/lab_pin.sym} 800 1040 0 1 {name=l112 lab=vss}
T {XOR of tg and tq: tg's inverter (the only load on tog, one min gate, about 2 fF beside its 24 fF wire), then two pass gates: x = tqb while tg high, tq while tg low; n 0.42, p 0.84 for equal edges. x settles a flop delay after the later of tap0's and tap12's rising edges, half a period before ck samples it} -400 1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1240 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l114 lab=tgb}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l115 lab=tg}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1240 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1210 0 1 {name=l117 lab=tgb}
C {devices/lab_pin.sym} 280 1270 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 240 1240 0 0 {name=l119 lab=tg}
C {devices/lab_pin.sym} 280 1240 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1240 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1210 0 1 {name=l121 lab=x}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l122 lab=tqb}
C {devices/lab_pin.sym} 500 1240 0 0 {name=l123 lab=tg}
C {devices/lab_pin.sym} 540 1240 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 1240 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1210 0 1 {name=l125 lab=tqb}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l126 lab=x}
C {devices/lab_pin.sym} 760 1240 0 0 {name=l127 lab=tgb}
C {devices/lab_pin.sym} 800 1240 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1240 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1210 0 1 {name=l129 lab=x}
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l130 lab=tq}
C {devices/lab_pin.sym} 1020 1240 0 0 {name=l131 lab=tgb}
C {devices/lab_pin.sym} 1060 1240 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1240 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1210 0 1 {name=l133 lab=tq}
C {devices/lab_pin.sym} 1320 1270 0 1 {name=l134 lab=x}
C {devices/lab_pin.sym} 1280 1240 0 0 {name=l135 lab=tg}
C {devices/lab_pin.sym} 1320 1240 0 1 {name=l136 lab=vdd}
T {Sampler of x on ck (the sflop circuit): input inverters on x and on ck, Wn=0.42 Wp=0.84, so ck loads clkf as the tflop replica it replaces} -400 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l138 lab=sdi}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l139 lab=x}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1440 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1410 0 1 {name=l141 lab=sdi}
C {devices/lab_pin.sym} 280 1470 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l143 lab=x}
C {devices/lab_pin.sym} 280 1440 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1440 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1410 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l146 lab=sckb}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l147 lab=ck}
C {devices/lab_pin.sym} 540 1440 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1440 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1410 0 1 {name=l149 lab=sckb}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 760 1440 0 0 {name=l151 lab=ck}
C {devices/lab_pin.sym} 800 1440 0 1 {name=l152 lab=vss}
T {local clock, min size: 4 TG gates} -400 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1640 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l154 lab=sck}
C {devices/lab_pin.sym} -20 1640 0 0 {name=l155 lab=sckb}
C {devices/lab_pin.sym} 20 1640 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1640 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1610 0 1 {name=l157 lab=sck}
C {devices/lab_pin.sym} 280 1670 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 240 1640 0 0 {name=l159 lab=sckb}
C {devices/lab_pin.sym} 280 1640 0 1 {name=l160 lab=vss}
T {master: TG transparent while ck low; latch sa->sb->sfa->sa regenerates} -400 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1840 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l161 lab=sa}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l162 lab=sdi}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l163 lab=sckb}
C {devices/lab_pin.sym} 20 1840 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 1840 0 0 {name=M42 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1810 0 1 {name=l165 lab=sdi}
C {devices/lab_pin.sym} 280 1870 0 1 {name=l166 lab=sa}
C {devices/lab_pin.sym} 240 1840 0 0 {name=l167 lab=sck}
C {devices/lab_pin.sym} 280 1840 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1840 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1810 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 540 1870 0 1 {name=l170 lab=sb}
C {devices/lab_pin.sym} 500 1840 0 0 {name=l171 lab=sa}
C {devices/lab_pin.sym} 540 1840 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1840 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1810 0 1 {name=l173 lab=sb}
C {devices/lab_pin.sym} 800 1870 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 760 1840 0 0 {name=l175 lab=sa}
C {devices/lab_pin.sym} 800 1840 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1840 0 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1810 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1060 1870 0 1 {name=l178 lab=sfa}
C {devices/lab_pin.sym} 1020 1840 0 0 {name=l179 lab=sb}
C {devices/lab_pin.sym} 1060 1840 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1840 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1810 0 1 {name=l181 lab=sfa}
C {devices/lab_pin.sym} 1320 1870 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 1280 1840 0 0 {name=l183 lab=sb}
C {devices/lab_pin.sym} 1320 1840 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1840 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1810 0 1 {name=l185 lab=sa}
C {devices/lab_pin.sym} 1580 1870 0 1 {name=l186 lab=sfa}
C {devices/lab_pin.sym} 1540 1840 0 0 {name=l187 lab=sck}
C {devices/lab_pin.sym} 1580 1840 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1840 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1810 0 1 {name=l189 lab=sfa}
C {devices/lab_pin.sym} 1840 1870 0 1 {name=l190 lab=sa}
C {devices/lab_pin.sym} 1800 1840 0 0 {name=l191 lab=sckb}
C {devices/lab_pin.sym} 1840 1840 0 1 {name=l192 lab=vdd}
T {isolation sb -> sbi (min)} -400 1940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2040 0 0 {name=M49 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l194 lab=sbi}
C {devices/lab_pin.sym} -20 2040 0 0 {name=l195 lab=sb}
C {devices/lab_pin.sym} 20 2040 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 2040 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2010 0 1 {name=l197 lab=sbi}
C {devices/lab_pin.sym} 280 2070 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 240 2040 0 0 {name=l199 lab=sb}
C {devices/lab_pin.sym} 280 2040 0 1 {name=l200 lab=vss}
T {slave: TG transparent while ck high; static latch sc->ss->sfc->sc, min W} -400 2140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l201 lab=sc}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l202 lab=sbi}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l203 lab=sck}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 2240 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2210 0 1 {name=l205 lab=sbi}
C {devices/lab_pin.sym} 280 2270 0 1 {name=l206 lab=sc}
C {devices/lab_pin.sym} 240 2240 0 0 {name=l207 lab=sckb}
C {devices/lab_pin.sym} 280 2240 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 2240 0 0 {name=M53 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2210 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 540 2270 0 1 {name=l210 lab=ss}
C {devices/lab_pin.sym} 500 2240 0 0 {name=l211 lab=sc}
C {devices/lab_pin.sym} 540 2240 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 2240 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2210 0 1 {name=l213 lab=ss}
C {devices/lab_pin.sym} 800 2270 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 760 2240 0 0 {name=l215 lab=sc}
C {devices/lab_pin.sym} 800 2240 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2240 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2210 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1060 2270 0 1 {name=l218 lab=sfc}
C {devices/lab_pin.sym} 1020 2240 0 0 {name=l219 lab=ss}
C {devices/lab_pin.sym} 1060 2240 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2240 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2210 0 1 {name=l221 lab=sfc}
C {devices/lab_pin.sym} 1320 2270 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 1280 2240 0 0 {name=l223 lab=ss}
C {devices/lab_pin.sym} 1320 2240 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2240 0 0 {name=M57 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2210 0 1 {name=l225 lab=sc}
C {devices/lab_pin.sym} 1580 2270 0 1 {name=l226 lab=sfc}
C {devices/lab_pin.sym} 1540 2240 0 0 {name=l227 lab=sckb}
C {devices/lab_pin.sym} 1580 2240 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 2240 0 0 {name=M58 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2210 0 1 {name=l229 lab=sfc}
C {devices/lab_pin.sym} 1840 2270 0 1 {name=l230 lab=sc}
C {devices/lab_pin.sym} 1800 2240 0 0 {name=l231 lab=sck}
C {devices/lab_pin.sym} 1840 2240 0 1 {name=l232 lab=vdd}
T {output: gs = the sample via sfc, Wn=0.42 Wp=0.84 as the samplers' outputs: it drives the logic's input gate and about 200 um of wire (24 fF), edges near 0.2 ns} -400 2340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2440 0 0 {name=M59 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2410 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l234 lab=gs}
C {devices/lab_pin.sym} -20 2440 0 0 {name=l235 lab=sfc}
C {devices/lab_pin.sym} 20 2440 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 2440 0 0 {name=M60 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2410 0 1 {name=l237 lab=gs}
C {devices/lab_pin.sym} 280 2470 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} 240 2440 0 0 {name=l239 lab=sfc}
C {devices/lab_pin.sym} 280 2440 0 1 {name=l240 lab=vss}
