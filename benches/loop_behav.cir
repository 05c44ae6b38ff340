* aleph-tripler: the loop closed on behavioural blocks (the first closure, before transistors).
* Line: 13 behavioural current-starved inverting stages whose current rises with vctrl.
* PFD: XSPICE flip-flops clocked by tap0 (UP) and tap12 (DN), reset through a 200 ps AND, enabled on a tap0
* edge. Pump: a B-source of +-Is (k = 1) into the loop capacitor; hold pulls vctrl to V_hi.
.param T=5n duty=0.5 vdd=1.8 vlo=0.35 vhi=1.35 cl=1.25p
.param tr=50p

Vdd vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} 1n {tr} {tr} {duty*T-tr} {T})
Vhold hold 0 PWL(0 {vdd} 200n {vdd} 200.1n 0)
Ven en 0 PWL(0 0 200n 0 200.1n {vdd})

* current-starved stage: the stage's current Is(vctrl) = Ifl + G (vctrl - V_lo) charges or discharges 20 fF,
* and a steep B-source inverter regenerates it: D = C (vdd/2) / Is, inverting like the transistor dcell.
* beta = K_DL Icp / C = (D G / Is) Is / C = G T / C = 50 uA/V x 5 ns / 1.25 pF = 0.20.
.param cst=20f ifl=10u g=50u
Bis is 0 V = {ifl} + {g} * max(v(vctrl) - {vlo}, 0)
.subckt bstage in out is vdd
Bx x 0 I = v(is) * ( (1 + tanh(20*(v(in) - 0.9)))/2 * tanh(max(v(x), 0)/0.05)
+ - (1 - tanh(20*(v(in) - 0.9)))/2 * tanh(max(1.8 - v(x), 0)/0.05) )
Cx x 0 {cst}
Bo out 0 V = 0.9 * (1 + tanh(25 * (v(x) - 0.9)))
.ends
X0 ref tap0 is vdd bstage
X1 tap0 tap1 is vdd bstage
X2 tap1 tap2 is vdd bstage
X3 tap2 tap3 is vdd bstage
X4 tap3 tap4 is vdd bstage
X5 tap4 tap5 is vdd bstage
X6 tap5 tap6 is vdd bstage
X7 tap6 tap7 is vdd bstage
X8 tap7 tap8 is vdd bstage
X9 tap8 tap9 is vdd bstage
X10 tap9 tap10 is vdd bstage
X11 tap10 tap11 is vdd bstage
X12 tap11 tap12 is vdd bstage

* phase detector
Aadc [tap0 tap12 en] [dt0 dt12 den] adc1
.model adc1 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
Aone one pull1
.model pull1 d_pullup(load=0)
Aen den dt0 nul nul ensync nensync dff1
Aup one dt0 nul rst up nup dff1
Adn one dt12 nul rst dn ndn dff1
.model dff1 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
Anul nul pull0
.model pull0 d_pulldown(load=0)
Aand [up dn] both and1
.model and1 d_and(rise_delay=200e-12 fall_delay=1e-12)
Aor [both nensync] rst or1
.model or1 d_or(rise_delay=1e-12 fall_delay=1e-12)
Adac [up dn] [upa dna] dac1
.model dac1 dac_bridge(out_low=0 out_high=1.8 t_rise=20e-12 t_fall=20e-12)

* pump, loop capacitor, hold clamp
Bcp 0 vctrl I = v(is) * (v(upa) - v(dna)) / {vdd}
Cl vctrl 0 {cl}
Bhold vctrl 0 I = (v(hold) / {vdd}) * (v(vctrl) - {vhi}) / 1k
.ic v(vctrl)=1.35

.options method=trap
.control
set num_threads=1
tran 5p 1200n 0 20p
* line delay after lock, in two halves (tap0 -> tap6 -> tap12, each about T/2, so each pairs unambiguously)
meas tran ta when v(tap0)=0.9 rise=1 td=1100n
meas tran tb when v(tap6)=0.9 rise=1 td=$&ta
meas tran tc when v(tap12)=0.9 rise=1 td=$&tb
meas tran vctrl_lock find v(vctrl) at=1190n
let err = abs(tc - ta - 5n) * 1e12
echo "behav_static_error_ps = $&err"
echo "behav_vctrl_lock_v = $&vctrl_lock"
.endc
.end
