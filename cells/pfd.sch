v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: phase-frequency detector, tap0 (reference) against tap12; UP = tap0 first (line too slow)} -400 -300 0 0 0.4 0.4 {}
T {Two precharged resettable flops with an AND-type reset through a delay; no dead zone: both outputs pulse for the reset width at zero skew.} -400 -250 0 0 0.25 0.25 {}
T {Input load: tap0 and tap12 each see one inverter Wn=1 Wp=2 L=0.15 and nothing else, the same in every PFD instance (dummies with en=0 too).} -400 -220 0 0 0.25 0.25 {}
T {en: async clear; enu = en taken on tap0 rising releases both flops (the releasing edge is not counted), so the first compared pair is} -400 -190 0 0 0.25 0.25 {}
T {tap12(n) against tap0(n+1) for any 12 D < T: a DN pulse at start-up, where the band search leaves 12 D < 6T/7 at V_hi.} -400 -160 0 0 0.25 0.25 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=tap0}
C {devices/ipin.sym} -600 -260 0 0 {name=p2 lab=tap12}
C {devices/ipin.sym} -600 -220 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -800 -220 0 0 {name=p10 lab=arm}
C {devices/opin.sym} -600 -180 0 0 {name=p4 lab=up}
C {devices/opin.sym} -600 -140 0 0 {name=p5 lab=upb}
C {devices/opin.sym} -600 -100 0 0 {name=p6 lab=dn}
C {devices/opin.sym} -600 -60 0 0 {name=p7 lab=dnb}
C {devices/iopin.sym} -600 -20 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 20 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -30 0 0 {name=MPI0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l_MPI0_S lab=vdd}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l_MPI0_G lab=tap0}
C {devices/lab_pin.sym} 220 0 0 0 {name=l_MPI0_D lab=t0b}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l_MPI0_B lab=vdd}
T {input inverter: the tap load (1/2, L=0.15), same on tap0 and tap12; twice the first 0.5/1: its delay mismatch (area and its own delay) was most of the PFD's share of the static error's spread, sigma 12.91 -> 10.89 ps over the spur bench's 30 dies (run S's pump decks, sizes alone changed, 2026-12-22); 4x gave 10.53 for twice the tap load} 260 -90 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -30 0 0 {name=MNI0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -60 0 0 {name=l_MNI0_D lab=t0b}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l_MNI0_G lab=tap0}
C {devices/lab_pin.sym} 640 0 0 0 {name=l_MNI0_S lab=vss}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l_MNI0_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -30 0 0 {name=MPI12 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -60 0 0 {name=l_MPI12_S lab=vdd}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l_MPI12_G lab=tap12}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l_MPI12_D lab=t12b}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l_MPI12_B lab=vdd}
T {input inverter: the tap load (1/2), same as tap0} 1100 -90 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -30 0 0 {name=MNI12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l_MNI12_D lab=t12b}
C {devices/lab_pin.sym} 1440 -30 0 1 {name=l_MNI12_G lab=tap12}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l_MNI12_S lab=vss}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l_MNI12_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -30 0 0 {name=MPCU W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -60 0 0 {name=l_MPCU_S lab=vdd}
C {devices/lab_pin.sym} 1860 -30 0 1 {name=l_MPCU_G lab=t0b}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l_MPCU_D lab=cku}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l_MPCU_B lab=vdd}
T {clock buffer of the UP flop} 1940 -90 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -30 0 0 {name=MNCU W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -60 0 0 {name=l_MNCU_D lab=cku}
C {devices/lab_pin.sym} 2280 -30 0 1 {name=l_MNCU_G lab=t0b}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l_MNCU_S lab=vss}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l_MNCU_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 170 0 0 {name=MPCD W=2 L=0.17 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 140 0 0 {name=l_MPCD_S lab=vdd}
C {devices/lab_pin.sym} 180 170 0 1 {name=l_MPCD_G lab=t12b}
C {devices/lab_pin.sym} 220 200 0 0 {name=l_MPCD_D lab=ckd}
C {devices/lab_pin.sym} 220 170 0 0 {name=l_MPCD_B lab=vdd}
T {clock buffer of the DN flop; MPCD L=0.17 against MPCU's 0.15: ckd rises a few ps after cku, a skew that moves the static error toward 0 (pump bench 1.90 / 9.18 / 4.74 ps at tt / ss / ff against 12.17 / 15.78 / 13.16 with L=0.15; design runs of e6987e2, 2026-12-22/23); L=0.19 over-centred ss (-19.4 ps); review X5} 260 110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 170 0 0 {name=MNCD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 140 0 0 {name=l_MNCD_D lab=ckd}
C {devices/lab_pin.sym} 600 170 0 1 {name=l_MNCD_G lab=t12b}
C {devices/lab_pin.sym} 640 200 0 0 {name=l_MNCD_S lab=vss}
C {devices/lab_pin.sym} 640 170 0 0 {name=l_MNCD_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 170 0 0 {name=MPCE W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 140 0 0 {name=l_MPCE_S lab=vdd}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l_MPCE_G lab=t0b}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l_MPCE_D lab=cke}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l_MPCE_B lab=vdd}
T {clock buffer of the enable flop; mirrored by CX on t12b so t0b and t12b carry equal loads} 1100 110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 170 0 0 {name=MNCE W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l_MNCE_D lab=cke}
C {devices/lab_pin.sym} 1440 170 0 1 {name=l_MNCE_G lab=t0b}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l_MNCE_S lab=vss}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l_MNCE_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 170 0 0 {name=MPCX W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 140 0 0 {name=l_MPCX_S lab=vdd}
C {devices/lab_pin.sym} 1860 170 0 1 {name=l_MPCX_G lab=t12b}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l_MPCX_D lab=ckx}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l_MPCX_B lab=vdd}
T {dummy: balances CE on t12b} 1940 110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 170 0 0 {name=MNCX W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 140 0 0 {name=l_MNCX_D lab=ckx}
C {devices/lab_pin.sym} 2280 170 0 1 {name=l_MNCX_G lab=t12b}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l_MNCX_S lab=vss}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l_MNCX_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 370 0 0 {name=MP1u W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 340 0 0 {name=l_MP1u_S lab=vdd}
C {devices/lab_pin.sym} 1860 370 0 1 {name=l_MP1u_G lab=rstu}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l_MP1u_D lab=mu}
C {devices/lab_pin.sym} 1900 370 0 0 {name=l_MP1u_B lab=vdd}
T {flop u: precharge stack 1/1 (series), reset pull-down 0.5} 1940 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 370 0 0 {name=MP2u W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 340 0 0 {name=l_MP2u_S lab=mu2}
C {devices/lab_pin.sym} 2280 370 0 1 {name=l_MP2u_G lab=cku}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l_MP2u_D lab=xu}
C {devices/lab_pin.sym} 2320 370 0 0 {name=l_MP2u_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 570 0 0 {name=MN1u W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 540 0 0 {name=l_MN1u_D lab=xu}
C {devices/lab_pin.sym} 180 570 0 1 {name=l_MN1u_G lab=rstu}
C {devices/lab_pin.sym} 220 600 0 0 {name=l_MN1u_S lab=vss}
C {devices/lab_pin.sym} 220 570 0 0 {name=l_MN1u_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 570 0 0 {name=MP3u W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 540 0 0 {name=l_MP3u_S lab=vdd}
C {devices/lab_pin.sym} 600 570 0 1 {name=l_MP3u_G lab=xu}
C {devices/lab_pin.sym} 640 600 0 0 {name=l_MP3u_D lab=yu}
C {devices/lab_pin.sym} 640 570 0 0 {name=l_MP3u_B lab=vdd}
T {evaluate stack 1/1 and reset pull-up 2: fast reset of y} 680 510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 570 0 0 {name=MN2u W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 540 0 0 {name=l_MN2u_D lab=yu}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l_MN2u_G lab=cku}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l_MN2u_S lab=ku}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l_MN2u_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 570 0 0 {name=MN3u W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 540 0 0 {name=l_MN3u_D lab=ku}
C {devices/lab_pin.sym} 1440 570 0 1 {name=l_MN3u_G lab=xu}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l_MN3u_S lab=vss}
C {devices/lab_pin.sym} 1480 570 0 0 {name=l_MN3u_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 570 0 0 {name=MPQu W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 540 0 0 {name=l_MPQu_S lab=vdd}
C {devices/lab_pin.sym} 1860 570 0 1 {name=l_MPQu_G lab=yu}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l_MPQu_D lab=qu}
C {devices/lab_pin.sym} 1900 570 0 0 {name=l_MPQu_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 570 0 0 {name=MNQu W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 540 0 0 {name=l_MNQu_D lab=qu}
C {devices/lab_pin.sym} 2280 570 0 1 {name=l_MNQu_G lab=yu}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l_MNQu_S lab=vss}
C {devices/lab_pin.sym} 2320 570 0 0 {name=l_MNQu_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 770 0 0 {name=MP1d W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 740 0 0 {name=l_MP1d_S lab=vdd}
C {devices/lab_pin.sym} 180 770 0 1 {name=l_MP1d_G lab=rstd}
C {devices/lab_pin.sym} 220 800 0 0 {name=l_MP1d_D lab=md}
C {devices/lab_pin.sym} 220 770 0 0 {name=l_MP1d_B lab=vdd}
T {flop d: precharge stack 1/1 (series), reset pull-down 0.5} 260 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 770 0 0 {name=MP2d W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 740 0 0 {name=l_MP2d_S lab=md2}
C {devices/lab_pin.sym} 600 770 0 1 {name=l_MP2d_G lab=ckd}
C {devices/lab_pin.sym} 640 800 0 0 {name=l_MP2d_D lab=xd}
C {devices/lab_pin.sym} 640 770 0 0 {name=l_MP2d_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 770 0 0 {name=MN1d W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 740 0 0 {name=l_MN1d_D lab=xd}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l_MN1d_G lab=rstd}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l_MN1d_S lab=vss}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l_MN1d_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 770 0 0 {name=MP3d W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 740 0 0 {name=l_MP3d_S lab=vdd}
C {devices/lab_pin.sym} 1440 770 0 1 {name=l_MP3d_G lab=xd}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l_MP3d_D lab=yd}
C {devices/lab_pin.sym} 1480 770 0 0 {name=l_MP3d_B lab=vdd}
T {evaluate stack 1/1 and reset pull-up 2: fast reset of y} 1520 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 770 0 0 {name=MN2d W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 740 0 0 {name=l_MN2d_D lab=yd}
C {devices/lab_pin.sym} 1860 770 0 1 {name=l_MN2d_G lab=ckd}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l_MN2d_S lab=kd}
C {devices/lab_pin.sym} 1900 770 0 0 {name=l_MN2d_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 770 0 0 {name=MN3d W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 740 0 0 {name=l_MN3d_D lab=kd}
C {devices/lab_pin.sym} 2280 770 0 1 {name=l_MN3d_G lab=xd}
C {devices/lab_pin.sym} 2320 800 0 0 {name=l_MN3d_S lab=vss}
C {devices/lab_pin.sym} 2320 770 0 0 {name=l_MN3d_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 970 0 0 {name=MPQd W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 940 0 0 {name=l_MPQd_S lab=vdd}
C {devices/lab_pin.sym} 180 970 0 1 {name=l_MPQd_G lab=yd}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l_MPQd_D lab=qd}
C {devices/lab_pin.sym} 220 970 0 0 {name=l_MPQd_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 970 0 0 {name=MNQd W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 940 0 0 {name=l_MNQd_D lab=qd}
C {devices/lab_pin.sym} 600 970 0 1 {name=l_MNQd_G lab=yd}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l_MNQd_S lab=vss}
C {devices/lab_pin.sym} 640 970 0 0 {name=l_MNQd_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 970 0 0 {name=MP1e1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 940 0 0 {name=l_MP1e1_S lab=vdd}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l_MP1e1_G lab=ren1}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l_MP1e1_D lab=me1}
C {devices/lab_pin.sym} 1060 970 0 0 {name=l_MP1e1_B lab=vdd}
T {flop e1: precharge stack 1/1 (series), reset pull-down 0.5} 1100 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 970 0 0 {name=MP2e1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 940 0 0 {name=l_MP2e1_S lab=me1}
C {devices/lab_pin.sym} 1440 970 0 1 {name=l_MP2e1_G lab=cke}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l_MP2e1_D lab=xe1}
C {devices/lab_pin.sym} 1480 970 0 0 {name=l_MP2e1_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 970 0 0 {name=MN1e1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 940 0 0 {name=l_MN1e1_D lab=xe1}
C {devices/lab_pin.sym} 1860 970 0 1 {name=l_MN1e1_G lab=ren1}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l_MN1e1_S lab=vss}
C {devices/lab_pin.sym} 1900 970 0 0 {name=l_MN1e1_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 970 0 0 {name=MP3e1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 940 0 0 {name=l_MP3e1_S lab=vdd}
C {devices/lab_pin.sym} 2280 970 0 1 {name=l_MP3e1_G lab=xe1}
C {devices/lab_pin.sym} 2320 1000 0 0 {name=l_MP3e1_D lab=ye1}
C {devices/lab_pin.sym} 2320 970 0 0 {name=l_MP3e1_B lab=vdd}
T {evaluate stack 1/1 and reset pull-up 2: fast reset of y} 2360 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1170 0 0 {name=MN2e1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1140 0 0 {name=l_MN2e1_D lab=ye1}
C {devices/lab_pin.sym} 180 1170 0 1 {name=l_MN2e1_G lab=cke}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l_MN2e1_S lab=ke1}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l_MN2e1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 1170 0 0 {name=MN3e1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1140 0 0 {name=l_MN3e1_D lab=ke1}
C {devices/lab_pin.sym} 600 1170 0 1 {name=l_MN3e1_G lab=xe1}
C {devices/lab_pin.sym} 640 1200 0 0 {name=l_MN3e1_S lab=vss}
C {devices/lab_pin.sym} 640 1170 0 0 {name=l_MN3e1_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1170 0 0 {name=MPQe1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1140 0 0 {name=l_MPQe1_S lab=vdd}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l_MPQe1_G lab=ye1}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l_MPQe1_D lab=enu}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l_MPQe1_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1170 0 0 {name=MNQe1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1140 0 0 {name=l_MNQe1_D lab=enu}
C {devices/lab_pin.sym} 1440 1170 0 1 {name=l_MNQe1_G lab=ye1}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l_MNQe1_S lab=vss}
C {devices/lab_pin.sym} 1480 1170 0 0 {name=l_MNQe1_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1170 0 0 {name=MPKe1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1140 0 0 {name=l_MPKe1_S lab=vdd}
C {devices/lab_pin.sym} 1860 1170 0 1 {name=l_MPKe1_G lab=enu}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l_MPKe1_D lab=ye1}
C {devices/lab_pin.sym} 1900 1170 0 0 {name=l_MPKe1_B lab=vdd}
T {weak keeper (L=1): enable state held without a clock} 1940 1110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1170 0 0 {name=MNKe1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1140 0 0 {name=l_MNKe1_D lab=ye1}
C {devices/lab_pin.sym} 2280 1170 0 1 {name=l_MNKe1_G lab=enu}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l_MNKe1_S lab=vss}
C {devices/lab_pin.sym} 2320 1170 0 0 {name=l_MNKe1_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1570 0 0 {name=MPEN W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1540 0 0 {name=l_MPEN_S lab=vdd}
C {devices/lab_pin.sym} 1860 1570 0 1 {name=l_MPEN_G lab=en}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l_MPEN_D lab=ren1}
C {devices/lab_pin.sym} 1900 1570 0 0 {name=l_MPEN_B lab=vdd}
T {en = 0 clears the enable flop} 1940 1510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1570 0 0 {name=MNEN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1540 0 0 {name=l_MNEN_D lab=ren1}
C {devices/lab_pin.sym} 2280 1570 0 1 {name=l_MNEN_G lab=en}
C {devices/lab_pin.sym} 2320 1600 0 0 {name=l_MNEN_S lab=vss}
C {devices/lab_pin.sym} 2320 1570 0 0 {name=l_MNEN_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1770 0 0 {name=MPAUD W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1740 0 0 {name=l_MPAUD_S lab=vdd}
C {devices/lab_pin.sym} 1020 1770 0 1 {name=l_MPAUD_G lab=qu}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l_MPAUD_D lab=nud}
C {devices/lab_pin.sym} 1060 1770 0 0 {name=l_MPAUD_B lab=vdd}
T {AND of the flops (NAND + delay inverters + NAND with the enable)} 1100 1710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1770 0 0 {name=MPBUD W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1740 0 0 {name=l_MPBUD_S lab=vdd}
C {devices/lab_pin.sym} 1440 1770 0 1 {name=l_MPBUD_G lab=qd}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l_MPBUD_D lab=nud}
C {devices/lab_pin.sym} 1480 1770 0 0 {name=l_MPBUD_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1770 0 0 {name=MNAUD W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1740 0 0 {name=l_MNAUD_D lab=nud}
C {devices/lab_pin.sym} 1860 1770 0 1 {name=l_MNAUD_G lab=qu}
C {devices/lab_pin.sym} 1900 1800 0 0 {name=l_MNAUD_S lab=n_UD}
C {devices/lab_pin.sym} 1900 1770 0 0 {name=l_MNAUD_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1770 0 0 {name=MNBUD W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1740 0 0 {name=l_MNBUD_D lab=n_UD}
C {devices/lab_pin.sym} 2280 1770 0 1 {name=l_MNBUD_G lab=qd}
C {devices/lab_pin.sym} 2320 1800 0 0 {name=l_MNBUD_S lab=vss}
C {devices/lab_pin.sym} 2320 1770 0 0 {name=l_MNBUD_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1970 0 0 {name=MPARU W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1940 0 0 {name=l_MPARU_S lab=vdd}
C {devices/lab_pin.sym} 180 1970 0 1 {name=l_MPARU_G lab=nud}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l_MPARU_D lab=rstu}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l_MPARU_B lab=vdd}
T {reset of the UP flop: delayed AND or enu low} 260 1910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1970 0 0 {name=MPBRU W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1940 0 0 {name=l_MPBRU_S lab=vdd}
C {devices/lab_pin.sym} 600 1970 0 1 {name=l_MPBRU_G lab=enu}
C {devices/lab_pin.sym} 640 2000 0 0 {name=l_MPBRU_D lab=rstu}
C {devices/lab_pin.sym} 640 1970 0 0 {name=l_MPBRU_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1970 0 0 {name=MNARU W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1940 0 0 {name=l_MNARU_D lab=rstu}
C {devices/lab_pin.sym} 1020 1970 0 1 {name=l_MNARU_G lab=nud}
C {devices/lab_pin.sym} 1060 2000 0 0 {name=l_MNARU_S lab=n_RU}
C {devices/lab_pin.sym} 1060 1970 0 0 {name=l_MNARU_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1970 0 0 {name=MNBRU W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1940 0 0 {name=l_MNBRU_D lab=n_RU}
C {devices/lab_pin.sym} 1440 1970 0 1 {name=l_MNBRU_G lab=enu}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l_MNBRU_S lab=vss}
C {devices/lab_pin.sym} 1480 1970 0 0 {name=l_MNBRU_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1970 0 0 {name=MPARD W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1940 0 0 {name=l_MPARD_S lab=vdd}
C {devices/lab_pin.sym} 1860 1970 0 1 {name=l_MPARD_G lab=nud}
C {devices/lab_pin.sym} 1900 2000 0 0 {name=l_MPARD_D lab=rstd}
C {devices/lab_pin.sym} 1900 1970 0 0 {name=l_MPARD_B lab=vdd}
T {reset of the DN flop: delayed AND or enu low} 1940 1910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1970 0 0 {name=MPBRD W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1940 0 0 {name=l_MPBRD_S lab=vdd}
C {devices/lab_pin.sym} 2280 1970 0 1 {name=l_MPBRD_G lab=enu}
C {devices/lab_pin.sym} 2320 2000 0 0 {name=l_MPBRD_D lab=rstd}
C {devices/lab_pin.sym} 2320 1970 0 0 {name=l_MPBRD_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2170 0 0 {name=MNARD W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2140 0 0 {name=l_MNARD_D lab=rstd}
C {devices/lab_pin.sym} 180 2170 0 1 {name=l_MNARD_G lab=nud}
C {devices/lab_pin.sym} 220 2200 0 0 {name=l_MNARD_S lab=n_RD}
C {devices/lab_pin.sym} 220 2170 0 0 {name=l_MNARD_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 2170 0 0 {name=MNBRD W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2140 0 0 {name=l_MNBRD_D lab=n_RD}
C {devices/lab_pin.sym} 600 2170 0 1 {name=l_MNBRD_G lab=enu}
C {devices/lab_pin.sym} 640 2200 0 0 {name=l_MNBRD_S lab=vss}
C {devices/lab_pin.sym} 640 2170 0 0 {name=l_MNBRD_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2170 0 0 {name=MPO1u W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2140 0 0 {name=l_MPO1u_S lab=vdd}
C {devices/lab_pin.sym} 1020 2170 0 1 {name=l_MPO1u_G lab=qu}
C {devices/lab_pin.sym} 1060 2200 0 0 {name=l_MPO1u_D lab=qub}
C {devices/lab_pin.sym} 1060 2170 0 0 {name=l_MPO1u_B lab=vdd}
T {out: q -> inv -> inv (up); q -> pass gate -> inv (upb): equal delays} 1100 2110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2170 0 0 {name=MNO1u W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2140 0 0 {name=l_MNO1u_D lab=qub}
C {devices/lab_pin.sym} 1440 2170 0 1 {name=l_MNO1u_G lab=qu}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l_MNO1u_S lab=vss}
C {devices/lab_pin.sym} 1480 2170 0 0 {name=l_MNO1u_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 2170 0 0 {name=MPO2u W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 2140 0 0 {name=l_MPO2u_S lab=vdd}
C {devices/lab_pin.sym} 1860 2170 0 1 {name=l_MPO2u_G lab=qub}
C {devices/lab_pin.sym} 1900 2200 0 0 {name=l_MPO2u_D lab=up}
C {devices/lab_pin.sym} 1900 2170 0 0 {name=l_MPO2u_B lab=vdd}
T {driver Wn=3 Wp=0.42: fast fall, slow rise (PMOS switches: on fast, off slowly)} 1940 2110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2170 0 0 {name=MNO2u W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2140 0 0 {name=l_MNO2u_D lab=up}
C {devices/lab_pin.sym} 2280 2170 0 1 {name=l_MNO2u_G lab=qub}
C {devices/lab_pin.sym} 2320 2200 0 0 {name=l_MNO2u_S lab=vss}
C {devices/lab_pin.sym} 2320 2170 0 0 {name=l_MNO2u_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2370 0 0 {name=MNTOu W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2340 0 0 {name=l_MNTOu_D lab=qut}
C {devices/lab_pin.sym} 180 2370 0 1 {name=l_MNTOu_G lab=vdd}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l_MNTOu_S lab=qu}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l_MNTOu_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 2370 0 0 {name=MPTOu W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2340 0 0 {name=l_MPTOu_S lab=qu}
C {devices/lab_pin.sym} 600 2370 0 1 {name=l_MPTOu_G lab=vss}
C {devices/lab_pin.sym} 640 2400 0 0 {name=l_MPTOu_D lab=qut}
C {devices/lab_pin.sym} 640 2370 0 0 {name=l_MPTOu_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2370 0 0 {name=MPO3u W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2340 0 0 {name=l_MPO3u_S lab=vdd}
C {devices/lab_pin.sym} 1020 2370 0 1 {name=l_MPO3u_G lab=qut}
C {devices/lab_pin.sym} 1060 2400 0 0 {name=l_MPO3u_D lab=upb}
C {devices/lab_pin.sym} 1060 2370 0 0 {name=l_MPO3u_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2370 0 0 {name=MNO3u W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2340 0 0 {name=l_MNO3u_D lab=upb}
C {devices/lab_pin.sym} 1440 2370 0 1 {name=l_MNO3u_G lab=qut}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l_MNO3u_S lab=vss}
C {devices/lab_pin.sym} 1480 2370 0 0 {name=l_MNO3u_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 2370 0 0 {name=MPO1d W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 2340 0 0 {name=l_MPO1d_S lab=vdd}
C {devices/lab_pin.sym} 1860 2370 0 1 {name=l_MPO1d_G lab=qd}
C {devices/lab_pin.sym} 1900 2400 0 0 {name=l_MPO1d_D lab=qdb}
C {devices/lab_pin.sym} 1900 2370 0 0 {name=l_MPO1d_B lab=vdd}
T {out: q -> inv -> inv (dn); q -> pass gate -> inv (dnb): equal delays} 1940 2310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2370 0 0 {name=MNO1d W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2340 0 0 {name=l_MNO1d_D lab=qdb}
C {devices/lab_pin.sym} 2280 2370 0 1 {name=l_MNO1d_G lab=qd}
C {devices/lab_pin.sym} 2320 2400 0 0 {name=l_MNO1d_S lab=vss}
C {devices/lab_pin.sym} 2320 2370 0 0 {name=l_MNO1d_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2570 0 0 {name=MPO2d W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2540 0 0 {name=l_MPO2d_S lab=vdd}
C {devices/lab_pin.sym} 180 2570 0 1 {name=l_MPO2d_G lab=qdb}
C {devices/lab_pin.sym} 220 2600 0 0 {name=l_MPO2d_D lab=dn}
C {devices/lab_pin.sym} 220 2570 0 0 {name=l_MPO2d_B lab=vdd}
T {driver Wn=0.42 Wp=6: fast rise, slow fall (NMOS switches: on fast, off slowly)} 260 2510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2570 0 0 {name=MNO2d W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2540 0 0 {name=l_MNO2d_D lab=dn}
C {devices/lab_pin.sym} 600 2570 0 1 {name=l_MNO2d_G lab=qdb}
C {devices/lab_pin.sym} 640 2600 0 0 {name=l_MNO2d_S lab=vss}
C {devices/lab_pin.sym} 640 2570 0 0 {name=l_MNO2d_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2570 0 0 {name=MNTOd W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2540 0 0 {name=l_MNTOd_D lab=qdt}
C {devices/lab_pin.sym} 1020 2570 0 1 {name=l_MNTOd_G lab=vdd}
C {devices/lab_pin.sym} 1060 2600 0 0 {name=l_MNTOd_S lab=qd}
C {devices/lab_pin.sym} 1060 2570 0 0 {name=l_MNTOd_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2570 0 0 {name=MPTOd W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2540 0 0 {name=l_MPTOd_S lab=qd}
C {devices/lab_pin.sym} 1440 2570 0 1 {name=l_MPTOd_G lab=vss}
C {devices/lab_pin.sym} 1480 2600 0 0 {name=l_MPTOd_D lab=qdt}
C {devices/lab_pin.sym} 1480 2570 0 0 {name=l_MPTOd_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1880 2570 0 0 {name=MPO3d W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 2540 0 0 {name=l_MPO3d_S lab=vdd}
C {devices/lab_pin.sym} 1860 2570 0 1 {name=l_MPO3d_G lab=qdt}
C {devices/lab_pin.sym} 1900 2600 0 0 {name=l_MPO3d_D lab=dnb}
C {devices/lab_pin.sym} 1900 2570 0 0 {name=l_MPO3d_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2570 0 0 {name=MNO3d W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2540 0 0 {name=l_MNO3d_D lab=dnb}
C {devices/lab_pin.sym} 2280 2570 0 1 {name=l_MNO3d_G lab=qdt}
C {devices/lab_pin.sym} 2320 2600 0 0 {name=l_MNO3d_S lab=vss}
C {devices/lab_pin.sym} 2320 2570 0 0 {name=l_MNO3d_B lab=vss}
T {Arming (a missing reference edge): a flop sets on its clock edge only if the other input has not been high for longer than t_w (0.44-0.49 ns tt, 0.58-0.61 ss, 0.34-0.40 ff), or the other flop is set.} -400 2700 0 0 0.25 0.25 {}
T {A missing reference pulse leaves tap0 high: the unpaired tap12 edge (tap0 high since the last edge) and then the unpaired tap0 edge (tap12 high) are both ignored, and the pump stays off.} -400 2730 0 0 0.25 0.25 {}
T {Pairs compare as before while T/2 + t_w < 12 D < 1.5 T - t_w; the arming node settles long before the edge. A reference held high (tap0 low) is not caught: DN runs for the gap, as before.} -400 2760 0 0 0.25 0.25 {}
T {arm (from the controller, high once its check has found the loop locked): each t_w chain's second stage is a NAND with arm, so arm low holds t0d and t12d low: the arming stacks' pull-ups conduct and their disarm stacks are off, a plain PFD that compares every edge pair (acquisition from any 12 D, review X3).} -400 2790 0 0 0.25 0.25 {}
T {arm high: the chains and stacks as without the gate. Four devices; t0b, t12b and the flops' nodes carry the same loads as before.} -400 2820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2770 0 0 {name=MPW1_0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2740 0 0 {name=l_MPW1_0_S lab=vdd}
C {devices/lab_pin.sym} 180 2770 0 1 {name=l_MPW1_0_G lab=t0b}
C {devices/lab_pin.sym} 220 2800 0 0 {name=l_MPW1_0_D lab=t0x1}
C {devices/lab_pin.sym} 220 2770 0 0 {name=l_MPW1_0_B lab=vdd}
T {t_w chain: first inverter minimum size, 0.42/0.15: about 1 fF more on t0b beside the flops' clock buffers} 260 2710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2770 0 0 {name=MNW1_0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2740 0 0 {name=l_MNW1_0_D lab=t0x1}
C {devices/lab_pin.sym} 600 2770 0 1 {name=l_MNW1_0_G lab=t0b}
C {devices/lab_pin.sym} 640 2800 0 0 {name=l_MNW1_0_S lab=vss}
C {devices/lab_pin.sym} 640 2770 0 0 {name=l_MNW1_0_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2770 0 0 {name=MPW2_0 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2740 0 0 {name=l_MPW2_0_S lab=vdd}
C {devices/lab_pin.sym} 1020 2770 0 1 {name=l_MPW2_0_G lab=t0x1}
C {devices/lab_pin.sym} 1060 2800 0 0 {name=l_MPW2_0_D lab=t0x2}
C {devices/lab_pin.sym} 1060 2770 0 0 {name=l_MPW2_0_B lab=vdd}
T {slow stages: W=0.42 L=0.5 both devices set t_w, 0.34-0.61 ns over corners: longer than the other flop's set path (clock buffer, flop, quc/qdc), short against T/2} 1100 2710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2770 0 0 {name=MNW2_0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2740 0 0 {name=l_MNW2_0_D lab=t0x2}
C {devices/lab_pin.sym} 1440 2770 0 1 {name=l_MNW2_0_G lab=t0x1}
C {devices/lab_pin.sym} 1480 2800 0 0 {name=l_MNW2_0_S lab=t0n2}
C {devices/lab_pin.sym} 1480 2770 0 0 {name=l_MNW2_0_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 2770 0 0 {name=MPW3_0 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 2740 0 0 {name=l_MPW3_0_S lab=vdd}
C {devices/lab_pin.sym} 1860 2770 0 1 {name=l_MPW3_0_G lab=t0x2}
C {devices/lab_pin.sym} 1900 2800 0 0 {name=l_MPW3_0_D lab=t0d}
C {devices/lab_pin.sym} 1900 2770 0 0 {name=l_MPW3_0_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2770 0 0 {name=MNW3_0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2740 0 0 {name=l_MNW3_0_D lab=t0d}
C {devices/lab_pin.sym} 2280 2770 0 1 {name=l_MNW3_0_G lab=t0x2}
C {devices/lab_pin.sym} 2320 2800 0 0 {name=l_MNW3_0_S lab=vss}
C {devices/lab_pin.sym} 2320 2770 0 0 {name=l_MNW3_0_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2970 0 0 {name=MPW1_12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2940 0 0 {name=l_MPW1_12_S lab=vdd}
C {devices/lab_pin.sym} 180 2970 0 1 {name=l_MPW1_12_G lab=t12b}
C {devices/lab_pin.sym} 220 3000 0 0 {name=l_MPW1_12_D lab=t12x1}
C {devices/lab_pin.sym} 220 2970 0 0 {name=l_MPW1_12_B lab=vdd}
T {t_w chain, same as tap0's} 260 2910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2970 0 0 {name=MNW1_12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2940 0 0 {name=l_MNW1_12_D lab=t12x1}
C {devices/lab_pin.sym} 600 2970 0 1 {name=l_MNW1_12_G lab=t12b}
C {devices/lab_pin.sym} 640 3000 0 0 {name=l_MNW1_12_S lab=vss}
C {devices/lab_pin.sym} 640 2970 0 0 {name=l_MNW1_12_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2970 0 0 {name=MPW2_12 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2940 0 0 {name=l_MPW2_12_S lab=vdd}
C {devices/lab_pin.sym} 1020 2970 0 1 {name=l_MPW2_12_G lab=t12x1}
C {devices/lab_pin.sym} 1060 3000 0 0 {name=l_MPW2_12_D lab=t12x2}
C {devices/lab_pin.sym} 1060 2970 0 0 {name=l_MPW2_12_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2970 0 0 {name=MNW2_12 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2940 0 0 {name=l_MNW2_12_D lab=t12x2}
C {devices/lab_pin.sym} 1440 2970 0 1 {name=l_MNW2_12_G lab=t12x1}
C {devices/lab_pin.sym} 1480 3000 0 0 {name=l_MNW2_12_S lab=t12n2}
C {devices/lab_pin.sym} 1480 2970 0 0 {name=l_MNW2_12_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 2970 0 0 {name=MPW3_12 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 2940 0 0 {name=l_MPW3_12_S lab=vdd}
C {devices/lab_pin.sym} 1860 2970 0 1 {name=l_MPW3_12_G lab=t12x2}
C {devices/lab_pin.sym} 1900 3000 0 0 {name=l_MPW3_12_D lab=t12d}
C {devices/lab_pin.sym} 1900 2970 0 0 {name=l_MPW3_12_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2970 0 0 {name=MNW3_12 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2940 0 0 {name=l_MNW3_12_D lab=t12d}
C {devices/lab_pin.sym} 2280 2970 0 1 {name=l_MNW3_12_G lab=t12x2}
C {devices/lab_pin.sym} 2320 3000 0 0 {name=l_MNW3_12_S lab=vss}
C {devices/lab_pin.sym} 2320 2970 0 0 {name=l_MNW3_12_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 3170 0 0 {name=MPUa1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3140 0 0 {name=l_MPUa1_S lab=mu}
C {devices/lab_pin.sym} 180 3170 0 1 {name=l_MPUa1_G lab=t12d}
C {devices/lab_pin.sym} 220 3200 0 0 {name=l_MPUa1_D lab=mu2}
C {devices/lab_pin.sym} 220 3170 0 0 {name=l_MPUa1_B lab=vdd}
T {flop u arming, in series with the precharge stack: 1/0.15 on t12d, as wide as the stack so the precharge keeps its speed; 0.42 on qdc, which only holds it while DN is set} 260 3110 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 3170 0 0 {name=MPUa2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 3140 0 0 {name=l_MPUa2_S lab=mu}
C {devices/lab_pin.sym} 600 3170 0 1 {name=l_MPUa2_G lab=qdc}
C {devices/lab_pin.sym} 640 3200 0 0 {name=l_MPUa2_D lab=mu2}
C {devices/lab_pin.sym} 640 3170 0 0 {name=l_MPUa2_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3170 0 0 {name=MNUa1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 3140 0 0 {name=l_MNUa1_D lab=xu}
C {devices/lab_pin.sym} 1020 3170 0 1 {name=l_MNUa1_G lab=t12d}
C {devices/lab_pin.sym} 1060 3200 0 0 {name=l_MNUa1_S lab=au1}
C {devices/lab_pin.sym} 1060 3170 0 0 {name=l_MNUa1_B lab=vss}
T {flop u disarm stack 0.5/0.15, as the reset pull-down (0.42 on qdc, minimum: no edge rides on it): xu low while tap0 low (t0b), tap12 high past t_w, DN clear} 1100 3110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3170 0 0 {name=MNUa2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 3140 0 0 {name=l_MNUa2_D lab=au1}
C {devices/lab_pin.sym} 1440 3170 0 1 {name=l_MNUa2_G lab=qdc}
C {devices/lab_pin.sym} 1480 3200 0 0 {name=l_MNUa2_S lab=au2}
C {devices/lab_pin.sym} 1480 3170 0 0 {name=l_MNUa2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 3170 0 0 {name=MNUa3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 3140 0 0 {name=l_MNUa3_D lab=au2}
C {devices/lab_pin.sym} 1860 3170 0 1 {name=l_MNUa3_G lab=t0b}
C {devices/lab_pin.sym} 1900 3200 0 0 {name=l_MNUa3_S lab=vss}
C {devices/lab_pin.sym} 1900 3170 0 0 {name=l_MNUa3_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 3170 0 0 {name=MPDa1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 3140 0 0 {name=l_MPDa1_S lab=md}
C {devices/lab_pin.sym} 2280 3170 0 1 {name=l_MPDa1_G lab=t0d}
C {devices/lab_pin.sym} 2320 3200 0 0 {name=l_MPDa1_D lab=md2}
C {devices/lab_pin.sym} 2320 3170 0 0 {name=l_MPDa1_B lab=vdd}
T {flop d arming: the same with tap0 and tap12 exchanged} 2360 3110 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3370 0 0 {name=MPDa2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3340 0 0 {name=l_MPDa2_S lab=md}
C {devices/lab_pin.sym} 180 3370 0 1 {name=l_MPDa2_G lab=quc}
C {devices/lab_pin.sym} 220 3400 0 0 {name=l_MPDa2_D lab=md2}
C {devices/lab_pin.sym} 220 3370 0 0 {name=l_MPDa2_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 3370 0 0 {name=MNDa1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 3340 0 0 {name=l_MNDa1_D lab=xd}
C {devices/lab_pin.sym} 600 3370 0 1 {name=l_MNDa1_G lab=t0d}
C {devices/lab_pin.sym} 640 3400 0 0 {name=l_MNDa1_S lab=ad1}
C {devices/lab_pin.sym} 640 3370 0 0 {name=l_MNDa1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3370 0 0 {name=MNDa2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 3340 0 0 {name=l_MNDa2_D lab=ad1}
C {devices/lab_pin.sym} 1020 3370 0 1 {name=l_MNDa2_G lab=quc}
C {devices/lab_pin.sym} 1060 3400 0 0 {name=l_MNDa2_S lab=ad2}
C {devices/lab_pin.sym} 1060 3370 0 0 {name=l_MNDa2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3370 0 0 {name=MNDa3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 3340 0 0 {name=l_MNDa3_D lab=ad2}
C {devices/lab_pin.sym} 1440 3370 0 1 {name=l_MNDa3_G lab=t12b}
C {devices/lab_pin.sym} 1480 3400 0 0 {name=l_MNDa3_S lab=vss}
C {devices/lab_pin.sym} 1480 3370 0 0 {name=l_MNDa3_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 3570 0 0 {name=MPUc W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3540 0 0 {name=l_MPUc_S lab=vdd}
C {devices/lab_pin.sym} 180 3570 0 1 {name=l_MPUc_G lab=qu}
C {devices/lab_pin.sym} 220 3600 0 0 {name=l_MPUc_D lab=quc}
C {devices/lab_pin.sym} 220 3570 0 0 {name=l_MPUc_B lab=vdd}
T {quc, qdc = not qu, not qd for the other flop's arming: own inverters, so qu and qd carry equal loads and the pump's drive chains none} 260 3510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3570 0 0 {name=MNUc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 3540 0 0 {name=l_MNUc_D lab=quc}
C {devices/lab_pin.sym} 600 3570 0 1 {name=l_MNUc_G lab=qu}
C {devices/lab_pin.sym} 640 3600 0 0 {name=l_MNUc_S lab=vss}
C {devices/lab_pin.sym} 640 3570 0 0 {name=l_MNUc_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3570 0 0 {name=MPDc W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 3540 0 0 {name=l_MPDc_S lab=vdd}
C {devices/lab_pin.sym} 1020 3570 0 1 {name=l_MPDc_G lab=qd}
C {devices/lab_pin.sym} 1060 3600 0 0 {name=l_MPDc_D lab=qdc}
C {devices/lab_pin.sym} 1060 3570 0 0 {name=l_MPDc_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3570 0 0 {name=MNDc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 3540 0 0 {name=l_MNDc_D lab=qdc}
C {devices/lab_pin.sym} 1440 3570 0 1 {name=l_MNDc_G lab=qd}
C {devices/lab_pin.sym} 1480 3600 0 0 {name=l_MNDc_S lab=vss}
C {devices/lab_pin.sym} 1480 3570 0 0 {name=l_MNDc_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2720 2770 0 0 {name=MPWA_0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 2740 0 0 {name=l_MPWA_0_S lab=vdd}
C {devices/lab_pin.sym} 2700 2770 0 1 {name=l_MPWA_0_G lab=arm}
C {devices/lab_pin.sym} 2740 2800 0 0 {name=l_MPWA_0_D lab=t0x2}
C {devices/lab_pin.sym} 2740 2770 0 0 {name=l_MPWA_0_B lab=vdd}
T {arm gate: pull-up of t0x2 parallel to MPW2_0, minimum 0.42/0.15 (static; its drain is the only load it adds to t0x2)} 2780 2710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 2770 0 0 {name=MNWA_0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 2740 0 0 {name=l_MNWA_0_D lab=t0n2}
C {devices/lab_pin.sym} 3120 2770 0 1 {name=l_MNWA_0_G lab=arm}
C {devices/lab_pin.sym} 3160 2800 0 0 {name=l_MNWA_0_S lab=vss}
C {devices/lab_pin.sym} 3160 2770 0 0 {name=l_MNWA_0_B lab=vss}
T {arm gate: in series under MNW2_0, 1/0.15: about 1/8 of the 0.42/0.5 device's resistance; with arm high the chain's rising delay (t_w) grows 369 -> 380 ps at tt, 591 -> 630 at ss, 259 -> 266 at ff, and the flops' timing is unchanged (cell deck, design run of fe14357, 2026-12-22)} 3200 2740 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 2970 0 0 {name=MPWA_12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 2940 0 0 {name=l_MPWA_12_S lab=vdd}
C {devices/lab_pin.sym} 2700 2970 0 1 {name=l_MPWA_12_G lab=arm}
C {devices/lab_pin.sym} 2740 3000 0 0 {name=l_MPWA_12_D lab=t12x2}
C {devices/lab_pin.sym} 2740 2970 0 0 {name=l_MPWA_12_B lab=vdd}
T {arm gate: pull-up of t12x2 parallel to MPW2_12, minimum 0.42/0.15 (static; its drain is the only load it adds to t12x2)} 2780 2910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 2970 0 0 {name=MNWA_12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 2940 0 0 {name=l_MNWA_12_D lab=t12n2}
C {devices/lab_pin.sym} 3120 2970 0 1 {name=l_MNWA_12_G lab=arm}
C {devices/lab_pin.sym} 3160 3000 0 0 {name=l_MNWA_12_S lab=vss}
C {devices/lab_pin.sym} 3160 2970 0 0 {name=l_MNWA_12_B lab=vss}
T {arm gate: in series under MNW2_12, 1/0.15: about 1/8 of the 0.42/0.5 device's resistance; with arm high the chain's rising delay (t_w) grows 369 -> 380 ps at tt, 591 -> 630 at ss, 259 -> 266 at ff, and the flops' timing is unchanged (cell deck, design run of fe14357, 2026-12-22)} 3200 2940 0 0 0.18 0.18 {}
