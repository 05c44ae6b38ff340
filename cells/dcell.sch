v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcell: current-starved inverter with three binary MOS-cap band loads (b0 x1, b1 x2, b2 x4)} -400 -560 0 0 0.4 0.4 {}
T {band 0 (b=000) fastest; a band bit ties its MOS-cap pair to out through a minimum transmission gate} -400 -500 0 0 0.25 0.25 {}
T {starving devices mirror lctl's vbn/vbp diodes (NMOS 2:1, PMOS 2.6:1 in W), so each stage is starved at about the lctl current Is} -400 -478 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -370 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=b2}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=b1}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=b0}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MPS W=6.5 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l3 lab=np}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l4 lab=vdd}
T {MPS W=6.5 L=0.3: starving PMOS, 2x min L for flicker; 2.6x lctl MPD (1.3x the NMOS side): equal rise and fall (bench bands prints tap0 duty, tap_duty_dev_pct); at 2x MPD the rise lagged 110 ps and taps 0, 4, 8 had 47.9 % duty} 40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPI W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l5 lab=np}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=out}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l8 lab=vdd}
T {MPI W=4 L=0.15: switch, min L for speed; wide so the starving device sets the pull-up} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNI W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 20 90 0 0 {name=l11 lab=nn}
C {devices/lab_pin.sym} 20 60 0 0 {name=l12 lab=vss}
T {MNI W=2 L=0.15: switch, min L for speed} 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MNS W=2.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l13 lab=nn}
C {devices/lab_pin.sym} -20 180 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 20 210 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 180 0 0 {name=l16 lab=vss}
T {MNS W=2.5 L=0.3: starving NMOS, 2x min L for flicker; same W/L as 2x lctl MND} 40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MIP0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l18 lab=b0}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l19 lab=bb0}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l20 lab=vdd}
T {MIP0/MIN0: minimum inverter, bb0 = not b0 for the PMOS half of the switch} 340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -180 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -210 0 0 {name=l21 lab=bb0}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l22 lab=b0}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MSN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 280 0 0 0 {name=l26 lab=b0}
C {devices/lab_pin.sym} 320 30 0 0 {name=l27 lab=x0}
C {devices/lab_pin.sym} 320 0 0 0 {name=l28 lab=vss}
T {MSN0/MSP0 W=0.42 x1: transmission gate, minimum; x0 follows out over the whole swing on both edges} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=MSP0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 430 0 0 0 {name=l30 lab=bb0}
C {devices/lab_pin.sym} 470 30 0 0 {name=l31 lab=x0}
C {devices/lab_pin.sym} 470 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 180 0 0 {name=MCN0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 150 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 280 180 0 0 {name=l34 lab=x0}
C {devices/lab_pin.sym} 320 210 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 320 180 0 0 {name=l36 lab=vss}
T {MCN0/MCP0 W=0.84 L=0.15 x1: NMOS cap (on above Vtn) + PMOS cap (on below vdd-|Vtp|): the pair loads rise and fall alike. W=0.84: with the real tap loads (about 5 fF) a 0.42 unit left band 7 at V_lo near 540 ps at ff, 4 % over the 521 ps of 480 MHz; 0.84 gives 795, 758, 765 ps at tt, ss, ff, 617 ps at ss with low resistors at 125 C and 606 ps at ff, 125 C, 1.71 V (bench bands, 2026-12-20, pi inputs 0.42/3.2)} 340 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 180 0 0 {name=MCP0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 150 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 430 180 0 0 {name=l38 lab=x0}
C {devices/lab_pin.sym} 470 210 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 470 180 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MIP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l42 lab=b1}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l43 lab=bb1}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l45 lab=bb1}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l46 lab=b1}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MSN1 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l49 lab=out}
C {devices/lab_pin.sym} 580 0 0 0 {name=l50 lab=b1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l51 lab=x1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l52 lab=vss}
T {x2 (binary weight)} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=MSP1 W=0.42 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l53 lab=out}
C {devices/lab_pin.sym} 730 0 0 0 {name=l54 lab=bb1}
C {devices/lab_pin.sym} 770 30 0 0 {name=l55 lab=x1}
C {devices/lab_pin.sym} 770 0 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 0 {name=MCN1 W=0.84 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 150 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 580 180 0 0 {name=l58 lab=x1}
C {devices/lab_pin.sym} 620 210 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 620 180 0 0 {name=l60 lab=vss}
T {x2} 640 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 180 0 0 {name=MCP1 W=0.84 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 150 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 730 180 0 0 {name=l62 lab=x1}
C {devices/lab_pin.sym} 770 210 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 770 180 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MIP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l66 lab=b2}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l67 lab=bb2}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -180 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -210 0 0 {name=l69 lab=bb2}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l70 lab=b2}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MSN2 W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l73 lab=out}
C {devices/lab_pin.sym} 880 0 0 0 {name=l74 lab=b2}
C {devices/lab_pin.sym} 920 30 0 0 {name=l75 lab=x2}
C {devices/lab_pin.sym} 920 0 0 0 {name=l76 lab=vss}
T {x4 (binary weight)} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 0 0 0 {name=MSP2 W=0.42 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -30 0 0 {name=l77 lab=out}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l78 lab=bb2}
C {devices/lab_pin.sym} 1070 30 0 0 {name=l79 lab=x2}
C {devices/lab_pin.sym} 1070 0 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 180 0 0 {name=MCN2 W=0.84 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 150 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 880 180 0 0 {name=l82 lab=x2}
C {devices/lab_pin.sym} 920 210 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 920 180 0 0 {name=l84 lab=vss}
T {x4} 940 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 180 0 0 {name=MCP2 W=0.84 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 150 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1030 180 0 0 {name=l86 lab=x2}
C {devices/lab_pin.sym} 1070 210 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1070 180 0 0 {name=l88 lab=vdd}
