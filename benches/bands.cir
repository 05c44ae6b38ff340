* bands: stage delay D of the line against vctrl, one band, vctrl forced inside V_lo..V_hi only.
* lctl (floor from biasgen ib1) drives line; every tap 0..12 carries the consumers' inputs it has at the top
* (spice/tripler.spice): one pi input, one PFD input and one tbuf.
* D = (rising edge of tap12 - the same rising edge at tap0) / 12, second edge, 200 MHz reference; and the duty
* of tap0 (its high time after that edge over T, at vdd/2): the duty of taps 0, 4 and 8, which the output triples.
* bands.sh fills in @...@ and runs this once per band.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/line.spice
.param vc=0.85 bb2=@B2@ bb1=@B1@ bb0=@B0@
Vdd  vdd 0 {vdd}
Vc   vctrl 0 {vc}
Vb2  b2 0 {bb2*vdd}
Vb1  b1 0 {bb1*vdd}
Vb0  b0 0 {bb0*vdd}
Ven  en 0 {vdd}
Vref ref 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
Vis  vdd is 0
xbg  en ibf nb2 nb3 nb4 vdd 0 biasgen
Vb234 vdd nb2 0
Rnb3 nb3 nb2 1
Rnb4 nb4 nb2 1
xlc  vctrl ibf vbn vbp is vdd 0 lctl
xln  ref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 vbn vbp b2 b1 b0 vdd 0 line
* every tap's consumers, as at the top: a pi input (dpi replica), a PFD input (dpfd replica), a tbuf
xdpi0 t0 vdd 0 dpi
xdpfd0 t0 vdd 0 dpfd
xtb0 t0 tbo0 tbb0 vdd 0 tbuf
xdpi1 t1 vdd 0 dpi
xdpfd1 t1 vdd 0 dpfd
xtb1 t1 tbo1 tbb1 vdd 0 tbuf
xdpi2 t2 vdd 0 dpi
xdpfd2 t2 vdd 0 dpfd
xtb2 t2 tbo2 tbb2 vdd 0 tbuf
xdpi3 t3 vdd 0 dpi
xdpfd3 t3 vdd 0 dpfd
xtb3 t3 tbo3 tbb3 vdd 0 tbuf
xdpi4 t4 vdd 0 dpi
xdpfd4 t4 vdd 0 dpfd
xtb4 t4 tbo4 tbb4 vdd 0 tbuf
xdpi5 t5 vdd 0 dpi
xdpfd5 t5 vdd 0 dpfd
xtb5 t5 tbo5 tbb5 vdd 0 tbuf
xdpi6 t6 vdd 0 dpi
xdpfd6 t6 vdd 0 dpfd
xtb6 t6 tbo6 tbb6 vdd 0 tbuf
xdpi7 t7 vdd 0 dpi
xdpfd7 t7 vdd 0 dpfd
xtb7 t7 tbo7 tbb7 vdd 0 tbuf
xdpi8 t8 vdd 0 dpi
xdpfd8 t8 vdd 0 dpfd
xtb8 t8 tbo8 tbb8 vdd 0 tbuf
xdpi9 t9 vdd 0 dpi
xdpfd9 t9 vdd 0 dpfd
xtb9 t9 tbo9 tbb9 vdd 0 tbuf
xdpi10 t10 vdd 0 dpi
xdpfd10 t10 vdd 0 dpfd
xtb10 t10 tbo10 tbb10 vdd 0 tbuf
xdpi11 t11 vdd 0 dpi
xdpfd11 t11 vdd 0 dpfd
xtb11 t11 tbo11 tbb11 vdd 0 tbuf
xdpi12 t12 vdd 0 dpi
xdpfd12 t12 vdd 0 dpfd
xtb12 t12 tbo12 tbb12 vdd 0 tbuf
.options method=trap
.control
set num_threads=1
foreach v @VPTS@
  alter Vc dc = $v
  tran 40p @TSTOP@
  meas tran ta when v(t0)=@VTH@ rise=2
  meas tran tb when v(t12)=@VTH@ rise=2
  meas tran tf when v(t0)=@VTH@ fall=1 td=$&ta
  let dps = (tb - ta) / 12 * 1e12
  let isua = i(Vis)[0] * 1e6
  let duty = (tf - ta) / 5e-9 * 100
  echo "POINT $v $&dps $&isua $&duty"
end
.endc
.end
