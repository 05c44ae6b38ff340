// tc_sample: one observation window of the line: majority of 8 samples of each synchronised tap (rising and
// falling), the window comparators and whether the samplers' clock toggled during the window
`timescale 1ns / 1ps
module tc_sample (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,      // pulse: open a window (the line has settled)
  input  logic [11:1] s_r,        // synchronised corrected taps, tap0 rising
  input  logic [11:1] s_f,        // synchronised corrected taps, tap0 falling
  input  logic        vw_bad,     // synchronised vw_lo | vw_hi
  input  logic        tog_seen,   // synchronised: an edge of tog since tog_clr fell
  output logic        tog_clr,    // clears the tog edge flop (first two cycles of the window)
  output logic        done,       // pulse: results valid (held until the next start)
  output logic [11:1] r_hi, r_lo, // tap read high: at least 5 of 8 samples; low: at most 3 of 8
  output logic [11:1] f_hi, f_lo,
  output logic        vw_ok,      // vctrl inside the window in all 8 samples
  output logic        tog_ok      // tog toggled after the clear
);
  // window: cycles 0-1 clear the tog flop, 2-5 let its synchroniser flush, 2-9 take 8 samples, 10 judges
  localparam int NCYC = 10;
  logic [3:0] cyc;
  logic       busy;
  logic [3:0] cnt_r [1:11];
  logic [3:0] cnt_f [1:11];
  logic       vw_any;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cyc     <= '0;
      busy    <= 1'b0;
      done    <= 1'b0;
      tog_clr <= 1'b1;
      vw_any  <= 1'b0;
      tog_ok  <= 1'b0;
      for (int k = 1; k <= 11; k++) begin
        cnt_r[k] <= '0;
        cnt_f[k] <= '0;
      end
    end else begin
      done <= 1'b0;
      if (start) begin
        busy    <= 1'b1;
        cyc     <= '0;
        tog_clr <= 1'b1;
        vw_any  <= 1'b0;
        for (int k = 1; k <= 11; k++) begin
          cnt_r[k] <= '0;
          cnt_f[k] <= '0;
        end
      end else if (busy) begin
        cyc <= cyc + 4'd1;
        if (cyc == 4'd1) tog_clr <= 1'b0;
        if (cyc >= 4'd2) begin
          vw_any <= vw_any | vw_bad;
          for (int k = 1; k <= 11; k++) begin
            cnt_r[k] <= cnt_r[k] + {3'd0, s_r[k]};
            cnt_f[k] <= cnt_f[k] + {3'd0, s_f[k]};
          end
        end
        if (cyc == 4'(NCYC - 1)) begin
          busy   <= 1'b0;
          done   <= 1'b1;
          tog_ok <= tog_seen;
        end
      end
    end

  always_comb
    for (int k = 1; k <= 11; k++) begin
      r_hi[k] = cnt_r[k] >= 4'd5;
      r_lo[k] = cnt_r[k] <= 4'd3;
      f_hi[k] = cnt_f[k] >= 4'd5;
      f_lo[k] = cnt_f[k] <= 4'd3;
    end
  assign vw_ok = ~vw_any;
endmodule
