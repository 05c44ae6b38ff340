v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {avg: one averager of the spacing detector: y = average of a xor b through two RC poles; off (en low) draws no current} -400 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -225 0 0 {name=p7 lab=chop}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=y}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
T {Input gates: NAND with en, then an inverter, on a and on b alike (NMOS 2/0.15 in series, PMOS 2/0.15): en low stops every internal edge, so the cell draws no current when off. Widths over the minimum for delay matching (the detector offset is in ps)} -400 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MPNA1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 140 0 0 {name=l2 lab=ai}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 lab=an}
C {devices/lab_pin.sym} 20 140 0 1 {name=l4 lab=vdd}
T {NAND(a, en) PMOS 2/0.15} -40 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 140 0 0 {name=MPNA2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 110 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 240 140 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 280 170 0 1 {name=l7 lab=an}
C {devices/lab_pin.sym} 280 140 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 140 0 0 {name=MNNA1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 110 0 1 {name=l9 lab=an}
C {devices/lab_pin.sym} 500 140 0 0 {name=l10 lab=ai}
C {devices/lab_pin.sym} 540 170 0 1 {name=l11 lab=na}
C {devices/lab_pin.sym} 540 140 0 1 {name=l12 lab=vss}
T {stack: input on top, en below} 480 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 140 0 0 {name=MNNA2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 110 0 1 {name=l13 lab=na}
C {devices/lab_pin.sym} 760 140 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 800 170 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 140 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 140 0 0 {name=MPIA W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 110 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 140 0 0 {name=l18 lab=an}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l19 lab=a1}
C {devices/lab_pin.sym} 1060 140 0 1 {name=l20 lab=vdd}
T {a1 = a: inverter 1/2} 1000 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 140 0 0 {name=MNIA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 110 0 1 {name=l21 lab=a1}
C {devices/lab_pin.sym} 1280 140 0 0 {name=l22 lab=an}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 140 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 140 0 0 {name=MPNB1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 110 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1540 140 0 0 {name=l26 lab=bi}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l27 lab=bn}
C {devices/lab_pin.sym} 1580 140 0 1 {name=l28 lab=vdd}
T {NAND(b, en) PMOS 2/0.15} 1520 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 140 0 0 {name=MPNB2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 110 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1800 140 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} 1840 170 0 1 {name=l31 lab=bn}
C {devices/lab_pin.sym} 1840 140 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MNNB1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 1 {name=l33 lab=bn}
C {devices/lab_pin.sym} -20 340 0 0 {name=l34 lab=bi}
C {devices/lab_pin.sym} 20 370 0 1 {name=l35 lab=nb}
C {devices/lab_pin.sym} 20 340 0 1 {name=l36 lab=vss}
T {stack: input on top, en below} -40 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 340 0 0 {name=MNNB2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 310 0 1 {name=l37 lab=nb}
C {devices/lab_pin.sym} 240 340 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 280 370 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 280 340 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 340 0 0 {name=MPIB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 310 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 500 340 0 0 {name=l42 lab=bn}
C {devices/lab_pin.sym} 540 370 0 1 {name=l43 lab=b1}
C {devices/lab_pin.sym} 540 340 0 1 {name=l44 lab=vdd}
T {b1 = b: inverter 1/2} 480 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 340 0 0 {name=MNIB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 310 0 1 {name=l45 lab=b1}
C {devices/lab_pin.sym} 760 340 0 0 {name=l46 lab=bn}
C {devices/lab_pin.sym} 800 370 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 800 340 0 1 {name=l48 lab=vss}
T {XOR core, symmetric in a and b: PUN (an, b1) || (bn, a1), PMOS 4/0.15 in series; PDN (a1, b1) || (bn, an), NMOS 2/0.15 in series (about 1 kohm each way); x = a xor b, rail to rail into R1 alone. Its on-resistance against R1 sets the level, the same in both chop states, so chopping leaves that part of the mismatch: the averagers' chopped residue is 2.0 ps rms in sel 0, 2.2 ps in sel 1 (bench spdet_offset, 30 mismatch samples, tt, 2026-12-20). 8/0.15 and 4/0.15 into 34 kohm, 3 pF cut it to about 1.4 ps on 11 samples but one sample's run went to non-physical node voltages (-3.9 V), not yet understood, so it is not taken} -400 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPX1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 640 0 0 {name=l50 lab=an}
C {devices/lab_pin.sym} 20 670 0 1 {name=l51 lab=u1}
C {devices/lab_pin.sym} 20 640 0 1 {name=l52 lab=vdd}
T {branch a=1 b=0} -40 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 640 0 0 {name=MPX2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 1 {name=l53 lab=u1}
C {devices/lab_pin.sym} 240 640 0 0 {name=l54 lab=b1}
C {devices/lab_pin.sym} 280 670 0 1 {name=l55 lab=x}
C {devices/lab_pin.sym} 280 640 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 640 0 0 {name=MPX3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 500 640 0 0 {name=l58 lab=bn}
C {devices/lab_pin.sym} 540 670 0 1 {name=l59 lab=u2}
C {devices/lab_pin.sym} 540 640 0 1 {name=l60 lab=vdd}
T {branch a=0 b=1} 480 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 640 0 0 {name=MPX4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 610 0 1 {name=l61 lab=u2}
C {devices/lab_pin.sym} 760 640 0 0 {name=l62 lab=a1}
C {devices/lab_pin.sym} 800 670 0 1 {name=l63 lab=x}
C {devices/lab_pin.sym} 800 640 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 640 0 0 {name=MNX1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l65 lab=x}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l66 lab=a1}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l67 lab=d1}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l68 lab=vss}
T {branch a=b=1} 1000 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 640 0 0 {name=MNX2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 610 0 1 {name=l69 lab=d1}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l70 lab=b1}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1320 640 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 640 0 0 {name=MNX3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l73 lab=x}
C {devices/lab_pin.sym} 1540 640 0 0 {name=l74 lab=bn}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l75 lab=d2}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l76 lab=vss}
T {branch a=b=0} 1520 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 640 0 0 {name=MNX4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 610 0 1 {name=l77 lab=d2}
C {devices/lab_pin.sym} 1800 640 0 0 {name=l78 lab=an}
C {devices/lab_pin.sym} 1840 670 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1840 640 0 1 {name=l80 lab=vss}
T {Two RC poles: R1 17 kohm (xhigh_po 1 x 8.5 um) into C1 6 pF (MIM 54.8 x 54.8), R2 15 kohm (1 x 7.5 um) into C2 2 pF (MIM 31.6 x 31.6): poles at about 145 ns and 21 ns, as 100 ns and 30 ns sections with C2 = 0.3 C1 give. C2 is large against the comparator's input gates, whose kick at each strobe lands on it (equal on the three outputs, see scmp). Ripple of the 400 MHz XOR wave at y: under 0.1 mV. y = duty x vdd (2/3 vdd at ideal spacing, 0.72 mV a ps at 200 MHz); no DC load (comparator gates), so the resistors' spread and mismatch set no offset} -400 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 940 0 0 {name=R1 W=1 L=8.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 910 0 1 {name=l81 lab=x}
C {devices/lab_pin.sym} 0 970 0 1 {name=l82 lab=m}
C {devices/lab_pin.sym} -20 940 0 0 {name=l83 lab=vss}
T {R1 17 kohm} -40 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 940 0 0 {name=C1 model=cap_mim_m3_1 W=54.8 L=54.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 910 0 1 {name=l84 lab=m}
C {devices/lab_pin.sym} 260 970 0 1 {name=l85 lab=vss}
T {C1 6 pF} 220 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 520 940 0 0 {name=R2 W=1 L=7.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 910 0 1 {name=l86 lab=m}
C {devices/lab_pin.sym} 520 970 0 1 {name=l87 lab=y}
C {devices/lab_pin.sym} 500 940 0 0 {name=l88 lab=vss}
T {R2 15 kohm} 480 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 940 0 0 {name=C2 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 910 0 1 {name=l89 lab=y}
C {devices/lab_pin.sym} 780 970 0 1 {name=l90 lab=vss}
T {C2 2 pF} 740 990 0 0 0.15 0.15 {}
T {Chopping swap before the input gates (chop 0: ai = a, bi = b; chop 1: ai = b, bi = a): the XOR is symmetric, so the average is the same, but each input's path through the gates and the XOR core changes places, so the mismatch of the input gates and of the XOR core's branches changes sign with chop while the comparator's answer is inverted by its own swap: the chopped midpoint removes both. Transmission gates NMOS 1/0.15 and PMOS 2/0.15 (about 1 kohm into the NAND's 4 um of gate, 10 ps: their own mismatch, about 1 % of it, is what chopping leaves); each phase sees the drains of two of them and one NAND input} -400 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=MNSA0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l200 lab=a}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l201 lab=chopb}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l202 lab=ai}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l203 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -120 0 0 {name=MPSA0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -150 0 1 {name=l204 lab=a}
C {devices/lab_pin.sym} 240 -120 0 0 {name=l205 lab=chop}
C {devices/lab_pin.sym} 280 -90 0 1 {name=l206 lab=ai}
C {devices/lab_pin.sym} 280 -120 0 1 {name=l207 lab=vdd}
T {TG a to ai, chop 0: N 1/0.15, P 2/0.15} -40 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -120 0 0 {name=MNSB0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -150 0 1 {name=l208 lab=b}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l209 lab=chopb}
C {devices/lab_pin.sym} 540 -90 0 1 {name=l210 lab=bi}
C {devices/lab_pin.sym} 540 -120 0 1 {name=l211 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 -120 0 0 {name=MPSB0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -150 0 1 {name=l212 lab=b}
C {devices/lab_pin.sym} 760 -120 0 0 {name=l213 lab=chop}
C {devices/lab_pin.sym} 800 -90 0 1 {name=l214 lab=bi}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l215 lab=vdd}
T {TG b to bi, chop 0: N 1/0.15, P 2/0.15} 480 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -120 0 0 {name=MNSA1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -150 0 1 {name=l216 lab=a}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l217 lab=chop}
C {devices/lab_pin.sym} 1060 -90 0 1 {name=l218 lab=bi}
C {devices/lab_pin.sym} 1060 -120 0 1 {name=l219 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -120 0 0 {name=MPSA1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l220 lab=a}
C {devices/lab_pin.sym} 1280 -120 0 0 {name=l221 lab=chopb}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l222 lab=bi}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l223 lab=vdd}
T {TG a to bi, chop 1: N 1/0.15, P 2/0.15} 1000 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -120 0 0 {name=MNSB1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -150 0 1 {name=l224 lab=b}
C {devices/lab_pin.sym} 1540 -120 0 0 {name=l225 lab=chop}
C {devices/lab_pin.sym} 1580 -90 0 1 {name=l226 lab=ai}
C {devices/lab_pin.sym} 1580 -120 0 1 {name=l227 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -120 0 0 {name=MPSB1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -150 0 1 {name=l228 lab=b}
C {devices/lab_pin.sym} 1800 -120 0 0 {name=l229 lab=chopb}
C {devices/lab_pin.sym} 1840 -90 0 1 {name=l230 lab=ai}
C {devices/lab_pin.sym} 1840 -120 0 1 {name=l231 lab=vdd}
T {TG b to ai, chop 1: N 1/0.15, P 2/0.15} 1520 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -120 0 0 {name=MPCH W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -150 0 1 {name=l232 lab=vdd}
C {devices/lab_pin.sym} 2060 -120 0 0 {name=l233 lab=chop}
C {devices/lab_pin.sym} 2100 -90 0 1 {name=l234 lab=chopb}
C {devices/lab_pin.sym} 2100 -120 0 1 {name=l235 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -120 0 0 {name=MNCH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -150 0 1 {name=l236 lab=chopb}
C {devices/lab_pin.sym} 2320 -120 0 0 {name=l237 lab=chop}
C {devices/lab_pin.sym} 2360 -90 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} 2360 -120 0 1 {name=l239 lab=vss}
T {chopb: inverter 0.42/0.84 (static, only the swap's gates)} 2040 -70 0 0 0.15 0.15 {}
