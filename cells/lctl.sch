v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lctl: V-to-I Is = floor + G (vctrl - Vt), mirrored to vbn/vbp and to is} -400 -560 0 0 0.4 0.4 {}
T {Is (per dcell starving device) = 2 x (I(MNV) + kf/2 x I(ibf)); is sinks Is} -400 -500 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=ibf}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=is}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 120 0 0 {name=MNV W=5 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l2 lab=vctrl}
C {devices/lab_pin.sym} 20 150 0 0 {name=l3 lab=ns}
C {devices/lab_pin.sym} 20 120 0 0 {name=l4 lab=vss}
T {MNV native W=5 L=0.9: Vt near 0 V, so the V-to-I conducts over the whole window 0.35-1.35 V (no dead zone)} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 20 260 0 0 {name=RV W=0.69 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 lab=ns}
C {devices/lab_pin.sym} 20 290 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 0 260 0 0 {name=l7 lab=vss}
T {RV xhigh_po W=0.69 L=4: G = 1/RV; negative TC offsets the native's drift} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=MP1 W=40 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l11 lab=vdd}
T {MP1/MP2 lvt W=40 L=1: low Vsg keeps MNV out of triode up to vctrl = 1.35 V at vdd = 1.71 V} 40 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -120 0 0 {name=MP2 W=40 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l13 lab=n1}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l15 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MPF W=2 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l17 lab=ibf}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l18 lab=ibf}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l19 lab=vdd}
T {MPF x2 / MPF2 x2: the floor, biasgen ib1 (10 uA sunk from ibf) times 2/2} 440 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MPF2 W=2 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l21 lab=ibf}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MND W=1.25 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=l24 lab=vbn}
C {devices/lab_pin.sym} 180 120 0 0 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 220 150 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 220 120 0 0 {name=l27 lab=vss}
T {MND/MN3 W=1.25 L=0.3: half a dcell MNS; reference at half the starving current saves power} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN3 W=1.25 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 380 120 0 0 {name=l29 lab=vbn}
C {devices/lab_pin.sym} 420 150 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 420 120 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPD W=2.5 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l35 lab=vdd}
T {MPD W=2.5 L=0.3: half a dcell MPS, diode that makes vbp} 440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MN4 W=2.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 0 {name=l36 lab=is}
C {devices/lab_pin.sym} 580 120 0 0 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 620 150 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 620 120 0 0 {name=l39 lab=vss}
T {MN4 W=2.5 L=0.3: same as a dcell MNS, sinks a 1:1 copy of the starving current from is} 640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=MCDN W=10 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 780 120 0 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 820 150 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 820 120 0 0 {name=l43 lab=vss}
T {MCDN/MCDP W=10 L=5 (~0.4 pF each): hold vbn/vbp against the stages' gate kicks; pole well above the loop} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MCDP W=10 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l45 lab=vbp}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l47 lab=vdd}
