// loop_ctrl: the controller (rtl/tripler_ctrl.sv) for the loop bench's d_cosim, with one input vector and one
// output vector, started as after a restart with the band and code overrides (OVR: band BAND, codes 8, so no
// trim) at one of two points of its sequence:
//   START = 0: in ACQ, hold and hlo released and the PFD enabled, its wait T_ACQ (a parameter here: the bench
//              starts the transistor loop near lock, vctrl preset by .ic), then CHECK on the transistor taps;
//   START = 1: in ACQH, hold on (vctrl at V_hi), T_ACQH clk cycles of its clamp wait left, then ACQ with the
//              controller's own T_ACQ and CHECK: an acquisition from the hold clamp.
// From time 0 the outputs hold the start's values while an edge of rst_n and presetn resets every flop
// (asynchronous assert); when the bench's rst_n rises the sequencer's state, wait, band, clamps, PFD enable,
// the overrides taken and the two reset synchronisers' flops are forced to the start and released at once
// (each flop keeps the value until its next clk edge, when the logic takes over), and so are the outputs. The
// register block idles with its reset values. Each change of the sequencer's state is written with its time
// (ns) to ctrl_states.txt in the run folder.
`timescale 1ns / 1ps
module loop_ctrl #(
  parameter logic [2:0] BAND   = 3'd7,
  parameter logic [8:0] T_ACQ  = 9'd64,
  parameter logic [8:0] T_ACQH = 9'd2,
  parameter bit         START  = 1'b0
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
  tripler_ctrl #(.T_ACQ(T_ACQ)) u_ctrl (
    .clk, .rst_n, .ref_lost, .s_r, .s_f, .tog, .gs, .vw_lo, .vw_hi, .cmp, .cmp_clk, .cmp_sel, .chop,
    .spdet_en, .band, .hold, .hlo, .pfd_en, .arm, .code0, .code4, .code8, .lock, .lol,
    .pclk(clk), .presetn(rst_n), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(6'd0), .pwdata(32'd0),
    .prdata, .pready, .pslverr);
  assign dout = {cmp_clk, cmp_sel, chop, spdet_en, band, hold, hlo, pfd_en, arm, code0, code4, code8, lock, lol};

  integer fst;
  initial fst = $fopen("ctrl_states.txt", "w");
  always @(u_ctrl.st) begin
    $fdisplay(fst, "%0.3f %0d", $realtime, u_ctrl.st);
    $fflush(fst);
  end

  initial begin
    // the outputs at the start's values from time 0 (band BAND, codes 8; PFD off, arm low; hold on for START = 1);
    // arm stays low (its reset value) until the controller's check passes
    force dout = {4'b0000, BAND, START, 3'b000, 4'd8, 4'd8, 4'd8, 2'b00};
    // an edge of the resets at time 0, whatever the bridge's first value: every flop resets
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
    force u_ctrl.st = START ? u_ctrl.S_ACQH : u_ctrl.S_ACQ;
    force u_ctrl.tmr = START ? T_ACQH : T_ACQ;
    force u_ctrl.pfd_en = !START;
    force u_ctrl.hold = START;
    force u_ctrl.waiting = 1'b1;
    force u_ctrl.fresh = 1'b0;
    force u_ctrl.cap_band_en = 1'b1;
    force u_ctrl.cap_code_en = 1'b1;
    force u_ctrl.band = BAND;
    force u_ctrl.hlo = 1'b0;
    release u_ctrl.u_rst.q;
    release u_ctrl.u_rst.meta;
    release u_ctrl.u_por.q;
    release u_ctrl.u_por.meta;
    release u_ctrl.st;
    release u_ctrl.tmr;
    release u_ctrl.waiting;
    release u_ctrl.fresh;
    release u_ctrl.cap_band_en;
    release u_ctrl.cap_code_en;
    release u_ctrl.band;
    release u_ctrl.hold;
    release u_ctrl.hlo;
    release u_ctrl.pfd_en;
    release dout;
  end
endmodule
