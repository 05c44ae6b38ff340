// loop_ctrl: the controller (rtl/tripler_ctrl.sv) for the loop bench's d_cosim, with one input vector and one
// output vector, preset at the start of acquisition. The bench starts the transistor loop near lock (vctrl
// preset by .ic, refdet's timer empty), so the controller starts where acquisition begins after a start with the
// band override: in ACQ with its wait full (T_ACQ, 64 clk cycles, longer than the run), the band set, hold and
// hlo released and the PFD enabled (the PFD itself arms on the next tap0 rising edge). From time 0 the outputs
// are held at those values while an edge of rst_n and presetn resets every flop (asynchronous assert); when the
// bench's rst_n rises, the sequencer's state, wait, band, clamps and PFD enable and the two reset synchronisers'
// flops are forced to the preset and released at once (each flop keeps the value until its next clk edge, when
// the logic takes over), and so are the outputs. The register block idles with its reset values (trim on, no
// override, no auto-restart).
`timescale 1ns / 1ps
module loop_ctrl #(
  parameter logic [2:0] BAND = 3'd7
) (
  input  logic [28:0] din,   // {clk, rst_n, ref_lost, s_r[11:1], s_f[11:1], tog, vw_lo, vw_hi, cmp}
  output logic [23:0] dout   // {cmp_clk, cmp_sel, chop, spdet_en, band[2:0], hold, hlo, pfd_en, code0, code4,
                             //  code8, lock, lol}
);
  logic        clk, rst_n, ref_lost, tog, vw_lo, vw_hi, cmp;
  logic [11:1] s_r, s_f;
  assign {clk, rst_n, ref_lost, s_r, s_f, tog, vw_lo, vw_hi, cmp} = din;
  logic        cmp_clk, cmp_sel, chop, spdet_en, hold, hlo, pfd_en, lock, lol, pready, pslverr;
  logic [2:0]  band;
  logic [3:0]  code0, code4, code8;
  logic [31:0] prdata;
  tripler_ctrl u_ctrl (
    .clk, .rst_n, .ref_lost, .s_r, .s_f, .tog, .vw_lo, .vw_hi, .cmp, .cmp_clk, .cmp_sel, .chop,
    .spdet_en, .band, .hold, .hlo, .pfd_en, .code0, .code4, .code8, .lock, .lol,
    .pclk(clk), .presetn(rst_n), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(6'd0), .pwdata(32'd0),
    .prdata, .pready, .pslverr);
  assign dout = {cmp_clk, cmp_sel, chop, spdet_en, band, hold, hlo, pfd_en, code0, code4, code8, lock, lol};

  // the preset
  initial begin
    // the outputs at the preset's values from time 0 (hold released, band BAND, PFD off, codes 8)
    force dout = {4'b0000, BAND, 3'b000, 4'd8, 4'd8, 4'd8, 2'b00};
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
    force u_ctrl.st = u_ctrl.S_ACQ;
    force u_ctrl.tmr = u_ctrl.T_ACQ;
    force u_ctrl.pfd_en = 1'b1;
    force u_ctrl.waiting = 1'b1;
    force u_ctrl.fresh = 1'b0;
    force u_ctrl.band = BAND;
    force u_ctrl.hold = 1'b0;
    force u_ctrl.hlo = 1'b0;
    release u_ctrl.u_rst.q;
    release u_ctrl.u_rst.meta;
    release u_ctrl.u_por.q;
    release u_ctrl.u_por.meta;
    release u_ctrl.st;
    release u_ctrl.tmr;
    release u_ctrl.waiting;
    release u_ctrl.fresh;
    release u_ctrl.band;
    release u_ctrl.hold;
    release u_ctrl.hlo;
    release u_ctrl.pfd_en;
    release dout;
  end
endmodule
