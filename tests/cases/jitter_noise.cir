* Generator of tests/cases/jitter_noise_raw.txt (ngspice writes jitter_noise.raw; renamed): one kit nfet (W 2.5, L 0.3, the line's starving device) held at
* Vgs 1.0 V, Vds 0.9 V, and a 1 kohm resistor, their currents summed into a noiseless 1 ohm; .noise at 10 kHz,
* 100 kHz and 1 MHz with each device's part. Run in a folder holding the corner header that signoff writes
* (tt, 27 C) as header.spice: ngspice -D skywaterpdk -b jitter_noise.cir
.include header.spice
Vd1 d1 0 DC 0.9 AC 1
Vg1 g1 0 1.0
Vs1 s1 0 0
Vb1 b1 0 0
Xr1 d1 g1 s1 b1 sky130_fd_pr__nfet_01v8 L=0.3 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
F1 nsum 0 Vd1 1
Rk d2 0 1k
Vd2 d2x 0 0
Vk d2x d2 0
F2 nsum 0 Vk 1
Rsum nsum 0 1 noisy=0
.control
set num_threads=1
op
noise v(nsum) Vd1 dec 1 1e4 1e6 1
set filetype=ascii
setplot noise1
write jitter_noise.raw
.endc
.end
