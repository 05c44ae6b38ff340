// filter: the phase detector, pump and loop capacitor in the phase domain. Once a reference cycle the error of
// tap12(n) against tap0(n+1), e = 12 D - T_n - e0 (ps; e > 0: UP; e0 the pump bench's static error, where its
// drift is zero), is held (strobe smp), and a
// charge q(vctrl) e is put on C during the pump window (strobe chg, width tw): C dV/dt = q e / tw. So each
// cycle the line's delay error falls by beta = 12 dD/dv q / C. q(v) = q0 + q1 v + q2 v^2 (v held to the window),
// the charge per ps of phase error, and C from the pump bench. hold and hlo clamp vctrl to V_hi and V_lo (the pump's clamps).
`include "disciplines.vams"

module filt(d, tper, smp, chg, en, hold, hlo, vctrl);
  input d, tper, smp, chg, en, hold, hlo;
  inout vctrl;
  electrical d, tper, smp, chg, en, hold, hlo, vctrl, eh;
  parameter real vdd = 1.8;          // logic level of the strobes and controls
  parameter real c = 1.27e-12;       // capacitance on vctrl (F)
  parameter real q0 = 0, q1 = 0, q2 = 0;   // pump charge per ps of phase error (C/ps) = q0 + q1 v + q2 v^2
  parameter real tw = 200e-12;       // width of the pump window (s), equal to the chg strobe's
  parameter real e0 = 0;             // static phase error (ps): the skew of zero drift in the pump bench
  parameter real emax = 4000;        // the PFD's linear range (ps)
  parameter real vhi = 1.33, vlo = 0.342;
  parameter real gclamp = 1e-3;      // the clamps' conductance (S)
  parameter real tsmp = 10e-12;      // time constant of the held error while smp is high
  real e, q, on, vx;
  analog begin
    // held phase error eh (ps, as a volt): tracks e while smp is high
    e = 12 * V(d) - V(tper) - e0;
    e = min(max(e, -emax), emax);
    I(eh) <+ ddt(tsmp * V(eh)) + (V(eh) - e) * (V(smp) > vdd / 2) + 1e-9 * V(eh);
    vx = min(max(V(vctrl), vlo), vhi);
    q = q0 + q1 * vx + q2 * vx * vx;
    on = V(chg) / vdd * (V(en) > vdd / 2);      // the window's area is tw exactly
    I(vctrl) <+ c * ddt(V(vctrl)) - q * V(eh) / tw * on
              + gclamp * (V(vctrl) - vhi) * (V(hold) > vdd / 2) + gclamp * (V(vctrl) - vlo) * (V(hlo) > vdd / 2);
  end
endmodule
