// line: the twelve-stage line in the phase domain. Its stage delay D (ps, as a voltage on d) against vctrl and
// the band, fitted per band to the line bench (benches/model.py): 1/D = a + g v + c v^2 inside V_lo..V_hi, and
// continued on the tangent of 1/D outside the window (floored, so a line far below V_lo is slow, not stopped).
// The stages see vctrl through lctl's bias lines (its diode nodes and vbn, vbp with the line's gates on them):
// two lags, taua dva/dt = vctrl - va and taub dvb/dt = va - vb, fitted to the lag bench; D follows vb.
`include "disciplines.vams"

module dline(vctrl, b2, b1, b0, d);
  input vctrl, b2, b1, b0;
  output d;
  electrical vctrl, b2, b1, b0, d, va, vb;
  parameter real vdd = 1.8;          // logic level of the band inputs
  parameter real vlo = 0.342;        // window of the fit (V)
  parameter real vhi = 1.33;
  parameter real a0 = 0, g0 = 0, c0 = 0, a1 = 0, g1 = 0, c1 = 0, a2 = 0, g2 = 0, c2 = 0, a3 = 0, g3 = 0, c3 = 0;
  parameter real a4 = 0, g4 = 0, c4 = 0, a5 = 0, g5 = 0, c5 = 0, a6 = 0, g6 = 0, c6 = 0, a7 = 0, g7 = 0, c7 = 0;
  parameter real rmin = 1.0e-4;      // 1/D floor (1/ps): at most 10 ns a stage
  parameter real taua = 0, taub = 0; // the bias lines' lags (s)
  integer band;
  real a, g, c, v, vx, r;
  analog begin
    band = 4 * (V(b2) > vdd / 2) + 2 * (V(b1) > vdd / 2) + (V(b0) > vdd / 2);
    case (band)
      0: begin a = a0; g = g0; c = c0; end
      1: begin a = a1; g = g1; c = c1; end
      2: begin a = a2; g = g2; c = c2; end
      3: begin a = a3; g = g3; c = c3; end
      4: begin a = a4; g = g4; c = c4; end
      5: begin a = a5; g = g5; c = c5; end
      6: begin a = a6; g = g6; c = c6; end
      default: begin a = a7; g = g7; c = c7; end
    endcase
    // the bias lines' lags (1 S conductances with taua, taub farads)
    I(va) <+ V(va) - V(vctrl) + ddt(taua * V(va));
    I(vb) <+ V(vb) - V(va) + ddt(taub * V(vb));
    v = V(vb);
    vx = min(max(v, vlo), vhi);
    // 1/D: the fitted quadratic inside the window, its tangent outside
    r = a + g * vx + c * vx * vx + (g + 2 * c * vx) * (v - vx);
    V(d) <+ 1.0 / max(r, rmin);
  end
endmodule
