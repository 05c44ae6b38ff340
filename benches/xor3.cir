* xor3 + obuf: per-input delay and skew of xor3, output duty of xor3 and obuf, obuf edge and power.
* Included by benches/xor3.sh after the corner header, the cell netlists and .param tper tedge cload.
* p0, p4, p8: the three pi outputs, 50 % duty at f_ref, T/3 apart, edges of tedge (20-80 %) like a pi output.
.param tramp = {tedge/0.6}
.param td = 1n
Vdd vdd 0 {vdd}
Vddx vddx 0 {vdd}
Vddo vddo 0 {vdd}
Vss vss 0 0
Vp0 p0 0 PULSE(0 {vdd} {td} {tramp} {tramp} {tper/2-tramp} {tper})
Vp4 p4 0 PULSE(0 {vdd} {td+tper/3} {tramp} {tramp} {tper/2-tramp} {tper})
Vp8 p8 0 PULSE(0 {vdd} {td+2*tper/3} {tramp} {tramp} {tper/2-tramp} {tper})
XX p0 p4 p8 y vddx vss xor3
XO y out vddo vss obuf
Cl out 0 {cload}
.options method=trap
.tran {tper/300} {td+6*tper}
.meas tran yr10 WHEN v(y)={vdd/2} RISE=10
.meas tran yf10 WHEN v(y)={vdd/2} FALL=10
.meas tran or10 WHEN v(out)={vdd/2} RISE=10
.meas tran of10 WHEN v(out)={vdd/2} FALL=10
.meas tran yr11 WHEN v(y)={vdd/2} RISE=11
.meas tran yf11 WHEN v(y)={vdd/2} FALL=11
.meas tran or11 WHEN v(out)={vdd/2} RISE=11
.meas tran of11 WHEN v(out)={vdd/2} FALL=11
.meas tran yr12 WHEN v(y)={vdd/2} RISE=12
.meas tran yf12 WHEN v(y)={vdd/2} FALL=12
.meas tran or12 WHEN v(out)={vdd/2} RISE=12
.meas tran of12 WHEN v(out)={vdd/2} FALL=12
.meas tran yr13 WHEN v(y)={vdd/2} RISE=13
.meas tran yf13 WHEN v(y)={vdd/2} FALL=13
.meas tran or13 WHEN v(out)={vdd/2} RISE=13
.meas tran of13 WHEN v(out)={vdd/2} FALL=13
.meas tran yr14 WHEN v(y)={vdd/2} RISE=14
.meas tran yf14 WHEN v(y)={vdd/2} FALL=14
.meas tran or14 WHEN v(out)={vdd/2} RISE=14
.meas tran of14 WHEN v(out)={vdd/2} FALL=14
.meas tran yr15 WHEN v(y)={vdd/2} RISE=15
.meas tran yf15 WHEN v(y)={vdd/2} FALL=15
.meas tran or15 WHEN v(out)={vdd/2} RISE=15
.meas tran of15 WHEN v(out)={vdd/2} FALL=15
.meas tran otr TRIG v(out) VAL={0.2*vdd} RISE=12 TARG v(out) VAL={0.8*vdd} RISE=12
.meas tran otf TRIG v(out) VAL={0.8*vdd} FALL=12 TARG v(out) VAL={0.2*vdd} FALL=12
.meas tran ytr TRIG v(y) VAL={0.2*vdd} RISE=12 TARG v(y) VAL={0.8*vdd} RISE=12
.meas tran ytf TRIG v(y) VAL={0.8*vdd} FALL=12 TARG v(y) VAL={0.2*vdd} FALL=12
.meas tran ix AVG i(Vddx) FROM={td+3*tper} TO={td+6*tper}
.meas tran io AVG i(Vddo) FROM={td+3*tper} TO={td+6*tper}
.control
set num_threads=1
run
.endc
.end
