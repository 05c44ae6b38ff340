// power_ctrl: the controller (rtl/tripler_ctrl.sv) for the power bench's d_cosim, started in its locked state.
// The same vectors as benches/loop_ctrl.sv (top.py's bridges). From time 0 the outputs hold band BAND, codes 8,
// hold, hlo and the PFD off, spdet off, lock and lol low, while an edge of rst_n and presetn resets every flop
// (codes 8, spdet off: tc_trim's reset). When the bench's rst_n rises the sequencer is forced into LOCK as after a
// check that passed with the code override (trim done or skipped: spdet off): lock_q 1, trimmed, the band and code
// overrides taken, hold and hlo 0, pfd_en 1, arm 1 (the PFD's arming on), T_MON cycles to the next supervising check, the reset synchronisers
// released and the taps' synchroniser holding the locked pattern (tap0 rising 1..5 low, 7..11 high; falling the
// inverse; vctrl inside the window). Everything is released at once: from the next clk edge the logic runs on its
// own, and its fast check (every clk cycle in LOCK) clears lock and sets lol if the transistor taps or vwin
// disagree. gapdet's flops come out of the operating point in either state, so its output may change once as the
// first edges run through the line: the gap flag's two flops are held clear for the first GAP_HOLD clk cycles (the
// bench's settling, before its averaged periods) and then run on their own, a later change of gs clearing lock.
// Each change of the sequencer's state is written with its time (ns) to ctrl_states.txt.
`timescale 1ns / 1ps
module power_ctrl #(
  parameter logic [2:0] BAND = 3'd7,
  parameter integer     GAP_HOLD = 2      // clk cycles (8 reference periods) with the gap flag held clear
) (
  input  logic [29:0] din,   // {clk, rst_n, ref_lost, s_r[11:1], s_f[11:1], tog, vw_lo, vw_hi, cmp, gs}
  output logic [24:0] dout   // {cmp_clk, cmp_sel, chop, spdet_en, band[2:0], hold, hlo, pfd_en, arm, code0,
                             //  code4, code8, lock, lol}
);
  logic        clk, rst_n, ref_lost, tog, vw_lo, vw_hi, cmp, gs;
  logic [11:1] s_r, s_f;
  assign {clk, rst_n, ref_lost, s_r, s_f, tog, vw_lo, vw_hi, cmp, gs} = din;
  logic        cmp_clk, cmp_sel, chop, spdet_en, hold, hlo, pfd_en, arm, lock, lol, pready, pslverr;
  logic [2:0]  band;
  logic [3:0]  code0, code4, code8;
  logic [31:0] prdata;
  tripler_ctrl u_ctrl (
    .clk, .rst_n, .ref_lost, .s_r, .s_f, .tog, .gs, .vw_lo, .vw_hi, .cmp, .cmp_clk, .cmp_sel, .chop,
    .spdet_en, .band, .hold, .hlo, .pfd_en, .arm, .code0, .code4, .code8, .lock, .lol,
    .pclk(clk), .presetn(rst_n), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(6'd0), .pwdata(32'd0),
    .prdata, .pready, .pslverr);
  assign dout = {cmp_clk, cmp_sel, chop, spdet_en, band, hold, hlo, pfd_en, arm, code0, code4, code8, lock, lol};

  // the taps' synchroniser word {s_r[11:1], s_f[11:1], vw_bad} in lock (taps 6, at T/2, are not checked)
  localparam logic [22:0] LOCKED = {5'b11111, 1'b1, 5'b00000, 5'b00000, 1'b0, 5'b11111, 1'b0};

  integer fst;
  initial fst = $fopen("ctrl_states.txt", "w");
  always @(u_ctrl.st) begin
    $fdisplay(fst, "%0.3f %0d", $realtime, u_ctrl.st);
    $fflush(fst);
  end

  initial begin
    force dout = {4'b0000, BAND, 4'b0000, 4'd8, 4'd8, 4'd8, 2'b00};
    force u_ctrl.rst_n = 1'b1;
    force u_ctrl.presetn = 1'b1;
    #0;
    force u_ctrl.rst_n = 1'b0;
    force u_ctrl.presetn = 1'b0;
    #0;
    release u_ctrl.rst_n;
    release u_ctrl.presetn;
    wait (rst_n === 1'b1);
    force u_ctrl.u_rst.q = 1'b1;
    force u_ctrl.u_rst.meta = 1'b1;
    force u_ctrl.u_por.q = 1'b1;
    force u_ctrl.u_por.meta = 1'b1;
    force u_ctrl.u_sync_taps.q = LOCKED;
    force u_ctrl.u_sync_taps.meta = LOCKED;
    force u_ctrl.st = u_ctrl.S_LOCK;
    force u_ctrl.tmr = 9'd64;            // T_MON
    force u_ctrl.lock_q = 1'b1;
    force u_ctrl.trimmed = 1'b1;
    force u_ctrl.pfd_en = 1'b1;
    force u_ctrl.arm = 1'b1;
    force u_ctrl.hold = 1'b0;
    force u_ctrl.hlo = 1'b0;
    force u_ctrl.fresh = 1'b0;
    force u_ctrl.cap_band_en = 1'b1;
    force u_ctrl.cap_code_en = 1'b1;
    force u_ctrl.band = BAND;
    release u_ctrl.u_rst.q;
    release u_ctrl.u_rst.meta;
    release u_ctrl.u_por.q;
    release u_ctrl.u_por.meta;
    release u_ctrl.u_sync_taps.q;
    release u_ctrl.u_sync_taps.meta;
    release u_ctrl.st;
    release u_ctrl.tmr;
    release u_ctrl.lock_q;
    release u_ctrl.trimmed;
    release u_ctrl.pfd_en;
    release u_ctrl.arm;
    release u_ctrl.hold;
    release u_ctrl.hlo;
    release u_ctrl.fresh;
    release u_ctrl.cap_band_en;
    release u_ctrl.cap_code_en;
    release u_ctrl.band;
    release dout;
    force u_ctrl.gap_r = 1'b0;
    force u_ctrl.gap_f = 1'b0;
    repeat (GAP_HOLD) @(posedge clk);
    release u_ctrl.gap_r;
    release u_ctrl.gap_f;
  end
endmodule
