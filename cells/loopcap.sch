v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loopcap: the DLL loop capacitor on vctrl} -400 -300 0 0 0.4 0.4 {}
T {One MIM capacitor, top plate (c0) on vctrl, bottom plate (c1, the larger parasitic) on vss.} -400 -250 0 0 0.25 0.25 {}
T {beta = K_DL I_cp / C = k G T / C at lock; 25x25 um (1.27 pF at tt); the loop integration may resize it to put beta in 0.15-0.265.} -400 -220 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -90 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l_C1_c0 lab=vctrl}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l_C1_c1 lab=vss}
T {W=L=25 um: 1.27 pF tt, 1.42 ss, 1.12 ff (capm deck, 1 uA ramp); with k = 1/2 and the line K_DL 3.315 ns/V and Is 133 uA at lock (benches/kdl.sh, tt): beta = 0.17 by arithmetic} 260 -150 0 0 0.18 0.18 {}
