// reset_tb: tripler_ctrl's outputs after reset: none unknown or floating, reset values as specified
`timescale 1ns / 1ps
//
// A: power-on reset with no clock at all (rst_n and presetn X -> 0): outputs known and at reset values.
// B: clocks running, resets released, a quiet line (inputs low): outputs known on every clk edge for
//    400 cycles, and prdata/pslverr known on a read of every address.
// C: ref_lost high with the clock stopped: outputs known, hold forced, PFD off, lol set.
// D: a second controller whose resets are low from time 0 with no edge (as a d_cosim run may drive them)
//    and whose clocks run: outputs known and at reset values after 8 clk cycles.
module reset_tb;
  logic        clk = 0, rst_n = 1'bx, ref_lost = 0;
  logic [11:1] s_r = '0, s_f = '0;
  logic        tog = 0, gs = 0, vw_lo = 0, vw_hi = 0, cmp = 0;
  logic        cmp_clk, cmp_sel, chop, spdet_en, hold, hlo, pfd_en, arm, lock, lol;
  logic [2:0]  band;
  logic [3:0]  code0, code4, code8;
  logic        pclk = 0, presetn = 1'bx, psel = 0, penable = 0, pwrite = 0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic        pready, pslverr;

  tripler_ctrl dut (.*);

  logic        d_cmp_clk, d_cmp_sel, d_chop, d_spdet_en, d_hold, d_hlo, d_pfd_en, d_arm, d_lock, d_lol;
  logic        d_pready, d_pslverr;
  logic [2:0]  d_band;
  logic [3:0]  d_code0, d_code4, d_code8;
  logic [31:0] d_prdata;
  tripler_ctrl dut_level (
    .clk, .rst_n(1'b0), .ref_lost(1'b0), .s_r, .s_f, .tog, .gs, .vw_lo, .vw_hi, .cmp, .cmp_clk(d_cmp_clk),
    .cmp_sel(d_cmp_sel), .chop(d_chop), .spdet_en(d_spdet_en), .band(d_band), .hold(d_hold), .hlo(d_hlo),
    .pfd_en(d_pfd_en), .arm(d_arm), .code0(d_code0), .code4(d_code4), .code8(d_code8), .lock(d_lock), .lol(d_lol),
    .pclk, .presetn(1'b0), .psel, .penable, .pwrite, .paddr, .pwdata, .prdata(d_prdata), .pready(d_pready),
    .pslverr(d_pslverr));

  int checks = 0, failures = 0;
  bit run_clk = 0;
  initial forever begin #12.5; if (run_clk) clk = ~clk; end     // 40 MHz
  initial forever begin #10;   if (run_clk) pclk = ~pclk; end   // 50 MHz

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("#   FAIL %s (t = %0.1f ns)", what, $realtime);
    end
  endtask
  task automatic outputs_known(input string when);
    // a reduction XOR is X when any bit is X or Z
    check((^{cmp_clk, cmp_sel, chop, spdet_en, band, hold, hlo, pfd_en, arm, code0, code4, code8, lock, lol, prdata,
             pready, pslverr}) !== 1'bx, {"outputs known: ", when});
  endtask
  task automatic reset_values(input string when);
    check(hold === 1'b1 && hlo === 1'b0 && pfd_en === 1'b0 && arm === 1'b0 && lock === 1'b0 && spdet_en === 1'b0
          && cmp_clk === 1'b0 && code0 === 4'd8 && code4 === 4'd8 && code8 === 4'd8 && pready === 1'b1
          && pslverr === 1'b0, {"reset values: ", when});
  endtask

  initial begin
    // A
    #1 rst_n = 1'b0; presetn = 1'b0;
    #5;
    outputs_known("power-on reset, no clock");
    reset_values("power-on reset, no clock");
    check(lol === 1'b0, "lol low after power-on reset");
    // B
    run_clk = 1;
    repeat (8) @(posedge clk);
    #1;
    // D
    check((^{d_cmp_clk, d_cmp_sel, d_chop, d_spdet_en, d_band, d_hold, d_hlo, d_pfd_en, d_arm, d_code0, d_code4, d_code8,
             d_lock, d_lol, d_prdata, d_pready, d_pslverr}) !== 1'bx, "outputs known: reset level from time 0");
    check(d_hold === 1'b1 && d_hlo === 1'b0 && d_pfd_en === 1'b0 && d_arm === 1'b0 && d_lock === 1'b0
          && d_spdet_en === 1'b0
          && d_cmp_clk === 1'b0 && d_code0 === 4'd8 && d_code4 === 4'd8 && d_code8 === 4'd8 && d_lol === 1'b0,
          "reset values: reset level from time 0");
    #100;
    presetn = 1'b1;
    #30 rst_n = 1'b1;
    repeat (400) begin
      @(posedge clk); #1;
      outputs_known("running after release");
    end
    for (int a = 0; a < 64; a += 2) begin
      @(posedge pclk); psel <= 1; paddr <= a[5:0]; penable <= 0;
      @(posedge pclk); penable <= 1;
      @(negedge pclk);
      check((^{prdata, pslverr, pready}) !== 1'bx,
            $sformatf("read of 0x%02h known (%h %b %b)", a, prdata, pslverr, pready));
      @(posedge pclk); psel <= 0; penable <= 0;
    end
    // C
    run_clk = 0;
    #50 ref_lost = 1'b1;
    #5;
    outputs_known("ref_lost, clock stopped");
    reset_values("ref_lost, clock stopped");
    check(lol === 1'b1, "lol set by ref_lost");
    $display("reset_checks = %0d", checks);
    $display("reset_failures = %0d", failures);
    $finish;
  end
endmodule
