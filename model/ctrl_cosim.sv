// ctrl_cosim: the controller (rtl/tripler_ctrl.sv) with one input vector and one output vector, for ngspice's
// d_cosim (Icarus). The register block idles on the controller's clock with its reset values (trim on,
// no override, no auto-restart); ref_lost is low and gs constant (the reference runs without a gap). The sequencer's state is read out for the
// model bench's waveforms (st: 0 reset, 1 band search, 2 long-end trial, 3-4 acquisition, 5 check, 6 trim, 7 lock,
// 8 monitor, 9 fail).
`timescale 1ns / 1ps
module ctrl_cosim (
  input  logic [27:0] din,   // {clk, rst_n, s_r[11:1], s_f[11:1], tog, vw_lo, vw_hi, cmp}
  output logic [27:0] dout   // {cmp_clk, cmp_sel, chop, spdet_en, band[2:0], hold, hlo, pfd_en, code0, code4,
                             //  code8, lock, lol, st[3:0]}
);
  logic        clk, rst_n, tog, vw_lo, vw_hi, cmp;
  logic [11:1] s_r, s_f;
  assign {clk, rst_n, s_r, s_f, tog, vw_lo, vw_hi, cmp} = din;
  logic        cmp_clk, cmp_sel, chop, spdet_en, hold, hlo, pfd_en, lock, lol, pready, pslverr;
  logic [2:0]  band;
  logic [3:0]  code0, code4, code8;
  logic [31:0] prdata;
  tripler_ctrl u_ctrl (
    .clk, .rst_n, .ref_lost(1'b0), .s_r, .s_f, .tog, .gs(1'b0), .vw_lo, .vw_hi, .cmp, .cmp_clk, .cmp_sel, .chop,
    .spdet_en, .band, .hold, .hlo, .pfd_en, .code0, .code4, .code8, .lock, .lol,
    .pclk(clk), .presetn(rst_n), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(6'd0), .pwdata(32'd0),
    .prdata, .pready, .pslverr);
  assign dout = {cmp_clk, cmp_sel, chop, spdet_en, band, hold, hlo, pfd_en, code0, code4, code8, lock, lol,
                 4'(u_ctrl.st)};
endmodule
