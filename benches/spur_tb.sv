// spur_tb: the controller's start-up and trim search against one mismatch sample (run by benches/spur.py)
//
// The bench answers tripler_ctrl's ports as the analog top would at 200 MHz, tt:
//  - the line: corrected tap k is tap0 delayed by k D / 12; D follows hold (V_hi), hlo (V_lo) and the band
//    (D_hi = (0.40 + 0.055 b) T, D_lo = 2 D_hi: every band passes the search's test and its long-end trial, so
//    the search ends at band 7, as the transistor loop's does at tt); with pfd_en and neither clamp the loop
//    has D = T + e after 32 reference periods (e: the sample's static error);
//  - s_r, s_f: the corrected taps on tap0 rising and falling; tog: toggles on tap0 rising; vw_lo = vw_hi = 0;
//  - cmp: after each cmp_clk rising edge, from the sample's spacing at the present codes
//      e4 = tap_e4 + d4[code4] - d0[code0] + e/3,  e8 = tap_e8 + d8[code8] - d0[code0] + 2e/3,
//    and the detector's offsets in ps (where each decision flips, per chop state: spdet_offset):
//      cmp_sel 0: x = e8;          chop 0: cmp = x < off_s0c0 (p8 early);  chop 1: cmp = x > off_s0c1
//      cmp_sel 1: x = e4 - e8/2;   chop 0: cmp = x > off_s1c0 (p4 late);   chop 1: cmp = x < off_s1c1
// The sample's figures come from spur_tb_data.svh in the run folder (task load_sample).
// Prints "decision ..." for each strobe, then "codes = c0 c4 c8" and "lock_us = t" when lock rises, or
// "spur_tb: FAIL ..." when it does not within 60 us.
`timescale 1ns / 1ps
module spur_tb;
  localparam real T = 5.0;                 // reference period, ns
  real d0 [0:15], d4 [0:15], d8 [0:15];    // pi delay against code, ps
  real tap_e4, tap_e8, e_static;           // ps
  real off_s0c0, off_s0c1, off_s1c0, off_s1c1;  // ps
  `include "spur_tb_data.svh"

  logic ref_clk = 0, clk = 0, pclk = 0, rst_n = 0, presetn = 0;
  logic [11:1] s_r = '0, s_f = '0;
  logic tog = 0, cmp = 0;
  logic cmp_clk, cmp_sel, chop, spdet_en, hold, hlo, pfd_en, lock, lol, pready, pslverr;
  logic [2:0] band;
  logic [3:0] code0, code4, code8;
  logic [31:0] prdata;
  int n_dec = 0;
  real D;
  int locked_for = 0;

  tripler_ctrl dut (
    .clk(clk), .rst_n(rst_n), .ref_lost(1'b0), .s_r(s_r), .s_f(s_f), .tog(tog),
    .vw_lo(1'b0), .vw_hi(1'b0), .cmp(cmp), .cmp_clk(cmp_clk), .cmp_sel(cmp_sel), .chop(chop),
    .spdet_en(spdet_en), .band(band), .hold(hold), .hlo(hlo), .pfd_en(pfd_en),
    .code0(code0), .code4(code4), .code8(code8), .lock(lock), .lol(lol),
    .pclk(pclk), .presetn(presetn), .psel(1'b0), .penable(1'b0), .pwrite(1'b0),
    .paddr(6'd0), .pwdata(32'd0), .prdata(prdata), .pready(pready), .pslverr(pslverr));

  always #(T / 2) ref_clk = ~ref_clk;
  always @(posedge ref_clk) begin : div4
    static int n = 0;
    n = (n + 1) % 2;
    if (n == 0) clk = ~clk;
  end
  always #12.5 pclk = ~pclk;

  // the line's delay
  always @(posedge ref_clk) begin
    if (hold) begin D = (0.40 + 0.055 * band) * T; locked_for = 0; end
    else if (hlo) begin D = 2.0 * (0.40 + 0.055 * band) * T; locked_for = 0; end
    else if (pfd_en) begin
      if (locked_for < 32) locked_for++;
      if (locked_for == 32) D = T + e_static / 1000.0;
    end
  end

  function automatic logic tap_high(int k, real t_phase);
    // corrected tap k at t_phase (fraction of T after a tap0 rising edge): high in the first half period
    real ph;
    ph = t_phase - k * D / (12.0 * T);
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

  always @(posedge cmp_clk) begin
    real x;
    #1;
    if (cmp_sel == 1'b0) begin
      x = e8_now();
      cmp = chop ? (x > off_s0c1) : (x < off_s0c0);
    end else begin
      x = e4_now() - e8_now() / 2.0;
      cmp = chop ? (x < off_s1c1) : (x > off_s1c0);
    end
    n_dec++;
    $display("decision %0d t_us=%.3f sel=%0d chop=%0d codes=%0d %0d %0d x_ps=%.2f cmp=%0d",
             n_dec, $realtime / 1000.0, cmp_sel, chop, code0, code4, code8, x, cmp);
  end

  initial begin
    load_sample();
    D = 0.6 * T;
    #100 rst_n = 1; presetn = 1;
    fork
      begin
        @(posedge lock);
        #200;
        $display("codes = %0d %0d %0d", code0, code4, code8);
        $display("lock_us = %.3f", $realtime / 1000.0 - 0.2);
        $display("decisions = %0d", n_dec);
        $display("e4_ps = %.3f", e4_now());
        $display("e8_ps = %.3f", e8_now());
        $finish;
      end
      begin
        #60000;
        $display("spur_tb: FAIL lock did not rise within 60 us (band %0d, hold %0d, pfd_en %0d, %0d decisions)",
                 band, hold, pfd_en, n_dec);
        $finish;
      end
    join
  end
endmodule
