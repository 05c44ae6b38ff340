// power_logic_tb: the controller's synthesised netlist (sky130_fd_sc_hd cells, the kit's functional models) in
// its locked state at a 250 MHz reference, for the power bench's switching activity.
`timescale 1ns / 1ps
//
// clk = ref/4 (62.5 MHz, 0.2 ns behind the reference, as div4) also clocks the register block (pclk = clk, as in
// the loop bench's wrapper). The system writes OVR (band BAND, codes 8, both overrides) while rst_n is low, then
// releases rst_n: the controller waits its clamp time, acquires, runs its check and enters LOCK. The plant is a
// locked line: the corrected taps read 1..5 low and 7..11 high on tap0 rising (tap 6 at T/2 reads high), the
// inverse on tap0 falling; tog toggles on each tap0 rising edge (ref/2); vctrl inside the window (vw_lo, vw_hi 0);
// the reference present; spdet off (cmp low). From lock's rise the nets' switching is written to power.vcd over
// N_CLK clk cycles, which hold LOCK's count to its supervising check and that check (MON) more than once.
// Prints "lock_ns = t" when lock rises and "vcd_ns = a b" for the dumped span; stops with "power_logic_tb: ..."
// when lock does not rise within T_MAX_NS or falls in the dumped span.
module power_logic_tb;
  parameter logic [2:0] BAND = 3'd3;
  parameter int N_CLK = 160;              // T_MON 64 + the window's 10 and its judgement, twice
  localparam real T = 4.0;                // 250 MHz reference, ns
  localparam real T_MAX_NS = 4000.0;

  logic        ref_clk = 1'b0, clk, rst_n = 1'b0, presetn = 1'b0;
  logic        ref_lost = 1'b0, vw_lo = 1'b0, vw_hi = 1'b0, cmp = 1'b0;
  logic [11:1] s_r = 11'b11111_1_00000, s_f = 11'b00000_0_11111;
  logic        tog = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0]  paddr = 6'd0;
  logic [31:0] pwdata = 32'd0;
  wire         cmp_clk, cmp_sel, chop, spdet_en, hold, hlo, pfd_en, arm, lock, lol, pready, pslverr;
  wire  [2:0]  band;
  wire  [3:0]  code0, code4, code8;
  wire  [31:0] prdata;

  tripler_ctrl dut (
    .clk, .rst_n, .ref_lost, .s_r, .s_f, .tog, .gs(1'b0), .vw_lo, .vw_hi, .cmp, .cmp_clk, .cmp_sel, .chop, .spdet_en, .band,
    .hold, .hlo, .pfd_en, .arm, .code0, .code4, .code8, .lock, .lol, .pclk(clk), .presetn, .psel, .penable, .pwrite,
    .paddr, .pwdata, .prdata, .pready, .pslverr);

  always #(T / 2.0) ref_clk = ~ref_clk;
  logic [1:0] divc = 2'd0;
  always @(posedge ref_clk) divc <= divc + 2'd1;
  assign #0.2 clk = divc[1];
  // tap0 rises about half a period after the reference's rising edge; the samplers' toggle flop follows it
  always @(negedge ref_clk) tog <= #0.3 ~tog;

  task automatic apb_write(input logic [5:0] a, input logic [31:0] d);
    @(negedge clk);
    psel = 1'b1; pwrite = 1'b1; paddr = a; pwdata = d;
    @(negedge clk);
    penable = 1'b1;
    @(negedge clk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  real t_lock = -1.0;
  bit  fell = 1'b0;
  always @(negedge lock) if (t_lock >= 0.0) fell = 1'b1;
  initial begin
    #20 presetn = 1'b1;
    apb_write(6'h08, {8'd0, 4'd8, 4'd8, 4'd8, 3'd0, 1'b1, 1'b0, BAND, 3'd0, 1'b1});   // OVR: band, codes 8
    #20 rst_n = 1'b1;
    fork
      wait (lock === 1'b1);
      begin #(T_MAX_NS); $display("power_logic_tb: lock did not rise within %0.0f ns", T_MAX_NS); $finish; end
    join_any
    disable fork;
    t_lock = $realtime;
    $display("lock_ns = %0.3f", t_lock);
    $dumpfile("power.vcd");
    $dumpvars(0, dut);
    repeat (N_CLK) @(posedge clk);
    #(T / 2.0);
    $dumpoff;
    if (fell || lock !== 1'b1 || lol !== 1'b0)
      $display("power_logic_tb: lock fell in the dumped span (lock %b, lol %b at the end)", lock, lol);
    $display("vcd_ns = %0.3f %0.3f", t_lock, $realtime);
    $finish;
  end
endmodule
