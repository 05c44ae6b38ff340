// spdet: the spacing detector in the phase domain. Phases p0, p4, p8 leave the pis at t0 = pi(code0),
// t4 = 4 D + e4 + pi(code4), t8 = 8 D + e8 + pi(code8) (pi(code): the pi bench's delay against code; e4, e8:
// the line's own spacing errors). Each averager sees the XOR of two phases, high 2 min(f, 1 - f) of the time
// for a phase difference f T, scaled by lvl (the averagers' measured gain over the ideal vdd per unit of duty),
// and filters it with two poles (tau1, tau2: an averager is an RC ladder with no zero): A04, A48, A80 (volts).
// The comparator's input D: cmp_sel 0: 2 A80 - (A04 + A48); cmp_sel 1: A04 - A48. Its decision (sel s, chop c)
// flips where the true spacing error (e8 for sel 0, e4 = t4 - (t0 + t8)/2 for sel 1) is offsc ps, the
// transistor detector's offset in that state (averagers and comparator; model bench, decks spdet_avg and
// spdet_cmp): D less g_s offsc, g_0 = -6 vdd lvl / T, g_1 = 4 vdd lvl / T per ps. chop swaps the comparator's
// inputs (the sign); vos (V) adds after the swap. cmpi = vdd when the result is positive (latched by cmp_clk
// outside).
`include "disciplines.vams"

module spdet(d, tper, c0, c4, c8, sel, chop, cmpi);
  input d, tper, c0, c4, c8, sel, chop;
  output cmpi;
  electrical d, tper, c0, c4, c8, sel, chop, cmpi, x04, x48, x80, a04, a48, a80;
  parameter real vdd = 1.8;
  parameter real tau1 = 100e-9, tau2 = 30e-9;
  parameter real tps = 5000;         // the reference period (ps)
  parameter real vos = 0;            // comparator offset (V, at its inputs, after the chop swap)
  parameter real lvl = 1;            // averagers' gain over the ideal (vdd per unit of XOR duty)
  parameter real off00 = 0, off01 = 0, off10 = 0, off11 = 0;   // offset (ps of spacing error), sel s chop c: offsc
  parameter real e4 = 0, e8 = 0;     // spacing errors of taps 4 and 8 at code 8 (ps)
  parameter real pd0 = 0, pd1 = 0, pd2 = 0, pd3 = 0, pd4 = 0, pd5 = 0, pd6 = 0, pd7 = 0;
  parameter real pd8 = 0, pd9 = 0, pd10 = 0, pd11 = 0, pd12 = 0, pd13 = 0, pd14 = 0, pd15 = 0;
  parameter real w = 1e-4;           // soft sign of the comparator (V)
  real t0, t4, t8, tp, f04, f48, f80, s, u;
  real g04, g48, g80;
  integer n0, n4, n8, k;
  analog begin
    tp = tps;                      // the reference period: a parameter (a division by a node voltage fails in
                                   // ngspice's operating point with OpenVAF's model)
    n0 = V(c0); n4 = V(c4); n8 = V(c8);   // codes 0..15 as volts (rounded to the nearest integer)
    t0 = 0; t4 = 4 * V(d) + e4; t8 = 8 * V(d) + e8;
    case (n0)
      0: t0 = t0 + pd0; 1: t0 = t0 + pd1; 2: t0 = t0 + pd2; 3: t0 = t0 + pd3; 4: t0 = t0 + pd4; 5: t0 = t0 + pd5;
      6: t0 = t0 + pd6; 7: t0 = t0 + pd7; 8: t0 = t0 + pd8; 9: t0 = t0 + pd9; 10: t0 = t0 + pd10;
      11: t0 = t0 + pd11; 12: t0 = t0 + pd12; 13: t0 = t0 + pd13; 14: t0 = t0 + pd14; default: t0 = t0 + pd15;
    endcase
    case (n4)
      0: t4 = t4 + pd0; 1: t4 = t4 + pd1; 2: t4 = t4 + pd2; 3: t4 = t4 + pd3; 4: t4 = t4 + pd4; 5: t4 = t4 + pd5;
      6: t4 = t4 + pd6; 7: t4 = t4 + pd7; 8: t4 = t4 + pd8; 9: t4 = t4 + pd9; 10: t4 = t4 + pd10;
      11: t4 = t4 + pd11; 12: t4 = t4 + pd12; 13: t4 = t4 + pd13; 14: t4 = t4 + pd14; default: t4 = t4 + pd15;
    endcase
    case (n8)
      0: t8 = t8 + pd0; 1: t8 = t8 + pd1; 2: t8 = t8 + pd2; 3: t8 = t8 + pd3; 4: t8 = t8 + pd4; 5: t8 = t8 + pd5;
      6: t8 = t8 + pd6; 7: t8 = t8 + pd7; 8: t8 = t8 + pd8; 9: t8 = t8 + pd9; 10: t8 = t8 + pd10;
      11: t8 = t8 + pd11; 12: t8 = t8 + pd12; 13: t8 = t8 + pd13; 14: t8 = t8 + pd14; default: t8 = t8 + pd15;
    endcase
    // each XOR is high 2 min(g, 1 - g) of the time, g = (phase difference / T) mod 1
    g04 = (t4 - t0) / tp; g48 = (t8 - t4) / tp; g80 = (t0 - t8) / tp;
    for (k = 0; k < 3; k = k + 1) begin
      if (g04 < 0) g04 = g04 + 1; if (g04 >= 1) g04 = g04 - 1;
      if (g48 < 0) g48 = g48 + 1; if (g48 >= 1) g48 = g48 - 1;
      if (g80 < 0) g80 = g80 + 1; if (g80 >= 1) g80 = g80 - 1;
    end
    f04 = lvl * vdd * 2 * min(g04, 1 - g04);
    f48 = lvl * vdd * 2 * min(g48, 1 - g48);
    f80 = lvl * vdd * 2 * min(g80, 1 - g80);
    // averagers: two RC poles each
    I(x04) <+ ddt(tau1 * V(x04)) + V(x04) - f04;
    I(a04) <+ ddt(tau2 * V(a04)) + V(a04) - V(x04);
    I(x48) <+ ddt(tau1 * V(x48)) + V(x48) - f48;
    I(a48) <+ ddt(tau2 * V(a48)) + V(a48) - V(x48);
    I(x80) <+ ddt(tau1 * V(x80)) + V(x80) - f80;
    I(a80) <+ ddt(tau2 * V(a80)) + V(a80) - V(x80);
    // comparator input less the state's offset, swapped by chop, plus vos
    if (V(sel) > vdd / 2) begin
      s = V(a04) - V(a48);
      if (V(chop) > vdd / 2) s = s - 4 * vdd * lvl / tp * off11;
      else s = s - 4 * vdd * lvl / tp * off10;
    end else begin
      s = 2 * V(a80) - (V(a04) + V(a48));
      if (V(chop) > vdd / 2) s = s + 6 * vdd * lvl / tp * off01;
      else s = s + 6 * vdd * lvl / tp * off00;
    end
    if (V(chop) > vdd / 2) s = -s;
    u = s + vos;
    V(cmpi) <+ vdd / 2 * (1 + tanh(u / w));
  end
endmodule
