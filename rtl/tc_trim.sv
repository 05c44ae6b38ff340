// tc_trim: phase-spacing trim of pi 8, pi 4 and pi 0 from the spacing detector's clocked comparator
`timescale 1ns / 1ps
//
// pi 8 first (cmp_sel = 0: 2 A80 against A04 + A48, t8 - t0 alone), then pi 4 (cmp_sel = 1: A04 against A48).
// Each pi is searched on a virtual code v (6 bits) that reaches past its own range through pi 0:
//   v = 16..31: the pi's code v - 16, pi 0 (and for pi 4, pi 8) at their base codes;
//   v > 31:     the pi at 15 and pi 0 (for pi 4, pi 0 and pi 8 together) v - 31 codes lower (earlier);
//   v < 16:     the pi at 0 and pi 0 (for pi 4, pi 0 and pi 8 together) 16 - v codes higher.
// Moving p0 earlier widens t8 - t0 as raising code8 does; moving p0 and p8 together earlier delays p4 against
// both as raising code4 does; so each decision's sense is the same over the whole virtual range. Range: pi 8
// 9..39 (pi 0 15..0); pi 4 as far as pi 0 and pi 8 both have room from pi 8's result.
// Each pi is searched once in each chop state (chop = 1 inverts the answer; pi 8 in chop 0 then 1, pi 4 in
// chop 1 then 0, so no chop change falls between them) and the midpoint of the two results is kept, since a
// chopped one-bit pair gives no sign inside the offset. The first chop state's search is a 4-bit binary search
// of the pi's own range (v 16..31); the second one a 2-bit search around the first's result (c - 2 .. c + 1,
// c = the first result; for pi 4 moved by 3/4 of pi 8's chop distance, which pi 4's follows on the spur
// bench's mismatch samples). A search whose result lies at its window's top (the top trial raised) or bottom
// (the lowest trial did not) goes on beyond that edge: the first chop state's in binary windows that move the
// codes about seven in all, 7 v for pi 8 (pi 0 alone moves, a code a v) and 3 v for pi 4 (pi 0 and pi 8 move
// together), each further one twice the last plus one (fewer where the range ends), so the code that ran out
// sizes pi 0's move; the second one's a code at a time (its distance from the first result is the detector's
// offset, a few codes). Either chop state's result at an end of the virtual
// range is a limit: the trim keeps the midpoint, goes on, and ends with trim_fail = 1. moves counts the pis
// whose kept code needed pi 0.
// Waits (the averagers, two poles, are to settle to within 1 ps of each decision's own step before the strobe:
// 443 + 151 L ns at ss, tc_regs): a decision waits, after its codes change, ceil((443 + 151 L) ns rclk / 4096)
// clk cycles with wauto (rclk: 4096 / the clk period's lower bound in ns, from the band; tripler_ctrl), else
// dwait + dstep * L (the register's counts); L = ceil(log2 n) for a step of n codes (the sum over pi 0, pi 4 and pi 8 of the code change; a
// chop change counts CHOP_N codes more; n <= 1: L = 0). The
// trim's first decision waits L = 3 when spdet has been on for WARM cycles (the sequencer turns it on from
// acquisition), else L = 6 (averagers from 0 V). A decision takes its wait + 2 cycles: the strobe, then cmp
// through a flop on clk's falling edge (the comparator has half a cycle, at least 8 ns, to resolve) and one on
// its rising edge, on which the decision is taken.
module tc_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,       // pulse: codes <= load_code* (reset value 8 or the register override)
  input  logic [3:0] load_code0, load_code4, load_code8,
  input  logic       start,      // pulse: run the trim
  input  logic       abort,      // the sequencer left its trim state (restart): back to idle, spdet off
  input  logic       pre_on,     // spdet on ahead of the trim (acquisition and check), so its averagers settle
  input  logic [7:0] dwait,      // decision wait for a step of one code, clk cycles
  input  logic [7:0] dstep,      // added wait for each doubling of the step, clk cycles
  input  logic       wauto,      // 1: waits from the settling time and rclk; 0: from dwait, dstep
  input  logic [8:0] rclk,       // 4096 ns / the shortest clk period the band allows (ceil)
  input  logic       cmp,        // comparator output, valid after cmp_clk rises
  output logic       cmp_clk,
  output logic       cmp_sel,
  output logic       chop,
  output logic       spdet_en,
  output logic [3:0] code0, code4, code8,
  output logic       done,       // pulse at the end
  output logic       trim_fail,  // the last trim reached an end of a virtual range in a chop state
  output logic [1:0] moves       // pis whose kept code in the last trim needed pi 0 (0..2)
);
  localparam logic [5:0] V_LO   = 6'd16;   // the pi's own range: v 16..31
  localparam logic [5:0] V_HI   = 6'd31;
  localparam logic [5:0] V8_MIN = 6'd9;    // pi 8: pi 0 up to 15
  localparam logic [5:0] V8_MAX = 6'd39;   // pi 8: pi 0 down to 0
  localparam logic [6:0] CHOP_N = 7'd4;    // a chop change swaps each averager's inputs: taken as a step of
                                           //   4 codes (22 ps at ss, an averager offset of 11 ps changing
                                           //   sign), an assumption: the offsets are not split by part
  localparam logic [2:0] L_WARM = 3'd3;    // first decision, spdet warm
  localparam logic [2:0] L_COLD = 3'd6;    // first decision, averagers from 0 V
  localparam int        SET0_NS = 443;  // the averagers' settling at ss to 0.85 ps of a one-code step, ns
  localparam int        SETL_NS = 151;  //   and its growth for each doubling of the step (tc_regs)
  localparam logic [6:0] WARM   = 7'd48;   // cycles of spdet on before the trim that count as warm: with
                                           //   the first wait, at least 1.7 us (8 tau1 at ss) at 250 MHz

  typedef enum logic [2:0] {T_IDLE, T_WAIT, T_SYNC, T_DECIDE} tst_t;
  tst_t        st;
  logic [10:0] tmr;
  logic [5:0]  lo;                 // window base: trial = lo + (res | bitm), result lo + res
  logic [3:0]  wtop;               // window's top offset, 2^bits - 1 (15, 7, 3 or 1)
  logic [3:0]  res, bitm;          // bitm one-hot
  logic [5:0]  va;                 // first chop state's result
  logic signed [6:0] dch;          // pi 8's chop distance: its second chop state's result less its first
  logic [5:0]  vmin, vmax;         // the virtual range of the pi searched
  logic        ph;                 // 0: first chop state's search, 1: second
  logic        up_ok, dn_ok;       // the window may go on above its top / below its bottom (0 in a window that
                                   // itself goes on beyond an edge, back across that edge: tested already)
  logic [3:0]  c0b, c8b;           // base codes of pi 0 and pi 8 (pi 8's result, for pi 4's range)
  logic        cmp_m, cmp_s, raise;
  logic [6:0]  warm_cnt;

  always_ff @(negedge clk or negedge rst_n)    // the comparator's answer, half a cycle after its strobe
    if (!rst_n) cmp_m <= 1'b0;
    else        cmp_m <= cmp;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cmp_s <= 1'b0;
    else        cmp_s <= cmp_m;

  // chop = 0: cmp = 1 means p8 early (raise v) for cmp_sel = 0, p4 late (lower v) for cmp_sel = 1;
  // chop = 1 inverts the answer
  assign raise = (cmp_sel ? ~cmp_s : cmp_s) ^ chop;

  // {code0, code4, code8} of virtual code v of pi 8 (sel 0) or pi 4 (sel 1)
  function automatic logic [11:0] vmap(input logic [5:0] v, input logic sel, input logic [3:0] b0,
                                       input logic [3:0] b8);
    logic [3:0] ck, s_hi, s_lo, m0, m8;
    ck   = (v < V_LO) ? 4'd0 : (v > V_HI) ? 4'd15 : 4'(v - V_LO);
    s_hi = (v > V_HI) ? 4'(v - V_HI) : 4'd0;
    s_lo = (v < V_LO) ? 4'(V_LO - v) : 4'd0;
    m0   = b0 - s_hi + s_lo;
    m8   = b8 - s_hi + s_lo;
    return sel ? {m0, ck, m8} : {m0, 4'd8, ck};
  endfunction

  function automatic logic [6:0] absdiff(input logic [3:0] a, input logic [3:0] b);
    return (a > b) ? 7'(a - b) : 7'(b - a);
  endfunction

  // L of a step from the present codes and chop to codes n and chop nc: ceil(log2 of the codes moved)
  function automatic logic [2:0] step_l(input logic [11:0] n, input logic nc);
    logic [6:0] s;
    s = absdiff(n[11:8], code0) + absdiff(n[7:4], code4) + absdiff(n[3:0], code8)
        + ((nc != chop) ? CHOP_N : 7'd0);
    if      (s <= 7'd1)  return 3'd0;
    else if (s <= 7'd2)  return 3'd1;
    else if (s <= 7'd4)  return 3'd2;
    else if (s <= 7'd8)  return 3'd3;
    else if (s <= 7'd16) return 3'd4;
    else                 return 3'd5;
  endfunction

  function automatic logic [10:0] wait_of(input logic [2:0] l);   // wait - 1: T_WAIT's count
    logic [10:0] w;
    logic [21:0] p;
    p = (22'(SET0_NS) + 22'(SETL_NS) * 22'(l)) * 22'(rclk) + 22'd4095;
    w = wauto ? 11'(p >> 12) : 11'(dwait) + 11'(dstep) * 11'(l);
    return (w == '0) ? 11'd0 : w - 11'd1;
  endfunction

  function automatic logic [5:0] midpoint(input logic [5:0] a, input logic [5:0] b);
    logic [6:0] s;
    s = {1'b0, a} + {1'b0, b} + 7'd1;
    return s[6:1];
  endfunction

  // pi 4's chop distance guessed from pi 8's: 3/4 of it, rounded (v of pi 4 in chop 0 less chop 1 against v of
  // pi 8 in chop 1 less chop 0). Over the spur bench's 30 mismatch samples (tt, 200 MHz, run N, 2026-12-21) the
  // two settled distances follow each other, slope 0.70, correlation 0.87 (A04 and A48 enter both selections);
  // the guess leaves at most 2.1 codes of pi 4's distance to walk, against 3.6 without it. A wrong guess costs
  // a decision a code, no accuracy: the window goes on past its edge as ever.
  function automatic logic signed [7:0] pred4(input logic signed [6:0] d);
    logic signed [8:0] t;
    t = 9'(d) * 9'sd3 + 9'sd2;
    return 8'(t >>> 2);
  endfunction

  function automatic logic [3:0] room_top(input logic [5:0] room);   // a window beyond an edge: 2^bits - 1
    if      (room >= 6'd7) return 4'd7;
    else if (room >= 6'd3) return 4'd3;
    else                   return 4'd1;
  endfunction

  // the next window beyond an edge in the first chop state: after the 4-bit window 7 v (pi 8) or 3 v (pi 4),
  // then twice the last one's size plus one, as far as the range has room
  function automatic logic [3:0] grow(input logic [3:0] top, input logic [5:0] room);
    logic [3:0] g, rt;
    g  = (top == 4'd15) ? (cmp_sel ? 4'd3 : 4'd7) : 4'((top << 1) | 4'd1);
    rt = room_top(room);
    return (g < rt) ? g : rt;
  endfunction

  // ---- what the present decision leads to (used in T_DECIDE)
  logic [3:0]  rn;                  // res after this decision
  logic [5:0]  r, m;                // the window's result (on its last bit); the midpoint of va and r
  logic        last, up, down;
  logic [5:0]  nlo, nva, nvmin, nvmax, ntrial;
  logic signed [7:0] cen;           // the second chop state's first trial
  logic [3:0]  ntop, nres, nbitm, nc0b, nc8b;
  logic        nph, nsel, nchop, fin, lim_now, moved, nup, ndn;
  logic [11:0] nc, mc;              // next codes; the codes of the midpoint
  logic [3:0]  mc0, mc8;            // the midpoint's code0 and code8
  assign rn  = raise ? (res | bitm) : res;
  assign r   = lo + 6'(rn);
  assign m   = midpoint(va, r);
  assign mc  = vmap(m, cmp_sel, c0b, c8b);
  assign mc0 = mc[11:8];
  assign mc8 = mc[3:0];
  always_comb begin
    last    = bitm == 4'b0001;
    up      = last && up_ok && rn == wtop && r < vmax;  // ran out at the window's top: go on above it
    down    = last && dn_ok && rn == 4'd0 && lo > vmin; // ran out at its bottom (lo itself untested)
    nlo     = lo;
    ntop    = wtop;
    nres    = rn;
    nbitm   = bitm >> 1;
    nph     = ph;
    nup     = up_ok;
    ndn     = dn_ok;
    nsel    = cmp_sel;
    nchop   = chop;
    nva     = va;
    nvmin   = vmin;
    nvmax   = vmax;
    nc0b    = c0b;
    nc8b    = c8b;
    fin     = 1'b0;
    lim_now = 1'b0;
    moved   = 1'b0;
    cen     = '0;
    if (last) begin
      nup = 1'b1;
      ndn = 1'b1;
      if (up) begin
        nlo  = r;
        ntop = ph ? 4'd1 : grow(wtop, vmax - r);
        ndn  = 1'b0;
      end else if (down) begin
        ntop = ph ? 4'd1 : grow(wtop, lo - vmin);
        nlo  = lo - 6'(ntop);
        nup  = 1'b0;
      end else if (!ph) begin                           // first chop state done: 2-bit window around r,
        nva   = r;                                      //   for pi 4 moved by 3/4 of pi 8's chop distance
        nph   = 1'b1;
        nchop = ~chop;
        ntop  = 4'd3;
        cen   = $signed({2'b00, r}) + (cmp_sel ? pred4(dch) : 8'sd0);
        if      (cen < $signed({2'b00, vmin}) + 8'sd2) nlo = vmin;
        else if (cen + 8'sd1 > $signed({2'b00, vmax})) nlo = vmax - 6'd3;
        else                                            nlo = 6'(cen - 8'sd2);
      end else begin                                    // both chop states done: the midpoint is kept
        lim_now = (va <= vmin) || (va >= vmax) || (r <= vmin) || (r >= vmax);
        moved   = (m < V_LO) || (m > V_HI);
        if (!cmp_sel) begin                             // pi 4 next, first in chop 1 (no chop change)
          nsel  = 1'b1;
          nph   = 1'b0;
          nchop = 1'b1;
          nc0b  = mc0;
          nc8b  = mc8;
          nvmax = V_HI + 6'((mc0 < mc8) ? mc0 : mc8);
          nvmin = V_LO - 6'((mc0 > mc8) ? 4'd15 - mc0 : 4'd15 - mc8);
          nlo   = V_LO;
          ntop  = 4'd15;
        end else
          fin = 1'b1;
      end
      nres  = 4'd0;
      nbitm = (ntop == 4'd15) ? 4'b1000 : (ntop == 4'd7) ? 4'b0100 : (ntop == 4'd3) ? 4'b0010 : 4'b0001;
    end
    ntrial = nlo + 6'(nres | nbitm);
    nc     = fin ? mc : vmap(ntrial, nsel, nc0b, nc8b);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st        <= T_IDLE;
      tmr       <= '0;
      lo        <= V_LO;
      wtop      <= 4'd15;
      res       <= '0;
      bitm      <= 4'b1000;
      va        <= '0;
      dch       <= '0;
      vmin      <= V8_MIN;
      vmax      <= V8_MAX;
      ph        <= 1'b0;
      up_ok     <= 1'b1;
      dn_ok     <= 1'b1;
      c0b       <= 4'd8;
      c8b       <= 4'd8;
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
      warm_cnt  <= '0;
    end else begin
      done    <= 1'b0;
      cmp_clk <= 1'b0;
      if (!spdet_en)             warm_cnt <= '0;
      else if (warm_cnt != WARM) warm_cnt <= warm_cnt + 7'd1;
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
            ph        <= 1'b0;
            up_ok     <= 1'b1;
            dn_ok     <= 1'b1;
            lo        <= V_LO;
            wtop      <= 4'd15;
            res       <= '0;
            bitm      <= 4'b1000;
            vmin      <= V8_MIN;
            vmax      <= V8_MAX;
            c0b       <= 4'd8;
            c8b       <= 4'd8;
            code0     <= 4'd8;                   // first trial: v = 24, every code 8
            code4     <= 4'd8;
            code8     <= 4'd8;
            tmr       <= wait_of((spdet_en && warm_cnt == WARM) ? L_WARM : L_COLD);
            st        <= T_WAIT;
          end else
            spdet_en <= pre_on;
        T_WAIT:
          if (tmr != '0) tmr <= tmr - 11'd1;
          else begin
            cmp_clk <= 1'b1;
            st      <= T_SYNC;
          end
        T_SYNC: st <= T_DECIDE;
        T_DECIDE: begin
          res     <= nres;
          bitm    <= nbitm;
          lo      <= nlo;
          wtop    <= ntop;
          ph      <= nph;
          up_ok   <= nup;
          dn_ok   <= ndn;
          va      <= nva;
          vmin    <= nvmin;
          vmax    <= nvmax;
          c0b     <= nc0b;
          c8b     <= nc8b;
          cmp_sel <= nsel;
          chop    <= nchop;
          {code0, code4, code8} <= nc;
          if (last && ph && !up && !down && !cmp_sel) dch <= $signed({1'b0, r}) - $signed({1'b0, va});
          if (lim_now) trim_fail <= 1'b1;
          if (moved)   moves <= moves + 2'd1;
          if (fin) begin
            spdet_en <= 1'b0;
            chop     <= 1'b0;
            cmp_sel  <= 1'b0;
            done     <= 1'b1;
            st       <= T_IDLE;
          end else begin
            tmr <= wait_of(step_l(nc, nchop));
            st  <= T_WAIT;
          end
        end
        default: st <= T_IDLE;
      endcase
    end
endmodule
