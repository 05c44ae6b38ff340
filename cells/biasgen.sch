v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biasgen: self-biased beta multiplier (xhigh_po), start-up, enable; ib1..ib4 sink 10 uA each} -400 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=ib1}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=ib2}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=ib3}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=ib4}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l1 lab=vn}
C {devices/lab_pin.sym} -20 120 0 0 {name=l2 lab=vn}
C {devices/lab_pin.sym} 20 150 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l4 lab=vss}
T {MN1 W=10 L=1 / MN2 x8: weak inversion at 10 uA; I = n kT ln(8) / RB, PTAT against the resistor's negative TC} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MN2 W=10 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=l5 lab=vp}
C {devices/lab_pin.sym} 180 120 0 0 {name=l6 lab=vn}
C {devices/lab_pin.sym} 220 150 0 0 {name=l7 lab=nr}
C {devices/lab_pin.sym} 220 120 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 220 260 0 0 {name=RB W=0.69 L=2.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 230 0 0 {name=l9 lab=nr}
C {devices/lab_pin.sym} 220 290 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 200 260 0 0 {name=l11 lab=vss}
T {RB xhigh_po W=0.69 L=2.5: sets 10 uA} 260 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l13 lab=vp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l14 lab=vn}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l15 lab=vdd}
T {MP1/MP2 W=4 L=2: 1:1 mirror, long for low mismatch} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP2 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l17 lab=vp}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l18 lab=vp}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MO1 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l20 lab=ib1}
C {devices/lab_pin.sym} 380 120 0 0 {name=l21 lab=vn}
C {devices/lab_pin.sym} 420 150 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 420 120 0 0 {name=l23 lab=vss}
T {MO1-MO4 W=10 L=1: copies of MN1, 10 uA each, Vdsat < 0.3 V} 440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MO2 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 0 {name=l24 lab=ib2}
C {devices/lab_pin.sym} 580 120 0 0 {name=l25 lab=vn}
C {devices/lab_pin.sym} 620 150 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 620 120 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=MO3 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 0 {name=l28 lab=ib3}
C {devices/lab_pin.sym} 780 120 0 0 {name=l29 lab=vn}
C {devices/lab_pin.sym} 820 150 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 820 120 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=MO4 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l32 lab=ib4}
C {devices/lab_pin.sym} 980 120 0 0 {name=l33 lab=vn}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 300 0 0 {name=MPIE W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 270 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} -320 300 0 0 {name=l37 lab=en}
C {devices/lab_pin.sym} -280 330 0 0 {name=l38 lab=enb}
C {devices/lab_pin.sym} -280 300 0 0 {name=l39 lab=vdd}
T {MPIE/MNIE: enb = not en} -260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 420 0 0 {name=MNIE W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 390 0 0 {name=l40 lab=enb}
C {devices/lab_pin.sym} -320 420 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} -280 450 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} -280 420 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 420 0 0 {name=MOFN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 390 0 0 {name=l44 lab=vn}
C {devices/lab_pin.sym} -120 420 0 0 {name=l45 lab=enb}
C {devices/lab_pin.sym} -80 450 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} -80 420 0 0 {name=l47 lab=vss}
T {MOFN/MOFP: en=0 pulls vn to vss and vp to vdd (all off)} -60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 300 0 0 {name=MOFP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 270 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} -120 300 0 0 {name=l49 lab=en}
C {devices/lab_pin.sym} -80 330 0 0 {name=l50 lab=vp}
C {devices/lab_pin.sym} -80 300 0 0 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MSP W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 0 {name=l52 lab=en}
C {devices/lab_pin.sym} 80 400 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 120 430 0 0 {name=l54 lab=sx}
C {devices/lab_pin.sym} 120 400 0 0 {name=l55 lab=vdd}
T {start-up: MSP W=0.42 L=8 weak pull-up from en; MSN W=4 L=0.3 pulls sx low once vn is up; MSS pulls vp low while sx is high} 140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=MSN W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 490 0 0 {name=l56 lab=sx}
C {devices/lab_pin.sym} 80 520 0 0 {name=l57 lab=vn}
C {devices/lab_pin.sym} 120 550 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 120 520 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MSS W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l60 lab=vp}
C {devices/lab_pin.sym} 280 520 0 0 {name=l61 lab=sx}
C {devices/lab_pin.sym} 320 550 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 320 520 0 0 {name=l63 lab=vss}
