v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dpfd: the input load of one PFD input on a line tap that has no real PFD (R6: every tap carries the same load)} -400 -260 0 0 0.3 0.3 {}
T {MN1/MP1 (1/2): the same devices as the PFD's input inverter on tap0 and tap12 (cells/pfd.sch: MNI0/MPI0), so the tap sees the same gate and Miller load} -400 -220 0 0 0.2 0.2 {}
T {MN2/MP2 (2/4): the gate load the PFD's input inverter drives, its two clock buffers of 1/2 (cells/pfd.sch: MNCU/MPCU and MNCE/MPCE on t0b, MNCD/MPCD and MNCX/MPCX on t12b), so the replica's output carries the same gate load as the real input inverter's (not yet compared in a run)} -400 -190 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -60 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 -20 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 lab=ab}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l6 lab=ab}
C {devices/lab_pin.sym} 20 60 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 90 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l9 lab=ab}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l12 lab=abb}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 60 0 0 {name=l13 lab=ab}
C {devices/lab_pin.sym} 220 30 0 0 {name=l14 lab=abb}
C {devices/lab_pin.sym} 220 60 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 90 0 0 {name=l16 lab=vss}
