* bands: stage delay D of the line against vctrl for the 8 bands, vctrl forced inside the lock window only.
* lctl (floor from biasgen ib1) drives line; every tap 0..12 carries the consumers' inputs it has at the top
* (spice/tripler.spice): one pi input, one PFD input and one tbuf. The reference reaches ibuf through 50 ohm
* with 100 ps edges. D = (falling edge of tap12 - the same edge at tap0) / 12, on the one rising edge of the
* reference into the settled line (no edge follows it). bands.sh fills in @...@ and writes the
* control block and adds two idle pumps for the clamp levels: only the points the rows need (each band 50 mV inside
* V_lo and V_hi; bands 0 and 7 at two more points).
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/line.spice
.param vc=0.85
Vdd  vdd 0 {vdd}
Vc   vctrl 0 {vc}
Vb2  b2 0 0
Vb1  b1 0 0
Vb0  b0 0 0
Ven  en 0 {vdd}
* reference: one rising edge of 100 ps at 0.5 ns, 50 ohm source
Vref refs 0 pulse(0 {vdd} 0.5n 100p 100p 100n 200n)
Rref refs ref 50
Vis  vdd is 0
xbg  en ibf nb2 nb3 nb4 vdd 0 biasgen
Vb234 vdd nb2 0
Rnb3 nb3 nb2 1
Rnb4 nb4 nb2 1
xlc  vctrl ibf vbn vbp is vdd 0 lctl
xln  ref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 vbn vbp b2 b1 b0 vdd 0 line
* every tap's consumers, as at the top: a pi input (dpi replica), a PFD input (dpfd replica), a tbuf whose
* outputs carry what a data tbuf's carry there (two sampler inputs, about 4 fF, on out; 4 fF on outb)
xdpi0 t0 vdd 0 dpi
xdpfd0 t0 vdd 0 dpfd
xtb0 t0 tbo0 tbb0 vdd 0 tbuf
ctbo0 tbo0 0 4f
ctbb0 tbb0 0 4f
xdpi1 t1 vdd 0 dpi
xdpfd1 t1 vdd 0 dpfd
xtb1 t1 tbo1 tbb1 vdd 0 tbuf
ctbo1 tbo1 0 4f
ctbb1 tbb1 0 4f
xdpi2 t2 vdd 0 dpi
xdpfd2 t2 vdd 0 dpfd
xtb2 t2 tbo2 tbb2 vdd 0 tbuf
ctbo2 tbo2 0 4f
ctbb2 tbb2 0 4f
xdpi3 t3 vdd 0 dpi
xdpfd3 t3 vdd 0 dpfd
xtb3 t3 tbo3 tbb3 vdd 0 tbuf
ctbo3 tbo3 0 4f
ctbb3 tbb3 0 4f
xdpi4 t4 vdd 0 dpi
xdpfd4 t4 vdd 0 dpfd
xtb4 t4 tbo4 tbb4 vdd 0 tbuf
ctbo4 tbo4 0 4f
ctbb4 tbb4 0 4f
xdpi5 t5 vdd 0 dpi
xdpfd5 t5 vdd 0 dpfd
xtb5 t5 tbo5 tbb5 vdd 0 tbuf
ctbo5 tbo5 0 4f
ctbb5 tbb5 0 4f
xdpi6 t6 vdd 0 dpi
xdpfd6 t6 vdd 0 dpfd
xtb6 t6 tbo6 tbb6 vdd 0 tbuf
ctbo6 tbo6 0 4f
ctbb6 tbb6 0 4f
xdpi7 t7 vdd 0 dpi
xdpfd7 t7 vdd 0 dpfd
xtb7 t7 tbo7 tbb7 vdd 0 tbuf
ctbo7 tbo7 0 4f
ctbb7 tbb7 0 4f
xdpi8 t8 vdd 0 dpi
xdpfd8 t8 vdd 0 dpfd
xtb8 t8 tbo8 tbb8 vdd 0 tbuf
ctbo8 tbo8 0 4f
ctbb8 tbb8 0 4f
xdpi9 t9 vdd 0 dpi
xdpfd9 t9 vdd 0 dpfd
xtb9 t9 tbo9 tbb9 vdd 0 tbuf
ctbo9 tbo9 0 4f
ctbb9 tbb9 0 4f
xdpi10 t10 vdd 0 dpi
xdpfd10 t10 vdd 0 dpfd
xtb10 t10 tbo10 tbb10 vdd 0 tbuf
ctbo10 tbo10 0 4f
ctbb10 tbb10 0 4f
xdpi11 t11 vdd 0 dpi
xdpfd11 t11 vdd 0 dpfd
xtb11 t11 tbo11 tbb11 vdd 0 tbuf
ctbo11 tbo11 0 4f
ctbb11 tbb11 0 4f
xdpi12 t12 vdd 0 dpi
xdpfd12 t12 vdd 0 dpfd
xtb12 t12 tbo12 tbb12 vdd 0 tbuf
ctbo12 tbo12 0 4f
ctbb12 tbb12 0 4f
.options method=trap klu
.control
set num_threads=1
@CONTROL@
.endc
.end
