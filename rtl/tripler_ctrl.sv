// tripler_ctrl: start-up, band search, long-end trial, acquisition, false-lock check, trim and supervision
`timescale 1ns / 1ps
//
// Sequence on clk (clk_div = ref/4), after reset (rst_n low or ref_lost high: asynchronous assert,
// release through two flops):
//   RESET   hold = 1 (vctrl at V_hi), PFD off, codes 8 (or the override), wait T_CLAMP for the clamp
//           (T_CLAMP0, 0.5 us at 250 MHz, before the search has found a band; see Waits).
//   BAND    MSB first, keep the slowest band <= ub whose corrected taps 1..7 all read low on tap0 rising
//           (12 D(V_hi) < 0.857 T); each band waits T_BAND, then a window of 8 samples (tc_sample).
//   TRIAL   hlo = 1 (vctrl at V_lo), wait T_CLAMP: passes when some tap reads high and a later tap reads
//           low (the line reaches past T). On a failure the next slower band (<= ub) is tried the same
//           way; with none left the reference is beyond every band's long end: lol, FAIL.
//   ACQH    hold = 1 again, wait T_CLAMP, so acquisition starts with the line shorter than T. spdet is turned on
//           here when the trim will run, so its averagers have settled from 0 V by the trim's first decision.
//   ACQ     hold released, pfd_en = 1 (the PFD releases on a tap0 rising edge), wait T_ACQ. arm is low: the
//           PFD compares every edge pair (its arming would stall a line far from T: review X3).
//   CHECK   taps, tap0 rising: 1..5 low, 7..11 high; tap0 falling: 1..5 high, 7..11 low; vctrl inside
//           the window; tog toggled during the window. A failure retries with ub = band - 1: the long-end
//           trial at once on min(search result, band - 1), which is what a new search bounded by ub would
//           give (the short test is monotonic in the band); at most two retries; band 0 failing or a third
//           failure: lol, FAIL. With a band override a retry goes through RESET to the same band.
//           A passing check sets arm (the PFD's arming on: an unpaired edge leaves the pump off, so the loop rides
//           through missing reference pulses); it stays set through TRIM, LOCK, MON and a gap flag's recheck.
//           arm is cleared by reset, ref_lost, a restart, a failed check (a retry's new search, FAIL, a failed
//           supervising check, with or without auto_restart) and in FAIL.
//   TRIM    tc_trim (if trim_en and no code override).
//   LOCK    lock = 1; every T_MON cycles the check runs again (MON). A failure sets lol and clears lock;
//           with auto_restart the controller starts again from RESET, else it goes on checking.
//           Every clk cycle in LOCK and MON the synchronised taps and window comparators are checked as well
//           (one sample: tap0 rising 1..5 low, 7..11 high, tap0 falling the inverse, vctrl inside): a failure
//           while lock is 1 (a reference gap that threw the loop off, which leaves the taps or vctrl wrong
//           when the reference returns) clears lock and sets lol, and the check runs T_ACQ cycles later, as
//           after acquisition: passing, lock returns (lol stays); failing, as any failed check.
//           vw_lo or vw_hi while locked also clears lock and sets lol at once, unsynchronised (vw_trip), so
//           both change while a gap stops the clock, as soon as vctrl leaves the window.
//           A change of gs (cell gapdet: tap0's and tap12's rising edges counted against each other, sampled on
//           tap0 falling) while locked is a missing reference pulse: gap_hit, a flop clocked by that edge,
//           clears lock and sets lol at once, as vw_trip does, and sets STATUS gap (sticky, cleared with lol);
//           through its synchroniser it fails the every-cycle sample, so the check runs again T_ACQ cycles
//           later, as after a throw-off. The PFD's arming keeps the loop in place across such a gap, so the
//           check passes and lock returns (lol stays).
//   FAIL    hold = 1, PFD off, lol = 1, until a restart, a reset or ref_lost (a start-up failure does not
//           restart by itself, even with auto_restart: a pinned or unreachable line would loop).
// Waits (the clamp's T_CLAMP, the trim's decision waits) are counts of clk, whose period is 4 T; the settling
// they cover is in absolute time. With DWAIT.AUTO = 1 (reset) they are taken from the band the search kept:
// each band holds T no shorter than T_LO(b), so a wait of t ns is ceil(t / (4 T_LO(b))) cycles (RCLK, the
// reciprocal in 1/4096 ns). T_LO(b) = 14 x 190 ps x 1.12^b, at least 4 ns: the search keeps band b for
// 12 D(V_hi) < 6T/7 on the architecture's line (D(V_hi) 190 ps in band 0, ratio 1.12; the logic bench's plant).
// The measured bands (bands bench, design run of 2026-12-22) give shorter periods per band at tt and ff, whose
// averagers are faster: taken with each corner's own poles, ss, tt and ff all need fewer cycles than these give
// with the ss poles (443 + 151 L ns, tc_regs); a tt or ff line with ss-like averagers (the crossings) is not
// covered. Before a band is known (RESET, a restart) the clamp waits T_CLAMP0. With AUTO = 0 the register's
// counts act as before: clamp DWAIT + DSTEP (out of reset the shorter of that and T_CLAMP0), decisions
// DWAIT + DSTEP L.
// Overrides (band, codes) are taken at a restart (leaving reset or a restart write) only. A band override
// skips the search and the trial; a code override skips the trim. lol is sticky: set by a failure or by
// ref_lost (at once, while it is high); cleared by a LOLCLR write or rst_n.
// The tog input toggles at ref/2 and clk is ref/4, so sampling tog on clk aliases to a constant; its edges
// are caught by a flop clocked by tog itself (tog_seen), cleared at the start of each window.
module tripler_ctrl #(
  // acquisition wait in clk cycles (a bench may override it): from 12 D(V_hi) >= 0.77 T (the band test and the
  // band ratio 1.12) to within 2 ps is ln(0.23 T / 2 ps) = 6.6 loop time constants, 48 reference cycles
  // (12 clk) at 160 MHz and the slowest measured beta (0.129 at ss, model bench, run L); 24 is twice that
  parameter logic [8:0] T_ACQ = 9'd24
) (
  input  logic        clk,       // clk_div = ref/4 (40-62.5 MHz), from cell div4
  input  logic        rst_n,     // asynchronous, active low (power-on reset)
  input  logic        ref_lost,  // refdet: high while the reference is absent; resets, forces hold, sets lol
  input  logic [11:1] s_r,       // polarity-corrected taps 1..11 sampled on tap0 rising (asynchronous)
  input  logic [11:1] s_f,       // the same on tap0 falling
  input  logic        tog,       // toggle flop on the samplers' clock; stops with the line (asynchronous)
  input  logic        gs,        // gapdet: one level while every reference pulse arrives; a missing pulse
                                 //   flips it for one reference period (asynchronous)
  input  logic        vw_lo,     // vwin: vctrl below V_lo - 50 mV
  input  logic        vw_hi,     // vwin: vctrl above V_hi + 50 mV
  input  logic        cmp,       // spdet's clocked comparator, valid after the rising edge of cmp_clk
  output logic        cmp_clk,   // strobe of the clocked comparator (one clk cycle high)
  output logic        cmp_sel,   // 0: pi 8 decision (2 A80 against A04 + A48); 1: pi 4 (A04 against A48)
  output logic        chop,      // spdet input swap; with chop = 1 the comparator's answer is inverted
  output logic        spdet_en,  // spdet powered (off after trim)
  output logic [2:0]  band,      // line band, 0 = fastest
  output logic        hold,      // cp clamps vctrl to V_hi
  output logic        hlo,       // cp clamps vctrl to V_lo
  output logic        pfd_en,    // PFD enable
  output logic        arm,       // PFD arming on: set by a passing check, cleared by any start or failure
  output logic [3:0]  code0, code4, code8,   // pi codes, nominal 8; a higher code delays that phase
  output logic        lock,      // locked and trimmed
  output logic        lol,       // loss of lock, sticky, cleared by a register write
  input  logic        pclk, presetn, psel, penable, pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready, pslverr
);
  // waits in clk cycles (25 ns at 160 MHz, 16 ns at 250 MHz)
  // cp clamp to V_hi or V_lo, about 0.5 us: DWAIT + DSTEP cycles (the register's time scale, written for the
  // reference: 25 cycles at 160 MHz, 31 at 200, 38 at 250 are 0.61-0.63 us); out of reset the shorter of
  // T_CLAMP0 and that (T_CLAMP0 is 0.5 us at 250 MHz, where the register gives 38 cycles)
  localparam logic [8:0] T_CLAMP0 = 9'd31;
  localparam int         T_CLAMP_NS = 500;  // the clamp's settling, ns (AUTO)
  localparam logic [8:0] T_BAND  = 9'd6;    // band switch: the line settles within a reference cycle;
                                            //   two synchroniser flops and margin
  //                         T_ACQ (parameter): acquisition, 96 reference cycles at 24
  localparam logic [8:0] T_MON   = 9'd64;   // interval of the supervising check

  typedef enum logic [3:0] {
    S_RESET = 4'd0, S_BAND = 4'd1, S_TRIAL = 4'd2, S_ACQH = 4'd3, S_ACQ = 4'd4, S_CHECK = 4'd5,
    S_TRIM = 4'd6, S_LOCK = 4'd7, S_MON = 4'd8, S_FAIL = 4'd9
  } st_t;

  // ---------------- resets: asynchronous assert, synchronous release
  logic arst_n, rst_s;
  assign arst_n = rst_n & ~ref_lost;
  tc_sync #(.W(1)) u_rst (.clk(clk), .rst_n(arst_n), .d(1'b1), .q(rst_s));
  logic por_s;                               // power-on only: keeps config and toggles across ref_lost
  tc_sync #(.W(1)) u_por (.clk(clk), .rst_n(rst_n), .d(1'b1), .q(por_s));

  // ---------------- register block and its crossings
  logic        trim_en_p, auto_restart_p, restart_tgl_p, ovr_band_en_p, ovr_code_en_p, lolclr_tgl_p;
  logic [2:0]  ovr_band_p;
  logic [3:0]  ovr_code0_p, ovr_code4_p, ovr_code8_p;
  logic [7:0]  dwait_p, dstep_p;
  logic        wauto_p;
  logic [31:0] status;
  tc_regs u_regs (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .status, .trim_en(trim_en_p), .auto_restart(auto_restart_p), .restart_tgl(restart_tgl_p),
    .ovr_band_en(ovr_band_en_p), .ovr_band(ovr_band_p), .ovr_code_en(ovr_code_en_p),
    .ovr_code0(ovr_code0_p), .ovr_code4(ovr_code4_p), .ovr_code8(ovr_code8_p), .dwait(dwait_p),
    .dstep(dstep_p), .wauto(wauto_p), .lolclr_tgl(lolclr_tgl_p));

  // configuration is static while used (overrides are taken at a restart only): bit-wise synchronisers
  logic        trim_en, auto_restart, ovr_band_en, ovr_code_en, restart_t, lolclr_t;
  logic [2:0]  ovr_band;
  logic [3:0]  ovr_code0, ovr_code4, ovr_code8;
  logic [7:0]  dwait, dstep;
  logic        wauto;            // DWAIT.AUTO: waits from the band (1) or the register's counts (0)
  logic [8:0]  t_clamp;          // the clamp wait before a band is known (RESET, restart)
  tc_sync #(.W(38), .INIT({1'b1, 1'b0, 1'b0, 1'b0, 3'd0, 4'd8, 4'd8, 4'd8, 8'd23, 8'd8, 1'b1, 1'b0, 1'b0}))
    u_sync_cfg (.clk(clk), .rst_n(rst_n),
      .d({trim_en_p, auto_restart_p, ovr_band_en_p, ovr_code_en_p, ovr_band_p, ovr_code0_p, ovr_code4_p,
          ovr_code8_p, dwait_p, dstep_p, wauto_p, restart_tgl_p, lolclr_tgl_p}),
      .q({trim_en, auto_restart, ovr_band_en, ovr_code_en, ovr_band, ovr_code0, ovr_code4, ovr_code8,
          dwait, dstep, wauto, restart_t, lolclr_t}));
  assign t_clamp = wauto ? T_CLAMP0 : {1'b0, dwait} + {1'b0, dstep};

  // RCLK(b) = ceil(4096 ns / (4 T_LO(b))): 4 T_LO 16.00 (bands 0-3, the 4 ns floor), 16.74, 18.75, 21.00,
  // 23.52 ns (bands 4-7)
  function automatic logic [8:0] rclk_of(input logic [2:0] b);
    case (b)
      3'd4:    return 9'd245;
      3'd5:    return 9'd219;
      3'd6:    return 9'd196;
      3'd7:    return 9'd175;
      default: return 9'd256;
    endcase
  endfunction
  // the clamp wait in band b: ceil(T_CLAMP_NS RCLK / 4096) (AUTO; 32, 32, 32, 32, 30, 27, 24, 22 cycles), else
  // the register's DWAIT + DSTEP
  function automatic logic [8:0] clamp_of(input logic [2:0] b, input logic au, input logic [7:0] dw,
                                          input logic [7:0] ds);
    logic [18:0] p;
    p = 19'(T_CLAMP_NS) * 19'(rclk_of(b)) + 19'd4095;
    return au ? 9'(p >> 12) : {1'b0, dw} + {1'b0, ds};
  endfunction
  logic restart_d, lolclr_d, restart_p, lolclr_p;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      restart_d <= 1'b0;
      lolclr_d  <= 1'b0;
    end else begin
      restart_d <= restart_t;
      lolclr_d  <= lolclr_t;
    end
  assign restart_p = por_s & (restart_t ^ restart_d);
  assign lolclr_p  = por_s & (lolclr_t ^ lolclr_d);

  // ---------------- line observations
  logic [11:1] s_r_s, s_f_s;
  logic        vw_bad_s, tog_seen, tog_seen_s, tog_clr;
  logic        vw_bad;
  assign vw_bad = vw_lo | vw_hi;
  tc_sync #(.W(23)) u_sync_taps (.clk(clk), .rst_n(rst_s), .d({s_r, s_f, vw_lo | vw_hi}),
                                 .q({s_r_s, s_f_s, vw_bad_s}));
  // vw_trip: vctrl left the window while locked. A flop clocked by that event itself (a reference gap stops
  // clk), kept until the clk side has seen it through its synchroniser (vw_trip_s: lock_q cleared, lol_q set)
  // and acknowledged it (trip_ack clears it).
  logic        vw_trip, vw_trip_s, vw_set, trip_ack, trip_clr, lock_q;
  assign vw_set   = vw_bad & lock_q;
  assign trip_clr = ~rst_s | trip_ack;
  always_ff @(posedge vw_set or posedge trip_clr)
    if (trip_clr) vw_trip <= 1'b0;
    else          vw_trip <= 1'b1;
  tc_sync #(.W(1)) u_sync_trip (.clk(clk), .rst_n(rst_s), .d(vw_trip), .q(vw_trip_s));
  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) trip_ack <= 1'b0;
    else        trip_ack <= vw_trip_s;
  // gap_hit: gs changed while locked (a missing reference pulse). Two flops clocked by gs's edges themselves
  // (the gap stops clk, and gs's second edge follows one reference period after its first), each taking lock_q,
  // kept until the clk side has seen them through the synchroniser (gap_hit_s) and acknowledged (gap_ack).
  logic        gap_r, gap_f, gap_hit, gap_hit_s, gap_ack, gap_clr, gap_seen;
  assign gap_clr = ~rst_s | gap_ack;
  always_ff @(posedge gs or posedge gap_clr)
    if (gap_clr) gap_r <= 1'b0;
    else         gap_r <= lock_q;
  always_ff @(negedge gs or posedge gap_clr)
    if (gap_clr) gap_f <= 1'b0;
    else         gap_f <= lock_q;
  assign gap_hit = gap_r | gap_f;
  tc_sync #(.W(1)) u_sync_gap (.clk(clk), .rst_n(rst_s), .d(gap_hit), .q(gap_hit_s));
  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) gap_ack <= 1'b0;
    else        gap_ack <= gap_hit_s & ~lock_q;   // once lock_q has fallen: lock has no glitch
  // one sample of the locked pattern, every clk cycle (LOCK and MON)
  logic        fast_ok;
  assign fast_ok = ~|s_r_s[5:1] && &s_r_s[11:7] && &s_f_s[5:1] && ~|s_f_s[11:7] && !vw_bad_s && !vw_trip_s
                   && !gap_hit_s;
  always_ff @(posedge tog or posedge tog_clr)   // an edge of the samplers' clock since the last clear
    if (tog_clr) tog_seen <= 1'b0;
    else         tog_seen <= 1'b1;
  tc_sync #(.W(1)) u_sync_tog (.clk(clk), .rst_n(rst_s), .d(tog_seen), .q(tog_seen_s));

  logic        win_start, win_done, vw_ok, tog_ok, win_tog_clr;
  logic [11:1] r_hi, r_lo, f_hi, f_lo;
  tc_sample u_win (.clk, .rst_n(rst_s), .start(win_start), .s_r(s_r_s), .s_f(s_f_s), .vw_bad(vw_bad_s),
                   .tog_seen(tog_seen_s), .tog_clr(win_tog_clr), .done(win_done), .r_hi, .r_lo, .f_hi,
                   .f_lo, .vw_ok, .tog_ok);
  assign tog_clr = win_tog_clr;

  // judgements on a finished window
  logic        short_ok, long_ok, check_ok;
  logic [11:1] hi_before;                    // hi_before[j]: some tap below j reads high
  assign hi_before[1] = 1'b0;
  for (genvar j = 2; j <= 11; j++) begin : g_hib
    assign hi_before[j] = hi_before[j-1] | r_hi[j-1];
  end
  assign short_ok = &r_lo[7:1];
  assign long_ok  = |(hi_before & r_lo);
  assign check_ok = (&r_lo[5:1]) && (&r_hi[11:7]) && (&f_hi[5:1]) && (&f_lo[11:7]) && vw_ok && tog_ok;

  st_t st;                      // sequencer state (below)

  // ---------------- trim
  logic trim_load, trim_start, trim_done, trim_fail, trimmed;
  logic spdet_pre;              // spdet on ahead of the trim (ACQH to CHECK), set on entering ACQH
  logic [1:0] moves;
  logic load_ovr;               // trim_load takes the override codes (else 8)
  tc_trim u_trim (.clk, .rst_n(rst_s), .load(trim_load), .load_code0(load_ovr ? ovr_code0 : 4'd8),
                  .load_code4(load_ovr ? ovr_code4 : 4'd8), .load_code8(load_ovr ? ovr_code8 : 4'd8),
                  .start(trim_start), .abort(st != S_TRIM), .pre_on(spdet_pre), .dwait, .dstep,
                  .wauto, .rclk(rclk_of(band)), .cmp,
                  .cmp_clk, .cmp_sel, .chop,
                  .spdet_en, .code0, .code4, .code8, .done(trim_done), .trim_fail, .moves);

  // ---------------- sequencer
  logic       waiting;          // 1: counting tmr down; 0: window open
  logic [8:0] tmr;
  logic [2:0] ub, res, bitm;
  logic [1:0] retries;
  logic       fail_set;
  logic       fresh;            // a start from reset or restart (not a retry): overrides are taken
  logic       cap_band_en;      // band override taken at this start
  logic       cap_code_en;      // code override taken at this start
  logic       arm_q;            // the PFD's arming on (output arm)

  logic [2:0] cand, res_next;
  assign cand     = res | bitm;
  assign res_next = short_ok ? cand : res;   // the band search's result after this window

  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) begin
      st         <= S_RESET;
      waiting    <= 1'b1;
      tmr        <= T_CLAMP0;
      ub         <= 3'd7;
      res        <= 3'd0;
      bitm       <= 3'b100;
      retries    <= 2'd0;
      band       <= 3'd0;
      hold       <= 1'b1;
      hlo        <= 1'b0;
      pfd_en     <= 1'b0;
      arm_q      <= 1'b0;
      lock_q     <= 1'b0;
      trimmed    <= 1'b0;
      fresh      <= 1'b1;
      cap_band_en <= 1'b0;
      cap_code_en <= 1'b0;
      win_start  <= 1'b0;
      trim_start <= 1'b0;
      trim_load  <= 1'b0;       // tc_trim resets its codes to 8
      spdet_pre  <= 1'b0;
      load_ovr   <= 1'b0;
      fail_set   <= 1'b0;
    end else begin
      win_start  <= 1'b0;
      trim_start <= 1'b0;
      trim_load  <= 1'b0;
      fail_set   <= 1'b0;
      if (restart_p) begin                        // restart write: as from reset, config taken anew
        st         <= S_RESET;
        waiting    <= 1'b1;
        tmr        <= t_clamp;
        ub         <= 3'd7;
        retries    <= 2'd0;
        band       <= 3'd0;
        hold       <= 1'b1;
        hlo        <= 1'b0;
        pfd_en     <= 1'b0;
        arm_q      <= 1'b0;
        lock_q     <= 1'b0;
        trimmed    <= 1'b0;
        fresh      <= 1'b1;
        trim_load  <= 1'b1;                       // codes back to 8
        load_ovr   <= 1'b0;
        spdet_pre  <= 1'b0;
      end else begin
        case (st)
          S_RESET:
            if (tmr > t_clamp) tmr <= t_clamp - 9'd1;   // out of reset: the shorter of T_CLAMP0 and the
            else if (tmr != '0) tmr <= tmr - 9'd1;       //   register's clamp time (0.5 us or more)
            else if (fresh) begin                 // take the overrides, once a start
              fresh       <= 1'b0;
              cap_band_en <= ovr_band_en;
              cap_code_en <= ovr_code_en;
              if (ovr_code_en) begin
                trim_load <= 1'b1;
                load_ovr  <= 1'b1;
              end
              if (ovr_band_en) begin
                band      <= ovr_band;
                st        <= S_ACQH;
                tmr       <= clamp_of(ovr_band, wauto, dwait, dstep);
                spdet_pre <= trim_en && !ovr_code_en;
              end else begin
                res     <= 3'd0;
                bitm    <= 3'b100;
                st      <= S_BAND;
                waiting <= 1'b1;
                tmr     <= T_BAND;
              end
            end else if (cap_band_en) begin       // retry with the band override: the same band again
              st        <= S_ACQH;
              tmr       <= clamp_of(band, wauto, dwait, dstep);
              spdet_pre <= trim_en && !cap_code_en;
            end else begin
              res     <= 3'd0;
              bitm    <= 3'b100;
              st      <= S_BAND;
              waiting <= 1'b1;
              tmr     <= T_BAND;
            end
          S_BAND:
            if (cand > ub) begin                  // above the bound: bit stays clear
              if (bitm == 3'b001) begin
                band    <= res;
                st      <= S_TRIAL;
                hold    <= 1'b0;
                hlo     <= 1'b1;
                waiting <= 1'b1;
                tmr     <= clamp_of(res, wauto, dwait, dstep);
              end else begin
                bitm    <= bitm >> 1;
                waiting <= 1'b1;
                tmr     <= T_BAND;
              end
            end else if (waiting) begin
              band <= cand;
              if (tmr != '0) tmr <= tmr - 9'd1;
              else begin
                waiting   <= 1'b0;
                win_start <= 1'b1;
              end
            end else if (win_done) begin
              res <= res_next;
              if (bitm == 3'b001) begin
                band    <= res_next;
                st      <= S_TRIAL;
                hold    <= 1'b0;
                hlo     <= 1'b1;
                waiting <= 1'b1;
                tmr     <= clamp_of(res_next, wauto, dwait, dstep);
              end else begin
                bitm    <= bitm >> 1;
                waiting <= 1'b1;
                tmr     <= T_BAND;
              end
            end
          S_TRIAL:
            if (waiting) begin
              if (tmr != '0) tmr <= tmr - 9'd1;
              else begin
                waiting   <= 1'b0;
                win_start <= 1'b1;
              end
            end else if (win_done) begin
              if (long_ok) begin
                st        <= S_ACQH;
                hlo       <= 1'b0;
                hold      <= 1'b1;
                waiting   <= 1'b1;
                tmr       <= clamp_of(band, wauto, dwait, dstep);
                spdet_pre <= trim_en && !cap_code_en;
              end else if (band < ub) begin     // the long end falls short of T: next slower band
                band    <= band + 3'd1;
                waiting <= 1'b1;
                tmr     <= T_BAND;
              end else begin
                st       <= S_FAIL;
                hlo      <= 1'b0;
                hold     <= 1'b1;
                fail_set <= 1'b1;
              end
            end
          S_ACQH:
            if (tmr != '0) tmr <= tmr - 9'd1;
            else begin
              hold   <= 1'b0;
              pfd_en <= 1'b1;
              st     <= S_ACQ;
              tmr    <= T_ACQ;
            end
          S_ACQ:
            if (tmr != '0) tmr <= tmr - 9'd1;
            else begin
              st        <= S_CHECK;
              win_start <= 1'b1;
            end
          S_CHECK:
            if (win_done) begin
              spdet_pre <= 1'b0;                  // the trim holds spdet on from its start
              arm_q     <= check_ok;              // the loop is found locked: the arming from here on
              if (check_ok) begin
                if (trim_en && !cap_code_en) begin
                  st         <= S_TRIM;
                  trim_start <= 1'b1;
                end else begin
                  st      <= S_LOCK;
                  lock_q  <= 1'b1;
                  trimmed <= 1'b1;
                  tmr     <= T_MON;
                end
              end else if (retries == 2'd2 || band == 3'd0) begin
                st       <= S_FAIL;
                hold     <= 1'b1;
                pfd_en   <= 1'b0;
                fail_set <= 1'b1;
              end else if (cap_band_en) begin     // retry with the band override: the same band again
                retries <= retries + 2'd1;
                st      <= S_RESET;
                hold    <= 1'b1;
                pfd_en  <= 1'b0;
                tmr     <= clamp_of(band, wauto, dwait, dstep);
              end else begin                      // retry below the band that failed: the search's answer with
                retries <= retries + 2'd1;        //   ub = band - 1 is min(res, band - 1), since the short test
                ub      <= band - 3'd1;           //   passes every band faster than one that passes; so the
                band    <= (band > res) ? res : band - 3'd1;   // long-end trial follows at once
                st      <= S_TRIAL;
                hold    <= 1'b0;
                hlo     <= 1'b1;
                pfd_en  <= 1'b0;
                waiting <= 1'b1;
                tmr     <= clamp_of((band > res) ? res : band - 3'd1, wauto, dwait, dstep);
              end
            end
          S_TRIM:
            if (trim_done) begin
              st      <= S_LOCK;
              lock_q  <= 1'b1;
              trimmed <= 1'b1;
              tmr     <= T_MON;
            end
          S_LOCK:
            if (lock_q && !fast_ok) begin         // thrown off (a reference gap): check again after T_ACQ
              lock_q   <= 1'b0;
              fail_set <= 1'b1;
              tmr      <= T_ACQ;
            end else if (tmr != '0) tmr <= tmr - 9'd1;
            else begin
              st        <= S_MON;
              win_start <= 1'b1;
            end
          S_MON:
            if (lock_q && !fast_ok) begin
              lock_q   <= 1'b0;
              fail_set <= 1'b1;
              st       <= S_LOCK;
              tmr      <= T_ACQ;
            end else if (win_done) begin
              arm_q <= check_ok;                  // a failed check: plain PFD, so the loop can be pulled back
              if (check_ok) begin
                lock_q <= 1'b1;
                st     <= S_LOCK;
                tmr    <= T_MON;
              end else begin
                lock_q   <= 1'b0;
                fail_set <= 1'b1;
                if (auto_restart) begin           // start again as from reset
                  st         <= S_RESET;
                  tmr        <= t_clamp;
                  ub         <= 3'd7;
                  retries    <= 2'd0;
                  band       <= 3'd0;
                  hold       <= 1'b1;
                  pfd_en     <= 1'b0;
                  trimmed    <= 1'b0;
                  fresh      <= 1'b1;
                  trim_load  <= 1'b1;
                  load_ovr   <= 1'b0;
                end else begin
                  st  <= S_LOCK;
                  tmr <= T_MON;
                end
              end
            end
          S_FAIL: begin
            hold   <= 1'b1;
            hlo    <= 1'b0;
            pfd_en <= 1'b0;
            arm_q  <= 1'b0;
            lock_q <= 1'b0;
          end
          default: st <= S_FAIL;
        endcase
      end
    end

  assign arm = arm_q;

  // lol: sticky. Set by a failed start or check, and by ref_lost: while the reference is absent ref_lost
  // drives lol directly (clk has stopped), and when clk returns the sequencer is still held by the reset
  // synchroniser while the power-on one is not (por_s && !rst_s), which sets lol_q. A LOLCLR write clears
  // lol_q; rst_n clears it.
  logic lol_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                           lol_q <= 1'b0;
    else if (fail_set || vw_trip_s || gap_hit_s || (por_s && !rst_s)) lol_q <= 1'b1;
    else if (lolclr_p)                    lol_q <= 1'b0;
  assign lol  = lol_q | ref_lost | vw_trip | gap_hit;
  assign lock = lock_q & ~vw_trip & ~gap_hit;
  // gap_seen: a missing reference pulse was flagged (STATUS[29]); sticky, cleared as lol is
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)         gap_seen <= 1'b0;
    else if (gap_hit_s) gap_seen <= 1'b1;
    else if (lolclr_p)  gap_seen <= 1'b0;

  // status word (see tc_regs: STATUS)
  assign status = {2'd0, gap_seen, ref_lost, code8, code4, code0, moves, retries, trim_fail, trimmed, lol, lock, 1'b0,
                   band, st};
endmodule
