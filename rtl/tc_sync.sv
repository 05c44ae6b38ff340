// tc_sync: two-flop synchroniser, one flop pair a bit, reset to a given value
`timescale 1ns / 1ps
module tc_sync #(
  parameter int          W    = 1,
  parameter logic [W-1:0] INIT = '0
) (
  input  logic         clk,
  input  logic         rst_n,   // asynchronous, active low
  input  logic [W-1:0] d,       // asynchronous to clk
  output logic [W-1:0] q
);
  logic [W-1:0] meta;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= INIT;
      q    <= INIT;
    end else begin
      meta <= d;
      q    <= meta;
    end
endmodule
