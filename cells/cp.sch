v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: charge pump, I_up = I_dn = k Is (k = 1/2), current steering into a dump node held at vctrl by the replica amplifier} -400 -300 0 0 0.4 0.4 {}
T {is: diode-connected PMOS; lctl sinks the line current Is (65-200 uA over the window and corners) from it. MPS copies it 2:1 (k = 1/2) as the UP current.} -400 -250 0 0 0.25 0.25 {}
T {Both currents are steered: to vctrl while up/dn are active, to the dump node vr otherwise. The amplifier (complementary lvt pairs,} -400 -220 0 0 0.25 0.25 {}
T {0.35-1.35 V input range) compares vr with vctrl and drives vbn, the gate of the DN source, with Miller capacitor CC (vbn to vr):} -400 -190 0 0 0.25 0.25 {}
T {in DC the dump node carries I_up in and I_dn out, so vr = vctrl forces I_dn = I_up at the vctrl voltage (the main devices are their own replica).} -400 -160 0 0 0.25 0.25 {}
T {hold clamps vctrl to V_hi = 0.75 vdd, hlo to V_lo = 0.19 vdd (divider gated on only while clamping); released, the clamp switch SC sits} -400 -130 0 0 0.25 0.25 {}
T {between vctrl and a node tied to vr (= vctrl), so it carries no leakage. Amplifier bias: Is/24 per tail, from the is diode.} -400 -100 0 0 0.25 0.25 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -600 -260 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -600 -220 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -600 -180 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -600 -140 0 0 {name=p5 lab=hold}
C {devices/ipin.sym} -600 -100 0 0 {name=p6 lab=hlo}
C {devices/iopin.sym} -600 -60 0 0 {name=p7 lab=is}
C {devices/iopin.sym} -600 -20 0 0 {name=p8 lab=vctrl}
C {devices/iopin.sym} -600 20 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -600 60 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 30 0 0 {name=MPIS W=120 L=0.5 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 0 {name=l_MPIS_S lab=vdd}
C {devices/lab_pin.sym} 180 30 0 1 {name=l_MPIS_G lab=is}
C {devices/lab_pin.sym} 220 60 0 0 {name=l_MPIS_D lab=is}
C {devices/lab_pin.sym} 220 30 0 0 {name=l_MPIS_B lab=vdd}
T {is diode: W=120 L=0.5 in 24 fingers} 260 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 30 0 0 {name=MPS W=60 L=0.5 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 0 0 0 {name=l_MPS_S lab=vdd}
C {devices/lab_pin.sym} 600 30 0 1 {name=l_MPS_G lab=is}
C {devices/lab_pin.sym} 640 60 0 0 {name=l_MPS_D lab=ps}
C {devices/lab_pin.sym} 640 30 0 0 {name=l_MPS_B lab=vdd}
T {UP source W=60 L=0.5 in 12 fingers (shared drains: half the drain capacitance): k = 1/2 of the is diode; 0.15 V overdrive at 80 uA keeps it saturated at vctrl=1.35, vdd=1.71} 680 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 30 0 0 {name=MPUP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l_MPUP_S lab=ps}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l_MPUP_G lab=upb}
C {devices/lab_pin.sym} 1060 60 0 0 {name=l_MPUP_D lab=vctrl}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l_MPUP_B lab=vdd}
T {UP switch to vctrl, MPUD the same to the dump node: W=3 L=0.15, small so the pump source nodes ps/ns carry little charge and a pair conducts through its crossing} 1100 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 30 0 0 {name=MPUD W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l_MPUD_S lab=ps}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l_MPUD_G lab=up}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l_MPUD_D lab=vr}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l_MPUD_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 30 0 0 {name=MNDN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l_MNDN_D lab=vctrl}
C {devices/lab_pin.sym} 1860 30 0 1 {name=l_MNDN_G lab=dn}
C {devices/lab_pin.sym} 1900 60 0 0 {name=l_MNDN_S lab=ns}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l_MNDN_B lab=vss}
T {DN switch to vctrl, MNDD the same to the dump node: W=1.5 L=0.15 (half the PMOS width)} 1940 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 30 0 0 {name=MNDD W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l_MNDD_D lab=vr}
C {devices/lab_pin.sym} 2280 30 0 1 {name=l_MNDD_G lab=dnb}
C {devices/lab_pin.sym} 2320 60 0 0 {name=l_MNDD_S lab=ns}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l_MNDD_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 230 0 0 {name=MNS W=30 L=0.5 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 200 0 0 {name=l_MNS_D lab=ns}
C {devices/lab_pin.sym} 180 230 0 1 {name=l_MNS_G lab=vbn}
C {devices/lab_pin.sym} 220 260 0 0 {name=l_MNS_S lab=vss}
C {devices/lab_pin.sym} 220 230 0 0 {name=l_MNS_B lab=vss}
T {DN source W=30 L=0.5 in 12 fingers: 0.15 V overdrive at 100 uA (vctrl = 0.35 leaves 0.3 V); gate set by the amplifier} 260 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 230 0 0 {name=CR model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 200 0 0 {name=l_CR_c0 lab=vr}
C {devices/lab_pin.sym} 620 260 0 0 {name=l_CR_c1 lab=vss}
T {CR W=L=30 on the dump node: absorbs the switching kicks, keeps vbn still through a pulse; output pole of the amplifier loop} 680 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 230 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l_CC_c0 lab=vbn}
C {devices/lab_pin.sym} 1040 260 0 0 {name=l_CC_c1 lab=vr}
T {CC W=L=16 Miller capacitor vbn -> vr: the amplifier loop is a two-stage amplifier (OTA + MNS) in unity feedback} 1100 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 230 0 0 {name=MPTP W=5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l_MPTP_S lab=vdd}
C {devices/lab_pin.sym} 1440 230 0 1 {name=l_MPTP_G lab=is}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l_MPTP_D lab=tp}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l_MPTP_B lab=vdd}
T {tail of the PMOS pair: Is/24} 1520 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 230 0 0 {name=MPBN W=5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l_MPBN_S lab=vdd}
C {devices/lab_pin.sym} 1860 230 0 1 {name=l_MPBN_G lab=is}
C {devices/lab_pin.sym} 1900 260 0 0 {name=l_MPBN_D lab=nb}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l_MPBN_B lab=vdd}
T {Is/24 into the NMOS bias diode MNBN} 1940 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 230 0 0 {name=MNBN W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l_MNBN_D lab=nb}
C {devices/lab_pin.sym} 2280 230 0 1 {name=l_MNBN_G lab=nb}
C {devices/lab_pin.sym} 2320 260 0 0 {name=l_MNBN_S lab=vss}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l_MNBN_B lab=vss}
T {NMOS bias diode and tail MNTN: W=2 L=1} 2360 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 430 0 0 {name=MNTN W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 400 0 0 {name=l_MNTN_D lab=tn}
C {devices/lab_pin.sym} 180 430 0 1 {name=l_MNTN_G lab=nb}
C {devices/lab_pin.sym} 220 460 0 0 {name=l_MNTN_S lab=vss}
C {devices/lab_pin.sym} 220 430 0 0 {name=l_MNTN_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 430 0 0 {name=MN1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 400 0 0 {name=l_MN1_D lab=a1}
C {devices/lab_pin.sym} 600 430 0 1 {name=l_MN1_G lab=vr}
C {devices/lab_pin.sym} 640 460 0 0 {name=l_MN1_S lab=tn}
C {devices/lab_pin.sym} 640 430 0 0 {name=l_MN1_B lab=vss}
T {NMOS lvt pair W=4 L=0.5: weak inversion at Is/48 each, high gm/I; carries the upper half of the window} 680 370 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 430 0 0 {name=MN2 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l_MN2_D lab=a2}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l_MN2_G lab=vctrl}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l_MN2_S lab=tn}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l_MN2_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 430 0 0 {name=MPA1 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l_MPA1_S lab=vdd}
C {devices/lab_pin.sym} 1440 430 0 1 {name=l_MPA1_G lab=a1}
C {devices/lab_pin.sym} 1480 460 0 0 {name=l_MPA1_D lab=a1}
C {devices/lab_pin.sym} 1480 430 0 0 {name=l_MPA1_B lab=vdd}
T {lvt PMOS diode loads W=2 L=2: drains stay near vdd-0.45 so the pair works up to vctrl=1.35} 1520 370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 430 0 0 {name=MPA2 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l_MPA2_S lab=vdd}
C {devices/lab_pin.sym} 1860 430 0 1 {name=l_MPA2_G lab=a2}
C {devices/lab_pin.sym} 1900 460 0 0 {name=l_MPA2_D lab=a2}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l_MPA2_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 430 0 0 {name=MPO1 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l_MPO1_S lab=vdd}
C {devices/lab_pin.sym} 2280 430 0 1 {name=l_MPO1_G lab=a1}
C {devices/lab_pin.sym} 2320 460 0 0 {name=l_MPO1_D lab=vbn}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l_MPO1_B lab=vdd}
T {output mirrors L=2: gain about 40 dB at vbn} 2360 370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 630 0 0 {name=MPO2 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 600 0 0 {name=l_MPO2_S lab=vdd}
C {devices/lab_pin.sym} 180 630 0 1 {name=l_MPO2_G lab=a2}
C {devices/lab_pin.sym} 220 660 0 0 {name=l_MPO2_D lab=b1}
C {devices/lab_pin.sym} 220 630 0 0 {name=l_MPO2_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 630 0 0 {name=MNB1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 600 0 0 {name=l_MNB1_D lab=b1}
C {devices/lab_pin.sym} 600 630 0 1 {name=l_MNB1_G lab=b1}
C {devices/lab_pin.sym} 640 660 0 0 {name=l_MNB1_S lab=vss}
C {devices/lab_pin.sym} 640 630 0 0 {name=l_MNB1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 630 0 0 {name=MNO1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l_MNO1_D lab=vbn}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l_MNO1_G lab=b1}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l_MNO1_S lab=vss}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l_MNO1_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 630 0 0 {name=MP5 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l_MP5_S lab=tp}
C {devices/lab_pin.sym} 1440 630 0 1 {name=l_MP5_G lab=vr}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l_MP5_D lab=c1}
C {devices/lab_pin.sym} 1480 630 0 0 {name=l_MP5_B lab=tp}
T {PMOS lvt pair W=4 L=0.5, well tied to the source: carries the lower half of the window} 1520 570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 630 0 0 {name=MP6 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l_MP6_S lab=tp}
C {devices/lab_pin.sym} 1860 630 0 1 {name=l_MP6_G lab=vctrl}
C {devices/lab_pin.sym} 1900 660 0 0 {name=l_MP6_D lab=c2}
C {devices/lab_pin.sym} 1900 630 0 0 {name=l_MP6_B lab=tp}
C {sky130_fd_pr/nfet_01v8.sym} 2300 630 0 0 {name=MNC1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l_MNC1_D lab=c1}
C {devices/lab_pin.sym} 2280 630 0 1 {name=l_MNC1_G lab=c1}
C {devices/lab_pin.sym} 2320 660 0 0 {name=l_MNC1_S lab=vss}
C {devices/lab_pin.sym} 2320 630 0 0 {name=l_MNC1_B lab=vss}
T {NMOS diode loads and mirrors W=1 L=2} 2360 570 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 830 0 0 {name=MNC2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 800 0 0 {name=l_MNC2_D lab=c2}
C {devices/lab_pin.sym} 180 830 0 1 {name=l_MNC2_G lab=c2}
C {devices/lab_pin.sym} 220 860 0 0 {name=l_MNC2_S lab=vss}
C {devices/lab_pin.sym} 220 830 0 0 {name=l_MNC2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 830 0 0 {name=MNO2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 800 0 0 {name=l_MNO2_D lab=vbn}
C {devices/lab_pin.sym} 600 830 0 1 {name=l_MNO2_G lab=c1}
C {devices/lab_pin.sym} 640 860 0 0 {name=l_MNO2_S lab=vss}
C {devices/lab_pin.sym} 640 830 0 0 {name=l_MNO2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 830 0 0 {name=MNO3 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l_MNO3_D lab=d1}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l_MNO3_G lab=c2}
C {devices/lab_pin.sym} 1060 860 0 0 {name=l_MNO3_S lab=vss}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l_MNO3_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 830 0 0 {name=MPD1 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l_MPD1_S lab=vdd}
C {devices/lab_pin.sym} 1440 830 0 1 {name=l_MPD1_G lab=d1}
C {devices/lab_pin.sym} 1480 860 0 0 {name=l_MPD1_D lab=d1}
C {devices/lab_pin.sym} 1480 830 0 0 {name=l_MPD1_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 830 0 0 {name=MPO3 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l_MPO3_S lab=vdd}
C {devices/lab_pin.sym} 1860 830 0 1 {name=l_MPO3_G lab=d1}
C {devices/lab_pin.sym} 1900 860 0 0 {name=l_MPO3_D lab=vbn}
C {devices/lab_pin.sym} 1900 830 0 0 {name=l_MPO3_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 830 0 0 {name=MPH1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 800 0 0 {name=l_MPH1_S lab=vdd}
C {devices/lab_pin.sym} 2280 830 0 1 {name=l_MPH1_G lab=hold}
C {devices/lab_pin.sym} 2320 860 0 0 {name=l_MPH1_D lab=holdb}
C {devices/lab_pin.sym} 2320 830 0 0 {name=l_MPH1_B lab=vdd}
T {clamp logic: hc = hold or hlo; loen = hlo and not hold (hold wins)} 2360 770 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1030 0 0 {name=MNH1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l_MNH1_D lab=holdb}
C {devices/lab_pin.sym} 180 1030 0 1 {name=l_MNH1_G lab=hold}
C {devices/lab_pin.sym} 220 1060 0 0 {name=l_MNH1_S lab=vss}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l_MNH1_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1030 0 0 {name=MPH2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l_MPH2_S lab=vdd}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l_MPH2_G lab=hlo}
C {devices/lab_pin.sym} 640 1060 0 0 {name=l_MPH2_D lab=hlob}
C {devices/lab_pin.sym} 640 1030 0 0 {name=l_MPH2_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1030 0 0 {name=MNH2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l_MNH2_D lab=hlob}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l_MNH2_G lab=hlo}
C {devices/lab_pin.sym} 1060 1060 0 0 {name=l_MNH2_S lab=vss}
C {devices/lab_pin.sym} 1060 1030 0 0 {name=l_MNH2_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1030 0 0 {name=MPAH3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l_MPAH3_S lab=vdd}
C {devices/lab_pin.sym} 1440 1030 0 1 {name=l_MPAH3_G lab=hold}
C {devices/lab_pin.sym} 1480 1060 0 0 {name=l_MPAH3_D lab=p_H3}
C {devices/lab_pin.sym} 1480 1030 0 0 {name=l_MPAH3_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1030 0 0 {name=MPBH3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l_MPBH3_S lab=p_H3}
C {devices/lab_pin.sym} 1860 1030 0 1 {name=l_MPBH3_G lab=hlo}
C {devices/lab_pin.sym} 1900 1060 0 0 {name=l_MPBH3_D lab=hcb}
C {devices/lab_pin.sym} 1900 1030 0 0 {name=l_MPBH3_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1030 0 0 {name=MNAH3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1000 0 0 {name=l_MNAH3_D lab=hcb}
C {devices/lab_pin.sym} 2280 1030 0 1 {name=l_MNAH3_G lab=hold}
C {devices/lab_pin.sym} 2320 1060 0 0 {name=l_MNAH3_S lab=vss}
C {devices/lab_pin.sym} 2320 1030 0 0 {name=l_MNAH3_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1230 0 0 {name=MNBH3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l_MNBH3_D lab=hcb}
C {devices/lab_pin.sym} 180 1230 0 1 {name=l_MNBH3_G lab=hlo}
C {devices/lab_pin.sym} 220 1260 0 0 {name=l_MNBH3_S lab=vss}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l_MNBH3_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1230 0 0 {name=MPH4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1200 0 0 {name=l_MPH4_S lab=vdd}
C {devices/lab_pin.sym} 600 1230 0 1 {name=l_MPH4_G lab=hcb}
C {devices/lab_pin.sym} 640 1260 0 0 {name=l_MPH4_D lab=hc}
C {devices/lab_pin.sym} 640 1230 0 0 {name=l_MPH4_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1230 0 0 {name=MNH4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l_MNH4_D lab=hc}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l_MNH4_G lab=hcb}
C {devices/lab_pin.sym} 1060 1260 0 0 {name=l_MNH4_S lab=vss}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l_MNH4_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1230 0 0 {name=MPAH5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l_MPAH5_S lab=vdd}
C {devices/lab_pin.sym} 1440 1230 0 1 {name=l_MPAH5_G lab=hold}
C {devices/lab_pin.sym} 1480 1260 0 0 {name=l_MPAH5_D lab=p_H5}
C {devices/lab_pin.sym} 1480 1230 0 0 {name=l_MPAH5_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1230 0 0 {name=MPBH5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l_MPBH5_S lab=p_H5}
C {devices/lab_pin.sym} 1860 1230 0 1 {name=l_MPBH5_G lab=hlob}
C {devices/lab_pin.sym} 1900 1260 0 0 {name=l_MPBH5_D lab=loen}
C {devices/lab_pin.sym} 1900 1230 0 0 {name=l_MPBH5_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1230 0 0 {name=MNAH5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l_MNAH5_D lab=loen}
C {devices/lab_pin.sym} 2280 1230 0 1 {name=l_MNAH5_G lab=hold}
C {devices/lab_pin.sym} 2320 1260 0 0 {name=l_MNAH5_S lab=vss}
C {devices/lab_pin.sym} 2320 1230 0 0 {name=l_MNAH5_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1430 0 0 {name=MNBH5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l_MNBH5_D lab=loen}
C {devices/lab_pin.sym} 180 1430 0 1 {name=l_MNBH5_G lab=hlob}
C {devices/lab_pin.sym} 220 1460 0 0 {name=l_MNBH5_S lab=vss}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l_MNBH5_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1430 0 0 {name=MPH6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1400 0 0 {name=l_MPH6_S lab=vdd}
C {devices/lab_pin.sym} 600 1430 0 1 {name=l_MPH6_G lab=loen}
C {devices/lab_pin.sym} 640 1460 0 0 {name=l_MPH6_D lab=loenb}
C {devices/lab_pin.sym} 640 1430 0 0 {name=l_MPH6_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1430 0 0 {name=MNH6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l_MNH6_D lab=loenb}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l_MNH6_G lab=loen}
C {devices/lab_pin.sym} 1060 1460 0 0 {name=l_MNH6_S lab=vss}
C {devices/lab_pin.sym} 1060 1430 0 0 {name=l_MNH6_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1430 0 0 {name=MPH W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l_MPH_S lab=vdd}
C {devices/lab_pin.sym} 1440 1430 0 1 {name=l_MPH_G lab=hcb}
C {devices/lab_pin.sym} 1480 1460 0 0 {name=l_MPH_D lab=dtop}
C {devices/lab_pin.sym} 1480 1430 0 0 {name=l_MPH_B lab=vdd}
T {divider header W=10: on only while clamping (70 uA), 5 mV drop} 1520 1370 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1880 1430 0 0 {name=R1 W=1.41 L=4.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 1400 0 0 {name=l_R1_P lab=dtop}
C {devices/lab_pin.sym} 1880 1460 0 0 {name=l_R1_M lab=vh}
C {devices/lab_pin.sym} 1860 1430 0 1 {name=l_R1_B lab=vss}
T {divider 9:20:7 (xhigh_po W=1.41): V_hi=0.75 vdd, V_lo=0.19 vdd, 25 kohm, Thevenin about 5 kohm} 1940 1370 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2300 1430 0 0 {name=R2 W=1.41 L=10 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 1400 0 0 {name=l_R2_P lab=vh}
C {devices/lab_pin.sym} 2300 1460 0 0 {name=l_R2_M lab=vl}
C {devices/lab_pin.sym} 2280 1430 0 1 {name=l_R2_B lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 200 1630 0 0 {name=R3 W=1.41 L=3.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1600 0 0 {name=l_R3_P lab=vl}
C {devices/lab_pin.sym} 200 1660 0 0 {name=l_R3_M lab=vss}
C {devices/lab_pin.sym} 180 1630 0 1 {name=l_R3_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 1630 0 0 {name=MNTSH W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1600 0 0 {name=l_MNTSH_D lab=vcl}
C {devices/lab_pin.sym} 600 1630 0 1 {name=l_MNTSH_G lab=hold}
C {devices/lab_pin.sym} 640 1660 0 0 {name=l_MNTSH_S lab=vh}
C {devices/lab_pin.sym} 640 1630 0 0 {name=l_MNTSH_B lab=vss}
T {clamp switches (TG 2/4): SH vh->vcl, SL vl->vcl, SC vcl->vctrl, SR vr->vcl while released (no voltage across SC)} 680 1570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1630 0 0 {name=MPTSH W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l_MPTSH_S lab=vh}
C {devices/lab_pin.sym} 1020 1630 0 1 {name=l_MPTSH_G lab=holdb}
C {devices/lab_pin.sym} 1060 1660 0 0 {name=l_MPTSH_D lab=vcl}
C {devices/lab_pin.sym} 1060 1630 0 0 {name=l_MPTSH_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1630 0 0 {name=MNTSL W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l_MNTSL_D lab=vcl}
C {devices/lab_pin.sym} 1440 1630 0 1 {name=l_MNTSL_G lab=loen}
C {devices/lab_pin.sym} 1480 1660 0 0 {name=l_MNTSL_S lab=vl}
C {devices/lab_pin.sym} 1480 1630 0 0 {name=l_MNTSL_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1630 0 0 {name=MPTSL W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l_MPTSL_S lab=vl}
C {devices/lab_pin.sym} 1860 1630 0 1 {name=l_MPTSL_G lab=loenb}
C {devices/lab_pin.sym} 1900 1660 0 0 {name=l_MPTSL_D lab=vcl}
C {devices/lab_pin.sym} 1900 1630 0 0 {name=l_MPTSL_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1630 0 0 {name=MNTSC W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1600 0 0 {name=l_MNTSC_D lab=vctrl}
C {devices/lab_pin.sym} 2280 1630 0 1 {name=l_MNTSC_G lab=hc}
C {devices/lab_pin.sym} 2320 1660 0 0 {name=l_MNTSC_S lab=vcl}
C {devices/lab_pin.sym} 2320 1630 0 0 {name=l_MNTSC_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1830 0 0 {name=MPTSC W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l_MPTSC_S lab=vcl}
C {devices/lab_pin.sym} 180 1830 0 1 {name=l_MPTSC_G lab=hcb}
C {devices/lab_pin.sym} 220 1860 0 0 {name=l_MPTSC_D lab=vctrl}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l_MPTSC_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 1830 0 0 {name=MNTSR W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1800 0 0 {name=l_MNTSR_D lab=vcl}
C {devices/lab_pin.sym} 600 1830 0 1 {name=l_MNTSR_G lab=hcb}
C {devices/lab_pin.sym} 640 1860 0 0 {name=l_MNTSR_S lab=vr}
C {devices/lab_pin.sym} 640 1830 0 0 {name=l_MNTSR_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1830 0 0 {name=MPTSR W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l_MPTSR_S lab=vr}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=l_MPTSR_G lab=hc}
C {devices/lab_pin.sym} 1060 1860 0 0 {name=l_MPTSR_D lab=vcl}
C {devices/lab_pin.sym} 1060 1830 0 0 {name=l_MPTSR_B lab=vdd}
