* pi: delay against code, 16 pis (one a code) on the same two line taps; included by benches/pi.sh
* after the corner header, the cell netlist and .param tper (reference period), tedge (tap 20-80 %), cl.
* Taps: linear ramps of tedge (20-80 %) like the current-starved line's; b lags a by two stages (T/6).
.param tramp = {tedge/0.6}
.param td = 1n
Vdd vdd 0 {vdd}
Vdd8 vdd8 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
Va a 0 PULSE(0 {vdd} {td} {tramp} {tramp} {tper/2-tramp} {tper})
Vb b 0 PULSE(0 {vdd} {td+tper/6} {tramp} {tramp} {tper/2-tramp} {tper})
X0 a b lo lo lo lo y0 vdd vss pi
C0 y0 0 {cl}
X1 a b lo lo lo hi y1 vdd vss pi
C1 y1 0 {cl}
X2 a b lo lo hi lo y2 vdd vss pi
C2 y2 0 {cl}
X3 a b lo lo hi hi y3 vdd vss pi
C3 y3 0 {cl}
X4 a b lo hi lo lo y4 vdd vss pi
C4 y4 0 {cl}
X5 a b lo hi lo hi y5 vdd vss pi
C5 y5 0 {cl}
X6 a b lo hi hi lo y6 vdd vss pi
C6 y6 0 {cl}
X7 a b lo hi hi hi y7 vdd vss pi
C7 y7 0 {cl}
X8 a b hi lo lo lo y8 vdd8 vss pi
C8 y8 0 {cl}
X9 a b hi lo lo hi y9 vdd vss pi
C9 y9 0 {cl}
X10 a b hi lo hi lo y10 vdd vss pi
C10 y10 0 {cl}
X11 a b hi lo hi hi y11 vdd vss pi
C11 y11 0 {cl}
X12 a b hi hi lo lo y12 vdd vss pi
C12 y12 0 {cl}
X13 a b hi hi lo hi y13 vdd vss pi
C13 y13 0 {cl}
X14 a b hi hi hi lo y14 vdd vss pi
C14 y14 0 {cl}
X15 a b hi hi hi hi y15 vdd vss pi
C15 y15 0 {cl}
.options method=trap
.tran {tper/100} {td+5*tper}
.meas tran dr0 TRIG v(a) VAL={vdd/2} RISE=4 TARG v(y0) VAL={vdd/2} RISE=4
.meas tran df0 TRIG v(a) VAL={vdd/2} FALL=4 TARG v(y0) VAL={vdd/2} FALL=4
.meas tran dr1 TRIG v(a) VAL={vdd/2} RISE=4 TARG v(y1) VAL={vdd/2} RISE=4
.meas tran df1 TRIG v(a) VAL={vdd/2} FALL=4 TARG v(y1) VAL={vdd/2} FALL=4
.meas tran dr2 TRIG v(a) VAL={vdd/2} RISE=4 TARG v(y2) VAL={vdd/2} RISE=4
.meas tran df2 TRIG v(a) VAL={vdd/2} FALL=4 TARG v(y2) VAL={vdd/2} FALL=4
.meas tran dr3 TRIG v(a) VAL={vdd/2} RISE=4 TARG v(y3) VAL={vdd/2} RISE=4
.meas tran df3 TRIG v(a) VAL={vdd/2} FALL=4 TARG v(y3) VAL={vdd/2} FALL=4
.meas tran dr4 TRIG v(a) VAL={vdd/2} RISE=4 TARG v(y4) VAL={vdd/2} RISE=4
.meas tran df4 TRIG v(a) VAL={vdd/2} FALL=4 TARG v(y4) VAL={vdd/2} FALL=4
.meas tran dr5 TRIG v(a) VAL={vdd/2} RISE=4 TARG v(y5) VAL={vdd/2} RISE=4
.meas tran df5 TRIG v(a) VAL={vdd/2} FALL=4 TARG v(y5) VAL={vdd/2} FALL=4
.meas tran dr6 TRIG v(a) VAL={vdd/2} RISE=4 TARG v(y6) VAL={vdd/2} RISE=4
.meas tran df6 TRIG v(a) VAL={vdd/2} FALL=4 TARG v(y6) VAL={vdd/2} FALL=4
.meas tran dr7 TRIG v(a) VAL={vdd/2} RISE=4 TARG v(y7) VAL={vdd/2} RISE=4
.meas tran df7 TRIG v(a) VAL={vdd/2} FALL=4 TARG v(y7) VAL={vdd/2} FALL=4
.meas tran dr8 TRIG v(a) VAL={vdd/2} RISE=4 TARG v(y8) VAL={vdd/2} RISE=4
.meas tran df8 TRIG v(a) VAL={vdd/2} FALL=4 TARG v(y8) VAL={vdd/2} FALL=4
.meas tran dr9 TRIG v(a) VAL={vdd/2} RISE=4 TARG v(y9) VAL={vdd/2} RISE=4
.meas tran df9 TRIG v(a) VAL={vdd/2} FALL=4 TARG v(y9) VAL={vdd/2} FALL=4
.meas tran dr10 TRIG v(a) VAL={vdd/2} RISE=4 TARG v(y10) VAL={vdd/2} RISE=4
.meas tran df10 TRIG v(a) VAL={vdd/2} FALL=4 TARG v(y10) VAL={vdd/2} FALL=4
.meas tran dr11 TRIG v(a) VAL={vdd/2} RISE=4 TARG v(y11) VAL={vdd/2} RISE=4
.meas tran df11 TRIG v(a) VAL={vdd/2} FALL=4 TARG v(y11) VAL={vdd/2} FALL=4
.meas tran dr12 TRIG v(a) VAL={vdd/2} RISE=4 TARG v(y12) VAL={vdd/2} RISE=4
.meas tran df12 TRIG v(a) VAL={vdd/2} FALL=4 TARG v(y12) VAL={vdd/2} FALL=4
.meas tran dr13 TRIG v(a) VAL={vdd/2} RISE=4 TARG v(y13) VAL={vdd/2} RISE=4
.meas tran df13 TRIG v(a) VAL={vdd/2} FALL=4 TARG v(y13) VAL={vdd/2} FALL=4
.meas tran dr14 TRIG v(a) VAL={vdd/2} RISE=4 TARG v(y14) VAL={vdd/2} RISE=4
.meas tran df14 TRIG v(a) VAL={vdd/2} FALL=4 TARG v(y14) VAL={vdd/2} FALL=4
.meas tran dr15 TRIG v(a) VAL={vdd/2} RISE=4 TARG v(y15) VAL={vdd/2} RISE=4
.meas tran df15 TRIG v(a) VAL={vdd/2} FALL=4 TARG v(y15) VAL={vdd/2} FALL=4
.meas tran i8 AVG i(Vdd8) FROM={td+3*tper} TO={td+5*tper}
.meas tran tr8 TRIG v(y8) VAL={0.2*vdd} RISE=4 TARG v(y8) VAL={0.8*vdd} RISE=4
.control
set num_threads=1
run
.endc
.end
