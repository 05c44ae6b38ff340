// tc_trim: phase-spacing trim of pi 8, pi 4 and pi 0 from the spacing detector's clocked comparator
`timescale 1ns / 1ps
//
// pi 8 first (cmp_sel = 0: 2 A80 against A04 + A48, t8 - t0 alone), then pi 4 (cmp_sel = 1: A04 against
// A48). Each is a 4-decision binary search run once with chop = 0 and once with chop = 1 (answer inverted);
// the code kept is the midpoint of the two, since a chopped one-bit pair gives no sign inside the offset.
// A code ending at a limit (0 or 15) moves pi 0 the other way by PI0_STEP codes, and the pi 8 and pi 4
// searches both run again, since moving pi 0 moves t8 - t0 as much as t4 - t0. PI0_STEP = 4: pi 0 moves
// both spacings by the same amount, so a move as large as a pi's half range (8) would throw the other pi
// out of range whenever the two spacing errors differ by more than a few steps; 4 codes bring a code at
// its limit 4 codes inside and leave the other pi 4 codes of room, and MAX_MOVES = 2 moves use pi 0's
// whole range (8 -> 4 -> 0 or 8 -> 12 -> 15). pi 8's limit sets the direction when both are at limits.
// A code still at a limit after that, or pi 0 already at its limit, ends the trim with trim_fail = 1
// and the codes reached.
// Each decision strobes the comparator dwait clk cycles after a change of code, chop or select (the
// register block's DWAIT; reset 25: 0.40 us at the fastest clk, 62.5 MHz, 0.625 us at 40 MHz: four of
// the averagers' tau1 of about 100 ns); the first one after spdet powers up waits twice that. A decision
// takes dwait + 3 cycles (strobe, two synchroniser flops on cmp, decision).
module tc_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,       // pulse: codes <= load_code* (reset value 8 or the register override)
  input  logic [3:0] load_code0, load_code4, load_code8,
  input  logic       start,      // pulse: run the trim
  input  logic       abort,      // the sequencer left its trim state (restart): back to idle, spdet off
  input  logic [7:0] dwait,      // decision wait, clk cycles
  input  logic       cmp,        // comparator output, valid after cmp_clk rises (asynchronous: synchronised)
  output logic       cmp_clk,
  output logic       cmp_sel,
  output logic       chop,
  output logic       spdet_en,
  output logic [3:0] code0, code4, code8,
  output logic       done,       // pulse at the end
  output logic       trim_fail,  // the last trim ended with a code at a limit it could not leave
  output logic [1:0] moves       // pi 0 moves made in the last trim
);
  localparam logic [3:0] PI0_STEP  = 4'd4;
  localparam logic [1:0] MAX_MOVES = 2'd2;

  typedef enum logic [2:0] {T_IDLE, T_WAIT, T_SYNC1, T_SYNC2, T_DECIDE, T_LIMITS} tst_t;
  tst_t       st;
  logic [8:0] tmr;
  logic [3:0] res, bitm, c_first;
  logic       cmp_s, raise;
  logic [8:0] wait1;                           // dwait - 1: T_WAIT's count for dwait cycles
  assign wait1 = (dwait == 8'd0) ? 9'd0 : {1'b0, dwait} - 9'd1;

  tc_sync u_sync_cmp (.clk(clk), .rst_n(rst_n), .d(cmp), .q(cmp_s));

  // chop = 0: cmp = 1 means p8 early (raise code8) for cmp_sel = 0, p4 late (lower code4) for cmp_sel = 1;
  // chop = 1 inverts the answer
  assign raise = (cmp_sel ? ~cmp_s : cmp_s) ^ chop;
  logic [3:0] r_next;                          // the search's code after this decision
  assign r_next = raise ? (res | bitm) : res;

  logic lim8, lim4, dn8, dn4, dn, stuck0;
  always_comb begin
    lim8     = (code8 == 4'd0) || (code8 == 4'd15);
    lim4     = (code4 == 4'd0) || (code4 == 4'd15);
    dn8      = code8 == 4'd15;           // p8 wants more delay than pi 8 gives: make p0 earlier
    dn4      = code4 == 4'd15;           // p4 wants more delay: make p0 earlier
    dn       = lim8 ? dn8 : dn4;             // pi 8 first: its decision depends on t8 - t0 alone, while
                                             // pi 4 centres p4 between p0 and p8 and follows pi 8's error
    stuck0   = dn ? (code0 == 4'd0) : (code0 == 4'd15);
  end

  function automatic logic [3:0] midpoint(input logic [3:0] a, input logic [3:0] b);
    logic [4:0] s;
    s = {1'b0, a} + {1'b0, b} + 5'd1;
    return s[4:1];
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st        <= T_IDLE;
      tmr       <= '0;
      res       <= '0;
      bitm      <= 4'b1000;
      c_first   <= '0;
      cmp_clk   <= 1'b0;
      cmp_sel   <= 1'b0;
      chop      <= 1'b0;
      spdet_en  <= 1'b0;
      code0     <= 4'd8;
      code4     <= 4'd8;
      code8     <= 4'd8;
      done      <= 1'b0;
      trim_fail <= 1'b0;
      moves     <= '0;
    end else begin
      done    <= 1'b0;
      cmp_clk <= 1'b0;
      if (load) begin
        code0 <= load_code0;
        code4 <= load_code4;
        code8 <= load_code8;
      end
      if (abort && st != T_IDLE) begin
        st       <= T_IDLE;
        spdet_en <= 1'b0;
        chop     <= 1'b0;
        cmp_sel  <= 1'b0;
      end else
      case (st)
        T_IDLE:
          if (start) begin
            spdet_en  <= 1'b1;
            trim_fail <= 1'b0;
            moves     <= '0;
            cmp_sel   <= 1'b0;
            chop      <= 1'b0;
            res       <= '0;
            bitm      <= 4'b1000;
            code8     <= 4'b1000;                // first trial of pi 8
            tmr       <= {wait1[7:0], 1'b1};     // averagers start from 0 V: twice the decision wait
            st        <= T_WAIT;
          end
        T_WAIT:
          if (tmr != '0) tmr <= tmr - 9'd1;
          else begin
            cmp_clk <= 1'b1;
            st      <= T_SYNC1;
          end
        T_SYNC1: st <= T_SYNC2;
        T_SYNC2: st <= T_DECIDE;
        T_DECIDE: begin
          tmr <= wait1;
          st  <= T_WAIT;
          if (bitm != 4'b0001) begin             // next bit of this search
            res  <= r_next;
            bitm <= bitm >> 1;
            if (cmp_sel) code4 <= r_next | (bitm >> 1);
            else         code8 <= r_next | (bitm >> 1);
          end else begin
            res  <= '0;
            bitm <= 4'b1000;
            if (!chop) begin                     // first search done: the same search with chop = 1
              c_first <= r_next;
              chop    <= 1'b1;
              if (cmp_sel) code4 <= 4'b1000;
              else         code8 <= 4'b1000;
            end else begin                       // both chop states done: keep the midpoint
              chop <= 1'b0;
              if (!cmp_sel) begin
                code8   <= midpoint(c_first, r_next);
                cmp_sel <= 1'b1;
                code4   <= 4'b1000;
              end else begin
                code4   <= midpoint(c_first, r_next);
                cmp_sel <= 1'b0;
                st      <= T_LIMITS;
              end
            end
          end
        end
        T_LIMITS:
          if (!lim8 && !lim4) begin
            spdet_en <= 1'b0;
            done     <= 1'b1;
            st       <= T_IDLE;
          end else if (moves == MAX_MOVES || stuck0) begin
            trim_fail <= 1'b1;
            spdet_en  <= 1'b0;
            done      <= 1'b1;
            st        <= T_IDLE;
          end else begin
            code0 <= dn ? ((code0 < PI0_STEP) ? 4'd0 : code0 - PI0_STEP)
                        : ((code0 > 4'd15 - PI0_STEP) ? 4'd15 : code0 + PI0_STEP);
            moves <= moves + 2'd1;
            code8 <= 4'b1000;                  // pi 8 and then pi 4 again (res, bitm, chop, cmp_sel reset)
            tmr   <= wait1;
            st    <= T_WAIT;
          end
        default: st <= T_IDLE;
      endcase
    end
endmodule
