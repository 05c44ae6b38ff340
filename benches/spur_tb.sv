// spur_tb: the controller's whole start-up and trim search against one mismatch sample (run by benches/spur.py)
//
// tripler_ctrl runs from reset release to lock at reset values (no register write: the waits come from the band
// the search keeps, DWAIT.AUTO; no override), its ports answered as the analog top would at the reference period
// T_NS of spur_tb_data.svh:
//  - the line: corrected tap k is tap0 delayed by k D / 12. Under hold (V_hi) band b gives D = (0.40 + 0.055 b) T
//    for b <= BAND_PICK and 0.95 T above it (12 D(V_hi) >= 6T/7 fails the search), so the search ends at BAND_PICK,
//    the band the rule picks on the sample's own line; under hlo (V_lo) D = 1.25 T (the long end reaches past T at
//    the first trial); with pfd_en and neither clamp D = T + e after 32 reference periods (e: the static error);
//  - s_r, s_f: the corrected taps on tap0 rising and falling; tog toggles on tap0 rising; vw_lo = vw_hi = 0;
//  - the spacing detector: three averagers A04, A48, A80, each two cascaded lags (the sample's poles TAU1, TAU2)
//    driven by U_k(chop) + G x its phase difference's error, e4 for A04, e8 - e4 for A48, -e8 for A80 (U_k: the
//    averager's measured level at nominal spacing in that chop state, so its own offset settles as it does),
//    all three at 0 V while spdet_en is low; the phases' errors at the present codes
//      e4 = tap_e4 + d4[code4] - d0[code0] + e/3,  e8 = tap_e8 + d8[code8] - d0[code0] + 2e/3;
//    the comparator's input D = 2 A80 - A04 - A48 (cmp_sel 0) or A04 - A48 (cmp_sel 1), read at each cmp_clk
//    rising edge against TH(sel, chop), the D at which the settled decision flips (the sample's measured
//    offset): cmp = (D > TH) xor chop (chop 0: sel 0 says p8 early, sel 1 p4 late).
// The averagers advance at every clk edge, exactly for the drive held over the cycle before it (codes, select and
// chop change on clk), so a decision taken before they settle carries the error it would on silicon.
// Prints a "decision ..." line for each strobe (the spacing x_ps the decision saw and x_set_ps it would see
// settled), then start_us (reset release to lock), band, codes, moves (the pis whose trim needed pi 0, 0-2) and
// trim_fail (the last two read from STATUS over APB), decisions, settle_err_max_ps and
// settle_flips (decisions whose answer differs from the settled one); or "spur_tb: FAIL ..." without lock in 80 us.
`timescale 1ns / 1ps
module spur_tb;
  real T_NS;                               // reference period, ns
  int  BAND_PICK;
  real d0 [0:15], d4 [0:15], d8 [0:15];    // pi delay against code, ps
  real tap_e4, tap_e8, e_static;           // ps
  real G, TAU1, TAU2;                      // V/ps of phase difference; ns
  real U04 [0:1], U48 [0:1], U80 [0:1];    // V, per chop state
  real TH [0:3];                           // V of D, index 2 sel + chop
  `include "spur_tb_data.svh"

  logic ref_clk = 0, clk = 0, pclk = 0, rst_n = 0, presetn = 0;
  logic [11:1] s_r = '0, s_f = '0;
  logic tog = 0, cmp = 0;
  logic cmp_clk, cmp_sel, chop, spdet_en, hold, hlo, pfd_en, arm, lock, lol, pready, pslverr;
  logic [2:0] band;
  logic [3:0] code0, code4, code8;
  logic [31:0] prdata;
  logic psel = 0, penable = 0, pwrite = 0;
  logic [5:0] paddr = '0;
  logic [31:0] pwdata = '0;
  int n_dec = 0, n_flip = 0;
  real D, t_rel, err_max = 0.0;
  int locked_for = 0;
  // averagers: first and second lag of each
  real y1 [0:2], y2 [0:2];
  real t_last = 0.0;

  tripler_ctrl dut (
    .clk(clk), .rst_n(rst_n), .ref_lost(1'b0), .s_r(s_r), .s_f(s_f), .tog(tog), .gs(1'b0),
    .vw_lo(1'b0), .vw_hi(1'b0), .cmp(cmp), .cmp_clk(cmp_clk), .cmp_sel(cmp_sel), .chop(chop),
    .spdet_en(spdet_en), .band(band), .hold(hold), .hlo(hlo), .pfd_en(pfd_en), .arm(arm),
    .code0(code0), .code4(code4), .code8(code8), .lock(lock), .lol(lol),
    .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr));

  initial begin
    load_sample();
    forever #(T_NS / 2) ref_clk = ~ref_clk;
  end
  always @(posedge ref_clk) begin : div4
    static int n = 0;
    n = (n + 1) % 2;
    if (n == 0) clk = ~clk;
  end
  always #12.5 pclk = ~pclk;

  // the line's delay
  always @(posedge ref_clk) begin
    if (hold) begin
      D = (band <= BAND_PICK) ? (0.40 + 0.055 * band) * T_NS : 0.95 * T_NS;
      locked_for = 0;
    end else if (hlo) begin D = 1.25 * T_NS; locked_for = 0; end
    else if (pfd_en) begin
      if (locked_for < 32) locked_for++;
      if (locked_for == 32) D = T_NS + e_static / 1000.0;
    end
  end

  function automatic logic tap_high(int k, real t_phase);
    // corrected tap k at t_phase (fraction of T after a tap0 rising edge): high in the first half period
    real ph;
    ph = t_phase - k * D / (12.0 * T_NS);
    ph = ph - $floor(ph);
    return ph < 0.5;
  endfunction

  always @(posedge ref_clk) begin
    tog <= ~tog;
    for (int k = 1; k <= 11; k++) s_r[k] <= tap_high(k, 1e-6);
  end
  always @(negedge ref_clk)
    for (int k = 1; k <= 11; k++) s_f[k] <= tap_high(k, 0.5 + 1e-6);

  function automatic real e4_now();
    return tap_e4 + d4[code4] - d0[code0] + e_static / 3.0;
  endfunction
  function automatic real e8_now();
    return tap_e8 + d8[code8] - d0[code0] + 2.0 * e_static / 3.0;
  endfunction

  // the averagers' drive (V) at the present codes and chop
  function automatic real drive(int k);
    int c;
    c = chop ? 1 : 0;
    case (k)
      0: return U04[c] + G * e4_now();
      1: return U48[c] + G * (e8_now() - e4_now());
      default: return U80[c] - G * e8_now();
    endcase
  endfunction

  // D of the averagers' present state, and the settled D at the present codes (both for cmp_sel)
  function automatic real d_in(real a04, real a48, real a80);
    return cmp_sel ? (a04 - a48) : (2.0 * a80 - a04 - a48);
  endfunction
  function automatic real gain_s();                 // V of D per ps of the decision's spacing error
    return cmp_sel ? 2.0 * G : -3.0 * G;
  endfunction
  function automatic real x_true();                 // that spacing error: e4 - e8/2 (sel 1) or e8 (sel 0)
    return cmp_sel ? (e4_now() - e8_now() / 2.0) : e8_now();
  endfunction

  // two cascaded lags, exact for the drive held since the last update (codes, chop change on clk edges only)
  task automatic advance();
    real dt, a1, a2, x;
    dt = $realtime - t_last;
    t_last = $realtime;
    a1 = $exp(-dt / TAU1);
    a2 = $exp(-dt / TAU2);
    for (int k = 0; k < 3; k++) begin
      if (!spdet_en) begin y1[k] = 0.0; y2[k] = 0.0; end
      else begin
        x = drive(k);
        y2[k] = x + (y2[k] - x) * a2 + (y1[k] - x) * TAU1 / (TAU1 - TAU2) * (a1 - a2);
        y1[k] = x + (y1[k] - x) * a1;
      end
    end
  endtask
  always @(posedge clk) advance();                  // before the edge's updates take effect (NBA)

  always @(posedge cmp_clk) begin
    real dv, dset, th, x, xs;
    logic cset;
    int i;
    #0.001;
    advance();
    i = 2 * (cmp_sel ? 1 : 0) + (chop ? 1 : 0);
    th = TH[i];
    dv = d_in(y2[0], y2[1], y2[2]);
    dset = d_in(drive(0), drive(1), drive(2));
    cmp = (dv > th) ^ chop;
    cset = (dset > th) ^ chop;
    x = x_true() + (dv - dset) / gain_s();          // the spacing error the decision saw
    xs = x_true();
    if (cmp != cset) n_flip++;
    if (x - xs > err_max) err_max = x - xs;
    if (xs - x > err_max) err_max = xs - x;
    n_dec++;
    $display("decision %0d t_us=%.3f sel=%0d chop=%0d codes=%0d %0d %0d x_ps=%.3f x_set_ps=%.3f cmp=%0d settled=%0d",
             n_dec, ($realtime - t_rel) / 1000.0, cmp_sel, chop, code0, code4, code8, x, xs, cmp, cset);
  end

  initial begin
    #20 presetn = 1;
    #(100 - $realtime) rst_n = 1;
    t_rel = $realtime;
    fork
      begin
        real t_lock;
        logic [31:0] st;
        @(posedge lock);
        t_lock = $realtime;
        #200;                                         // STATUS through its synchronisers, then an APB read
        @(negedge pclk) begin psel = 1; paddr = 6'h10; end
        @(posedge pclk) st = prdata;
        @(negedge pclk) psel = 0;
        $display("start_us = %.4f", (t_lock - t_rel) / 1000.0);
        $display("band = %0d", band);
        $display("codes = %0d %0d %0d", code0, code4, code8);
        $display("status_codes = %0d %0d %0d", st[19:16], st[23:20], st[27:24]);
        $display("moves = %0d", st[15:14]);
        $display("trim_fail = %0d", st[11]);
        $display("decisions = %0d", n_dec);
        $display("settle_err_max_ps = %.3f", err_max);
        $display("settle_flips = %0d", n_flip);
        $display("e4_ps = %.3f", e4_now());
        $display("e8_ps = %.3f", e8_now());
        $finish;
      end
      begin
        #80000;
        $display("spur_tb: FAIL lock did not rise within 80 us (band %0d, hold %0d, pfd_en %0d, %0d decisions)",
                 band, hold, pfd_en, n_dec);
        $finish;
      end
    join
  end
endmodule
