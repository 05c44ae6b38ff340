// logic_tb: self-checking bench of tripler_ctrl against a behavioural plant (line, loop, vwin, refdet, spdet)
`timescale 1ns / 1ps
//
// The plant lives here only. Line: stage delay D(v, band) = s Dhi0 G^band (1 + A (V_HI - v)/(V_HI - V_LO)),
// band 0 fastest; taps k = 1..11 trail tap0 by k D; odd taps are inverted by the line and sampled inverted,
// so s_r/s_f carry polarity-true (corrected) levels, taken 0.1 ns after each tap0 edge. Loop: once a
// reference cycle while the PFD runs (released on a tap0 rising edge after pfd_en), 12 D moves by
// -beta (12 D - pair T - e_static), the PFD's error clamped to +-T; vctrl limited to VMIN..VMAX (the pump's
// swing past its clamps; VMIN lies below vwin's low threshold). When a reference edge is missing, the PFD's
// flop set by tap 12 stays set and vctrl slews down at SLEW until the reference returns (one missing pulse at
// 200 MHz takes it about 0.65 V down, as the transistor loop does). hold/hlo pull vctrl to V_HI/V_LO with a
// 100 ns time constant. vwin flags vctrl outside V_LO - 50 mV .. V_HI + 50 mV. refdet: ref_lost after 150 ns
// without a clk edge. tog toggles on each tap0 rising edge and stops with the line. spdet: p0, p4, p8 at tap
// times plus (code - 8) pi steps (5.59 ps, the drawn pi's largest at ss) plus mismatch; three averagers of
// the XORs with an input offset each whose sign chop swaps (two poles, 218 ns and 30 ns, the slowest corner's,
// 1 ns steps), a comparator with an offset whose inputs chop swaps. At each strobe the averagers' distance
// from their settled value, in ps of the decision's own spacing, is kept (settle_ps). Scenario faults of the
// plant: a PFD pairing two periods (in one band), a stopped line, a slow line that pins vctrl, reference gaps.
// With `armed` the plant's PFD has its arming, effective while the controller's arm is high: an unpaired edge is
// ignored (vctrl holds through a gap), and a pair compares only while T/2 + TW < 12 D < 1.5 T - TW (from a line
// far from T it stalls, review X3). gapdet: as
// on the top, where tap0 is the inverted reference: a toggle flop on tap0 rising (the reference's falling edge),
// one on tap12 rising (12 D later), their XOR sampled on tap0 falling (the reference's rising edge) into gs.
// Prints a line per scenario, "# start_us NAME: t" lines, start_worst_us (the slowest start at 160 MHz over
// the dies at reset values: the waits from the band, DWAIT.AUTO), settle_worst_ps, scenarios and failures.
module logic_tb;
  // ---------------- plant constants (tt-like; the loop's figures are the architecture's)
  localparam real V_HI = 1.33, V_LO = 0.347, VW = V_HI - V_LO, VDD = 1.8;
  localparam real DHI0 = 0.190, G = 1.12;               // ns; band ratio
  localparam real TAU_C = 100.0;                         // clamp time constant, ns
  localparam real TAU1 = 218.0, TAU2 = 30.0;             // averager poles, ns (ss, model bench, run L)
  localparam real STEP = 0.00559;                        // pi step, ns (pistep at ss: 5.59 ps)
  localparam real SLEW = 0.13;                           // V/ns, vctrl while a PFD flop is held
  localparam real TW = 0.45;                             // ns, the arming's t_w (0.34-0.61 over corners)
  // DWAIT register values (DSTEP << 8 | DWAIT, AUTO clear: the register's counts) for 160, 200 and 250 MHz; at
  // reset (AUTO) the waits come from the band
  localparam logic [31:0] DW160 = 32'h0000_0612, DW200 = 32'h0000_0817, DW250 = 32'h0000_0A1C;

  // ---------------- plant state, set by each scenario
  real    T = 5.0;          // reference period, ns
  bit     ref_on = 1;
  real    scale = 1.0;      // line speed factor (corner)
  real    A = 0.9;          // a band's range D(V_LO)/D(V_HI) = 1 + A
  int     pair2_band = -1;  // band in which the PFD pairs tap12 with the second tap0 edge (two periods)
  bit     stuck = 0;        // the line has stopped: no tap edges, samplers keep their last levels
  real    VMIN = 0.25, VMAX = V_HI + 0.10;
  real    beta = 0.2;
  real    e_static = 0.0;   // ns, loop's static phase error (tap12 late)
  real    e4_mis = 0.0, e8_mis = 0.0;   // ns, mismatch of taps 4 and 8
  real    voff = 0.005;     // comparator offset, V (input-referred, chop = 0 polarity), pi 8's decision
  real    voff1 = 0.005;    // the same, pi 4's decision
  real    o04 = 0.004, o48 = -0.003, o80 = 0.002;   // averagers' input offsets, V (chop = 0 sign)
  real    v = 0.0;          // vctrl
  bit     pfd_run = 0;
  bit     two_period_seen = 0;   // the plant's loop settled at 12 D = 2 T with vctrl inside the window
  bit     pinned_pattern_ok = 0; // the plant sat at a clamp with a tap pattern that passes the check
  bit     armed = 0;        // the PFD has its arming (effective with arm high): a missing edge leaves the pump off
  bit     arm_stalled = 0;  // the plant's armed PFD skipped a pair outside its comparing window
  bit     arm_in_acq = 0;   // arm was high while the controller acquired (ACQ)

  // ---------------- DUT
  logic        ref_clk = 0, clk, rst_n = 1'bx, ref_lost = 0;   // rst_n: power-on edge X -> 0
  logic [11:1] s_r = '0, s_f = '0;
  logic        tog = 0, gs = 0, vw_lo = 0, vw_hi = 0, cmp = 0;
  logic        cmp_clk, cmp_sel, chop, spdet_en, hold, hlo, pfd_en, arm, lock, lol;
  logic [2:0]  band;
  logic [3:0]  code0, code4, code8;
  logic        pclk = 0, presetn = 1'bx, psel = 0, penable = 0, pwrite = 0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic        pready, pslverr;

  tripler_ctrl dut (.*);

  // ---------------- reference, divider (ref/4, 0.2 ns late), refdet
  initial forever begin
    if (ref_on) begin
      ref_clk = 1'b1; #(T / 2.0);
      ref_clk = 1'b0; #(T / 2.0);
    end else #1;
  end
  logic [1:0] divc = 2'd0;
  always @(posedge ref_clk) divc <= divc + 2'd1;
  assign #0.2 clk = divc[1];
  real t_clk_edge = 0.0;
  always @(clk) begin
    t_clk_edge = $realtime;
    ref_lost   = 1'b0;
  end
  initial forever begin
    #5;
    if ($realtime - t_clk_edge > 150.0) ref_lost = 1'b1;
  end
  // the PFD's tap-12 flop held while a reference edge is overdue: vctrl slews down to VMIN
  real t_last_ref = 0.0;
  always @(posedge ref_clk) t_last_ref = $realtime;
  always #0.5 begin : pfd_hold
    real d;
    d = stage_delay(v, band);
    if (pfd_en && pfd_run && !stuck && !(armed && arm) && ($realtime - t_last_ref) > ((12.0 * d > T) ? 12.0 * d : T) + 0.5) begin
      v = v - SLEW * 0.5;
      if (v < VMIN) v = VMIN;
    end
  end
  initial forever #10 pclk = ~pclk;     // 50 MHz APB clock, unrelated to the reference
  always @(posedge clk) if (dut.st == dut.S_ACQ && arm !== 1'b0) arm_in_acq = 1;

  // ---------------- line
  function automatic real dhi(input int b);
    return scale * DHI0 * (G ** b);
  endfunction
  function automatic real stage_delay(input real vc, input int b);
    return dhi(b) * (1.0 + A * (V_HI - vc) / VW);
  endfunction
  function automatic real frac(input real x);
    return x - $floor(x);
  endfunction

  always @(posedge ref_clk) begin : line
    real d, e, tgt;
    logic [11:1] nr, nf;
    bit raw, pt;
    #0.5;                                  // ibuf and d0: tap0
    if (!stuck) begin
      d = stage_delay(v, band);
      for (int k = 1; k <= 11; k++) begin
        pt     = frac(-k * d / T) < 0.5;           // polarity-true level of tap k at tap0 rising
        raw    = pt ^ k[0];                        // the line inverts odd taps
        nr[k]  = raw ^ k[0];                       // an odd tap's sflop samples inverted
        pt     = frac((T / 2.0 - k * d) / T) < 0.5;
        raw    = pt ^ k[0];
        nf[k]  = raw ^ k[0];
      end
      s_r <= #0.1 nr;
      s_f <= #(T / 2.0 + 0.1) nf;
      tog <= #0.1 ~tog;
      if (pfd_en && pfd_run && armed && arm && (12.0 * d < T / 2.0 + TW || 12.0 * d > 1.5 * T - TW))
        arm_stalled = 1;                   // the arming leaves both flops clear: no pump
      else if (pfd_en && pfd_run) begin
        tgt = ((band == pair2_band) ? 2.0 * T : T) + e_static;
        e   = 12.0 * d - tgt;
        if (e > T) e = T;
        if (e < -T) e = -T;
        v = v + beta * e * VW / (12.0 * dhi(band) * A);
        if (v > VMAX) v = VMAX;
        if (v < VMIN) v = VMIN;
        d = stage_delay(v, band);
        if (band == pair2_band && (12.0 * d - 2.0 * T) < 0.02 && (12.0 * d - 2.0 * T) > -0.02
            && v > V_LO && v < V_HI) two_period_seen = 1;
        if ((v >= VMAX - 1e-6 || v <= VMIN + 1e-6) && 5.0 * d < T / 2.0 && 7.0 * d > T / 2.0
            && 11.0 * d < T) pinned_pattern_ok = 1;
      end
      pfd_run = pfd_en;                    // the PFD releases on a tap0 rising edge
    end
  end

  // gapdet (the top's tap0 is the inverted reference): toggle flops on tap0 rising and tap12 rising, XOR on tap0
  // falling, each 0.2 ns behind its edge (the tbufs and the flop)
  bit g0 = 0, g12 = 0;
  always @(negedge ref_clk) if (!stuck) begin : gap_toggles
    real d;
    d = stage_delay(v, band);
    fork
      begin #0.7; g0 = ~g0; end
      begin #(0.7 + 12.0 * d); g12 = ~g12; end
    join_none
  end
  always @(posedge ref_clk) if (!stuck) gs <= #0.7 (g0 ^ g12);

  // clamps, vwin
  always #2 begin
    if (hold)     v = v + (V_HI - v) * (1.0 - $exp(-2.0 / TAU_C));
    else if (hlo) v = v + (V_LO - v) * (1.0 - $exp(-2.0 / TAU_C));
    vw_lo = v < V_LO - 0.05;
    vw_hi = v > V_HI + 0.05;
  end

  // ---------------- spacing detector
  real a04_1 = 0, a04 = 0, a48_1 = 0, a48 = 0, a80_1 = 0, a80 = 0;
  function automatic real xorfrac(input real dly);   // mean of p ^ p delayed by dly, 50 % duty
    real u;
    u = frac(dly / T);
    return (u <= 0.5) ? 2.0 * u : 2.0 * (1.0 - u);
  endfunction
  function automatic real t_p(input int k);          // phase time of p0, p4, p8 after tap0, ns
    real d;
    int  c0, c4, c8;
    c0 = code0; c4 = code4; c8 = code8;
    d  = stage_delay(v, band);
    case (k)
      0:       return (c0 - 8) * STEP;
      4:       return 4.0 * d + (c4 - 8) * STEP + e4_mis;
      default: return 8.0 * d + (c8 - 8) * STEP + e8_mis;
    endcase
  endfunction
  always #1 begin : averagers
    real g04, g48, g80, t0, t4, t8;
    if (spdet_en && !stuck) begin
      t0 = t_p(0); t4 = t_p(4); t8 = t_p(8);
      g04 = VDD * xorfrac(t4 - t0) + (chop ? -o04 : o04);
      g48 = VDD * xorfrac(t8 - t4) + (chop ? -o48 : o48);
      g80 = VDD * xorfrac(t8 - t0) + (chop ? -o80 : o80);
    end else begin
      g04 = 0; g48 = 0; g80 = 0;
    end
    a04_1 = a04_1 + (g04 - a04_1) * (1.0 / TAU1);  a04 = a04 + (a04_1 - a04) * (1.0 / TAU2);
    a48_1 = a48_1 + (g48 - a48_1) * (1.0 / TAU1);  a48 = a48 + (a48_1 - a48) * (1.0 / TAU2);
    a80_1 = a80_1 + (g80 - a80_1) * (1.0 / TAU1);  a80 = a80 + (a80_1 - a80) * (1.0 / TAU2);
  end
  real settle_ps = 0.0, settle_worst = 0.0;   // the averagers' distance from settled at a strobe, ps
  int  strobes = 0;
  always @(posedge cmp_clk) begin : comparator
    real x, xs, t0, t4, t8, gain;
    x  = cmp_sel ? (a04 - a48) : (2.0 * a80 - a04 - a48);
    t0 = t_p(0); t4 = t_p(4); t8 = t_p(8);
    xs = cmp_sel ? (VDD * xorfrac(t4 - t0) - VDD * xorfrac(t8 - t4) + (chop ? o48 - o04 : o04 - o48))
                 : (2.0 * VDD * xorfrac(t8 - t0) - VDD * xorfrac(t4 - t0) - VDD * xorfrac(t8 - t4)
                    + (chop ? o04 + o48 - 2.0 * o80 : 2.0 * o80 - o04 - o48));
    gain = (cmp_sel ? 2.0 : 3.0) * VDD * 2.0 / (1000.0 * T);   // V a ps of the pi's own spacing
    if ($abs(x - xs) / gain > settle_ps) settle_ps = $abs(x - xs) / gain;
    strobes++;
    if ($test$plusargs("trace"))
      $display("# trace %0.3f us sel %0d chop %0d codes %0d %0d %0d resid %0.2f ps x %0.2f mV", $realtime / 1000.0,
               cmp_sel, chop, code0, code4, code8, $abs(x - xs) / gain, 1000.0 * x);
    if (chop) x = -x;
    cmp <= #1 (x + (cmp_sel ? voff1 : voff) > 0.0);
  end

  // ---------------- APB
  task automatic apb_write(input logic [5:0] a, input logic [31:0] d);
    @(posedge pclk); psel <= 1; pwrite <= 1; paddr <= a; pwdata <= d; penable <= 0;
    @(posedge pclk); penable <= 1;
    @(posedge pclk); psel <= 0; penable <= 0; pwrite <= 0;
  endtask
  task automatic apb_read(input logic [5:0] a, output logic [31:0] d, output logic err);
    @(posedge pclk); psel <= 1; pwrite <= 0; paddr <= a; penable <= 0;
    @(posedge pclk); penable <= 1;
    @(posedge pclk); d = prdata; err = pslverr; psel <= 0; penable <= 0;
  endtask
  localparam logic [5:0] A_ID = 6'h00, A_CTRL = 6'h04, A_OVR = 6'h08, A_DWAIT = 6'h0C, A_STATUS = 6'h10,
                         A_LOLCLR = 6'h14;

  // ---------------- bookkeeping
  int    scenarios = 0, failures = 0, scn_fail = 0, scn_checks = 0;
  string scn;
  real   t_rel;
  task automatic begin_scn(input string name);
    scn = name; scn_fail = 0; scn_checks = 0; scenarios++;
  endtask
  task automatic check(input bit ok, input string what);
    scn_checks++;
    if (!ok) begin
      scn_fail++; failures++;
      $display("#   FAIL %s: %s (t = %0.3f us)", scn, what, $realtime / 1000.0);
    end
  endtask
  task automatic end_scn();
    $display("scenario %-16s %s  (%0d checks, %0d failed)", scn, scn_fail ? "FAIL" : "pass", scn_checks,
             scn_fail);
  endtask

  // dwait != 0: DWAIT written before rst_n rises
  task automatic power_up(input real t_ns, input logic [31:0] dwait = 0);
    rst_n = 0; presetn = 0;
    T = t_ns; ref_on = 1; scale = 1.0; A = 0.9; pair2_band = -1; stuck = 0;
    e_static = 0; e4_mis = 0; e8_mis = 0; settle_ps = 0.0;
    voff = 0.005; voff1 = 0.005; o04 = 0.004; o48 = -0.003; o80 = 0.002;
    v = 0.0; two_period_seen = 0; pinned_pattern_ok = 0; VMAX = V_HI + 0.10; armed = 0; arm_stalled = 0;
    arm_in_acq = 0;
    #200;
    presetn = 1;
    #40;
    if (dwait != 0) begin
      apb_write(A_DWAIT, dwait);
      #100;
    end
    rst_n = 1;
    t_rel = $realtime;
  endtask
  // wait for lock (or time out); returns the time from t_rel in us, or -1
  task automatic wait_lock(input real tmax_us, output real t_us);
    real t0;
    t0 = $realtime;
    while (!lock && ($realtime - t0) < tmax_us * 1000.0) #20;
    t_us = lock ? ($realtime - t_rel) / 1000.0 : -1.0;
  endtask
  function automatic int expect_band(input real tp);   // slowest band with 7 D(V_HI) < T/2
    for (int b = 7; b >= 0; b--) if (7.0 * dhi(b) < tp / 2.0) return b;
    return 0;
  endfunction
  function automatic bit locked_ok();      // the plant's own view: 12 D within 10 ps of T, vctrl inside
    real d;
    d = stage_delay(v, band);
    return (12.0 * d - T - e_static < 0.010) && (12.0 * d - T - e_static > -0.010)
           && v > V_LO && v < V_HI;
  endfunction
  function automatic real spacing_err(input int k);   // ps: t4 - t0 - T/3 (k = 4), t8 - t0 - 2T/3 (k = 8)
    return 1000.0 * ((k == 4) ? (t_p(4) - t_p(0) - T / 3.0) : (t_p(8) - t_p(0) - 2.0 * T / 3.0));
  endfunction

  // ---------------- scenarios
  logic [31:0] rd;
  logic        err;
  real         t_us;

  task automatic note_settle();
    if (settle_ps > settle_worst) settle_worst = settle_ps;
  endtask

  // a die at 160 MHz at reset values (dw = 0; else that DWAIT written before rst_n rises): start time, spacing
  // after trim, pi 0's use (moves: pis whose result needed pi 0), settling at every decision
  real start_worst = 0.0;
  int  start_missing = 0;        // dies without a start time (no lock): start_worst_us is not printed
  task automatic scn_die(input string name, input real e8m, input real e4m, input real vo, input bit no_avg_off,
                         input int exp_moves, input logic [31:0] dw = 0, input real vo1 = 0.005);
    bit    at_reset;
    string dws;
    at_reset = dw == 0;
    if (at_reset) dws = "at reset";
    else          dws = $sformatf("0x%08h", dw);
    begin_scn(name);
    power_up(6.25, dw);
    e8_mis = e8m; e4_mis = e4m; voff = vo;    // vo: pi 8's decision only
    voff1 = vo1;                              // vo1: pi 4's
    if (no_avg_off) begin o04 = 0; o48 = 0; o80 = 0; end
    wait_lock(40.0, t_us);
    apb_read(A_STATUS, rd, err);
    check(lock === 1'b1 && locked_ok(), "lock");
    check(rd[11] == 1'b0, $sformatf("trim passed (status 0x%08h)", rd));
    check(rd[15:14] == exp_moves, $sformatf("pis that needed pi 0: %0d, expected %0d", rd[15:14], exp_moves));
    check($abs(spacing_err(4)) <= 1000.0 * STEP + 0.01 && $abs(spacing_err(8)) <= 1000.0 * STEP + 0.01,
          $sformatf("spacing within one step: e4 %0.1f ps, e8 %0.1f ps", spacing_err(4), spacing_err(8)));
    check(t_us > 0 && t_us <= 20.0, $sformatf("start within 20 us (%0.2f us)", t_us));
    check(settle_ps <= 1.0, $sformatf("averagers settled within 1 ps at every decision (%0.2f ps)", settle_ps));
    note_settle();
    if (at_reset) begin
      if (t_us < 0) start_missing++;
      else if (t_us > start_worst) start_worst = t_us;
    end
    $display("# start_us %s: %0.2f (160 MHz, DWAIT %s; codes %0d %0d %0d, e4 %0.1f ps, e8 %0.1f ps, settle %0.2f ps)",
             scn, t_us, dws, code0, code4, code8, spacing_err(4),
             spacing_err(8), settle_ps);
    end_scn();
  endtask

  // lock at a reference at reset values
  // random dies at 160 MHz (seeded): e4 and e8 Gaussian, sigma 20 ps (3 sigma 60 ps, the architecture's
  // mismatch), the comparator's offsets uniform within +-8 mV and the averagers' within +-5 mV. Each must lock
  // within 20 us with settled decisions; a die whose trim passes must end within one step plus 1 ps (the
  // settling allowed at a decision) on both spacings; a die out of the trims' reach ends with trim_fail.
  int gseed = 20261221;
  function automatic real gauss();                    // about N(0, 1): the sum of 12 uniforms (seed gseed)
    real g;
    g = -6.0;
    for (int k = 0; k < 12; k++) g += $dist_uniform(gseed, 0, 1000000) / 1.0e6;
    return g;
  endfunction
  task automatic scn_random_dies(input int n);
    int    nfail;
    real   e8m, e4m;
    string tf;
    begin_scn("dies160_random");
    nfail = 0;
    for (int i = 0; i < n; i++) begin
      power_up(6.25);
      e8m   = 0.020 * gauss();
      e4m   = 0.020 * gauss();
      e8_mis = e8m; e4_mis = e4m;
      voff  = $dist_uniform(gseed, -8000, 8000) / 1.0e6;
      voff1 = $dist_uniform(gseed, -8000, 8000) / 1.0e6;
      o04   = $dist_uniform(gseed, -5000, 5000) / 1.0e6;
      o48   = $dist_uniform(gseed, -5000, 5000) / 1.0e6;
      o80   = $dist_uniform(gseed, -5000, 5000) / 1.0e6;
      wait_lock(40.0, t_us);
      apb_read(A_STATUS, rd, err);
      check(lock === 1'b1 && locked_ok(), $sformatf("die %0d: lock", i));
      check(t_us > 0 && t_us <= 20.0, $sformatf("die %0d: start within 20 us (%0.2f us)", i, t_us));
      check(settle_ps <= 1.0, $sformatf("die %0d: settled within 1 ps (%0.2f ps)", i, settle_ps));
      if (rd[11]) nfail++;
      else check($abs(spacing_err(4)) <= 1000.0 * STEP + 1.0 && $abs(spacing_err(8)) <= 1000.0 * STEP + 1.0,
                 $sformatf("die %0d: spacing within one step and 1 ps: e4 %0.1f ps, e8 %0.1f ps", i,
                           spacing_err(4), spacing_err(8)));
      note_settle();
      if (t_us < 0) start_missing++;
      else if (t_us > start_worst) start_worst = t_us;
      tf = rd[11] ? ", trim_fail" : "";
      $display("# die %0d: e8 %0.1f e4 %0.1f ps at code 8; start %0.2f us, codes %0d %0d %0d, e4 %0.1f e8 %0.1f ps%s",
               i, 1000.0 * e8m, 1000.0 * e4m, t_us, code0, code4, code8, spacing_err(4), spacing_err(8), tf);
    end
    $display("# dies160_random: %0d of %0d out of the trims' reach (trim_fail)", nfail, n);
    end_scn();
  endtask

  task automatic scn_lock(input real f_mhz);
    int eb;
    begin_scn($sformatf("lock_%0.0f", f_mhz));
    power_up(1000.0 / f_mhz);
    eb = expect_band(T);
    wait_lock(40.0, t_us);
    check(lock === 1'b1, "lock within 40 us");
    check(band == eb, $sformatf("band %0d, expected %0d", band, eb));
    check(locked_ok(), "plant locked: 12 D = T within 10 ps, vctrl inside the window");
    check(lol === 1'b0, "lol low");
    check(!hold && !hlo && pfd_en && !spdet_en, "hold, hlo, spdet off and PFD on");
    check($abs(spacing_err(4)) <= 1000.0 * STEP + 0.01 && $abs(spacing_err(8)) <= 1000.0 * STEP + 0.01,
          $sformatf("spacing after trim within one step: e4 %0.1f ps, e8 %0.1f ps", spacing_err(4),
                    spacing_err(8)));
    #3000;
    check(lock === 1'b1 && lol === 1'b0, "still locked 3 us later (supervising checks pass)");
    check(settle_ps <= 1.0, $sformatf("averagers settled within 1 ps at every decision (%0.2f ps)", settle_ps));
    note_settle();
    $display("# start_us %s: %0.2f (reset release to lock, DWAIT at reset; band %0d, codes %0d %0d %0d, settle %0.2f ps)",
             scn, t_us, band, code0, code4, code8, settle_ps);
    end_scn();
  endtask

  // a reference gap of gap_ns at lock (200 MHz): lock must fall within two periods of the first missing edge
  // (gap_ns >= 50: vctrl leaves the window during the gap) or within four clk cycles of the reference's
  // return (the taps); lol set and sticky. The plant relocks by itself: lock returns with the next passing
  // check, without a restart. two_t: after the gap the plant's PFD pairs two periods in the present band, so
  // the check fails and auto_restart (on) restarts the start-up, which relocks one band lower. armd: the plant's
  // PFD has its arming (vctrl holds through the gap, the taps keep their pattern): only gapdet's gs sees the gap,
  // and lock must fall within two periods of the reference's return, with STATUS gap set; the controller's arm,
  // set by its check, must stay high from before the gap through lock's drop and the recheck to lock's return.
  task automatic scn_gap(input string name, input real gap_ns, input bit two_t, input bit autorst,
                         input bit armd = 0);
    real t_first, t_back, t_fall, t_lol;
    bit  arm_dropped;
    logic [3:0] c0, c4, c8;
    logic [2:0] b0;
    begin_scn(name);
    power_up(5.0, DW200);
    if (autorst) apb_write(A_CTRL, 32'h0000_0003);
    wait_lock(40.0, t_us);
    #3000;
    check(lock === 1'b1 && lol === 1'b0, "locked before the gap");
    check(arm === 1'b1, "arm high once locked");
    c0 = code0; c4 = code4; c8 = code8; b0 = band;
    arm_dropped = 0;
    @(posedge ref_clk);
    t_first = $realtime + T;               // the first missing edge
    t_back  = t_first + gap_ns;
    t_fall  = -1.0; t_lol = -1.0;
    ref_on  = 0;
    if (two_t) pair2_band = band;
    armed = armd;
    fork
      begin
        #(T + gap_ns - 0.5);
        ref_on = 1;
      end
      while ($realtime < t_back + 2000.0 && (t_fall < 0 || t_lol < 0)) begin
        #0.1;
        if (t_fall < 0 && lock !== 1'b1) t_fall = $realtime;
        if (t_lol < 0 && lol === 1'b1) t_lol = $realtime;
        if (arm !== 1'b1) arm_dropped = 1;
      end
    join
    check(ref_lost === 1'b0, "refdet did not trip (the gap is shorter than its timer)");
    if (armd)
      check(t_fall > 0 && t_fall - t_back <= 2.0 * T,
            $sformatf("lock fell within two periods of the reference's return (%0.1f periods)", (t_fall - t_back) / T));
    else if (gap_ns >= 50.0)
      check(t_fall > 0 && t_fall - t_first <= 2.0 * T,
            $sformatf("lock fell within two periods of the first missing edge (%0.1f periods)",
                      (t_fall - t_first) / T));
    else
      check(t_fall > 0 && t_fall - t_back <= 16.0 * T,
            $sformatf("lock fell within four clk cycles of the reference's return (%0.1f periods)",
                      (t_fall - t_back) / T));
    check(t_lol > 0 && t_lol - t_fall <= 4.5 * T,
          $sformatf("lol set within one clk cycle of lock's fall (%0.1f periods after it)", (t_lol - t_fall) / T));
    #(20.0 * T);
    check(lock === 1'b0 && lol === 1'b1, "lock stays low and lol set once the clock runs again");
    $display("# gap %s: lock fell %0.1f periods after the first missing edge (%0.1f after the reference %s), %s",
             scn, (t_fall - t_first) / T, (t_fall - t_back) / T, "returned", $sformatf("lol %0.1f periods after lock",
             (t_lol - t_fall) / T));
    if (!two_t) begin
      t_rel = t_back;
      while (!lock && ($realtime - t_back) < 10000.0) begin
        #1;
        if (arm !== 1'b1) arm_dropped = 1;
      end
      wait_lock(10.0, t_us);
      if (armd) check(!arm_dropped && arm === 1'b1, "arm held from before the gap through the recheck to lock");
      check(lock === 1'b1 && locked_ok(), "lock returns with the next passing check");
      check(lol === 1'b1, "lol stays set");
      check(band == b0 && code0 == c0 && code4 == c4 && code8 == c8, "no restart: band and codes kept");
      $display("# gap %s: lock back %0.2f us after the reference returned", scn, t_us);
      apb_read(A_STATUS, rd, err);
      check(rd[29] === 1'b1, $sformatf("STATUS gap set (0x%08h)", rd));
      if (armd) check(v > V_LO + 0.05 && v < V_HI - 0.05, "vctrl held through the gap (arming; scenario valid)");
    end else begin
      #2000;
      check(hold === 1'b1 || band != b0, "the failed check restarted the start-up (auto_restart)");
      t_rel = t_back;
      wait_lock(40.0, t_us);
      check(lock === 1'b1 && locked_ok() && band == b0 - 3'd1,
            $sformatf("relock one band lower after the restart (band %0d, was %0d)", band, b0));
      check(lol === 1'b1, "lol stays set");
      $display("# gap %s: relock %0.2f us after the reference returned (band %0d)", scn, t_us, band);
    end
    end_scn();
  endtask

  initial begin
    $timeformat(-6, 3, " us", 10);
    // ---- 1-3: lock at 160, 200, 250 MHz
    scn_lock(160.0);
    scn_lock(200.0);
    scn_lock(250.0);

    // ---- 4: lock at two periods rejected (band 7 forced at 250 MHz, where 12 D = 2 T lies in the window)
    begin_scn("two_periods");
    power_up(4.0);
    pair2_band = 7;
    apb_write(A_OVR, 32'h0000_0071);      // band override 7
    apb_write(A_CTRL, 32'h0000_0101);     // restart (trim_en kept)
    wait_lock(40.0, t_us);
    check(lock === 1'b0, "no lock");
    check(two_period_seen, "the plant's loop did settle at two periods with vctrl inside (scenario valid)");
    check(lol === 1'b1, "lol set");
    apb_read(A_STATUS, rd, err);
    check(rd[3:0] == 4'd9 && rd[13:12] == 2'd2, $sformatf("status: FAIL after two retries (0x%08h)", rd));
    check(arm === 1'b0, "arm low in FAIL");
    end_scn();

    // ---- 5: stuck line rejected (locked at 200 MHz, then the line stops with the locked pattern sampled)
    begin_scn("stuck_line");
    power_up(5.0);
    wait_lock(40.0, t_us);
    check(lock === 1'b1, "lock before the line stops");
    stuck = 1;
    #5000;
    check(lock === 1'b0, "lock cleared by the supervising check (tog stopped)");
    check(arm === 1'b0, "arm cleared by the failed supervising check");
    check(lol === 1'b1, "lol set");
    check(!vw_lo && !vw_hi, "vctrl inside the window (only tog can see the stop)");
    end_scn();

    // ---- 6: pinned loop rejected (slow line at 250 MHz: vctrl at the pump's upper limit, taps read right)
    begin_scn("pinned_loop");
    power_up(4.0);
    scale = 2.03;
    wait_lock(40.0, t_us);
    check(lock === 1'b0, "no lock");
    check(pinned_pattern_ok, "the plant sat at the clamp with a passing tap pattern (scenario valid)");
    check(lol === 1'b1, "lol set");
    check(hold === 1'b1 && pfd_en === 1'b0, "controller parked: hold, PFD off");
    end_scn();

    // ---- 7: reference lost and lol; relock with auto_restart; a check failure restarts
    begin_scn("ref_lost_relock");
    power_up(5.0);
    apb_write(A_CTRL, 32'h0000_0003);     // trim_en, auto_restart
    wait_lock(40.0, t_us);
    check(lock === 1'b1, "lock");
    ref_on = 0;
    #400;
    check(ref_lost === 1'b1, "refdet flags the loss");
    check(lol === 1'b1 && lock === 1'b0, "lol set, lock cleared while the reference is absent");
    check(hold === 1'b1 && pfd_en === 1'b0, "hold forced, PFD off while the reference is absent");
    check(arm === 1'b0, "arm cleared while the reference is absent");
    #600;
    ref_on = 1;
    t_rel = $realtime;
    wait_lock(40.0, t_us);
    check(lock === 1'b1, "relock after the reference returns");
    $display("# start_us %s: %0.2f (reference return to lock)", scn, t_us);
    check(lol === 1'b1, "lol sticky after relock");
    apb_write(A_LOLCLR, 32'h1);
    #1000;
    check(lol === 1'b0, "lol cleared by a LOLCLR write");
    stuck = 1;                            // a failed supervising check with auto_restart
    #4000;
    check(lol === 1'b1, "lol set by the failed check");
    stuck = 0;
    t_rel = $realtime;
    wait_lock(40.0, t_us);
    check(lock === 1'b1, "auto_restart relocks");
    $display("# start_us %s_auto: %0.2f (line restart to lock)", scn, t_us);
    end_scn();

    // ---- 8: registers and overrides
    begin_scn("registers");
    power_up(5.0);
    apb_read(A_ID, rd, err);     check(rd == 32'h5833_0002 && !err, "ID");
    apb_read(A_CTRL, rd, err);   check(rd == 32'h1 && !err, "CTRL reset value 0x1 (trim_en)");
    apb_read(A_OVR, rd, err);
    check(rd == 32'h0088_8000 && !err, $sformatf("OVR reset 0x00888000 (0x%08h)", rd));
    apb_read(A_DWAIT, rd, err);
    check(rd == 32'h0001_0817 && !err, $sformatf("DWAIT reset AUTO, 23, DSTEP 8 (0x%08h)", rd));
    apb_read(6'h18, rd, err);    check(err === 1'b1, "pslverr on 0x18");
    apb_read(6'h3C, rd, err);    check(err === 1'b1, "pslverr on 0x3C");
    apb_read(6'h02, rd, err);    check(err === 1'b1, "pslverr on an unaligned 0x02");
    apb_write(6'h20, 32'hFFFF_FFFF);
    check(pready === 1'b1, "pready high");
    apb_write(A_DWAIT, DW160);  apb_read(A_DWAIT, rd, err);  check(rd == DW160, "DWAIT written");
    wait_lock(40.0, t_us);
    check(lock === 1'b1, "lock with the 160 MHz DWAIT at 200 MHz");
    apb_read(A_STATUS, rd, err);
    check(rd[3:0] == 4'd7 || rd[3:0] == 4'd8, "status state LOCK/MON");
    check(rd[6:4] == band && rd[8] == 1'b1 && rd[9] == 1'b0 && rd[10] == 1'b1,
          $sformatf("status band, lock, lol, trimmed (0x%08h)", rd));
    check(rd[19:16] == code0 && rd[23:20] == code4 && rd[27:24] == code8, "status codes");
    // overrides: written while locked, act at the restart only
    apb_write(A_OVR, {8'd0, 4'd11, 4'd5, 4'd3, 3'd0, 1'b1, 1'b0, 3'd4, 3'd0, 1'b1});
    apb_read(A_OVR, rd, err);   check(rd == 32'h00B5_3141, $sformatf("OVR read back (0x%08h)", rd));
    #2000;
    check(band == 3'd5 && lock === 1'b1, "override not applied before a restart");
    apb_write(A_CTRL, 32'h0000_0101);
    #500;
    check(lock === 1'b0 && hold === 1'b1, "restart write restarts");
    t_rel = $realtime;
    wait_lock(40.0, t_us);
    check(lock === 1'b1 && band == 3'd4, $sformatf("lock in the override band 4 (band %0d)", band));
    check(code0 == 4'd3 && code4 == 4'd5 && code8 == 4'd11, "override codes, no trim");
    $display("# start_us %s_override: %0.2f (restart to lock, search and trim skipped)", scn, t_us);
    end_scn();

    // ---- 9: a calibration that cannot succeed: tap 8 150 ps early, beyond pi 8 and pi 0 together
    begin_scn("trim_unreachable");
    power_up(5.0);
    e8_mis = -0.150;
    wait_lock(40.0, t_us);
    apb_read(A_STATUS, rd, err);
    check(lock === 1'b1, "lock (the loop is locked; the trim result is reported)");
    check(rd[11] === 1'b1, $sformatf("trim_fail set (0x%08h)", rd));
    check(code8 == 4'd15 && code0 == 4'd0 && rd[15:14] != 2'd0,
          $sformatf("codes reached: code8 %0d and pi 0 %0d, both at their ends (pis that moved pi 0: %0d)",
                    code8, code0, rd[15:14]));
    check(!spdet_en, "spdet off after the trim");
    $display("# start_us %s: %0.2f (band %0d, codes %0d %0d %0d, e8 %0.1f ps)", scn, t_us, band, code0,
             code4, code8, spacing_err(8));
    end_scn();

    // ---- 10: design review R9: 80 ps static error, -20 ps on tap 8, 15 mV comparator offset
    begin_scn("trim_r9");
    power_up(5.0);
    e_static = 0.080; e8_mis = -0.020; voff = 0.015; voff1 = 0.015;
    $display("# trim_r9 before trim: e4 %0.1f ps, e8 %0.1f ps", 80.0 / 3.0, 2.0 * 80.0 / 3.0 - 20.0);
    wait_lock(40.0, t_us);
    apb_read(A_STATUS, rd, err);
    check(lock === 1'b1 && rd[11] == 1'b0, "lock, trim passed");
    check($abs(spacing_err(4)) <= 1000.0 * STEP + 0.01,
          $sformatf("e4 after trim %0.1f ps within one step", spacing_err(4)));
    check($abs(spacing_err(8)) <= 1000.0 * STEP + 0.01,
          $sformatf("e8 after trim %0.1f ps within one step", spacing_err(8)));
    $display("# start_us %s: %0.2f (codes %0d %0d %0d, pi 0 moves %0d, e4 %0.1f ps, e8 %0.1f ps)", scn, t_us,
             code0, code4, code8, rd[15:14], spacing_err(4), spacing_err(8));
    end_scn();

    // ---- 11: reference absent at power-up, then present
    begin_scn("ref_absent_start");
    power_up(5.0);
    ref_on = 0;
    #2000;
    check(ref_lost === 1'b1 && lol === 1'b1, "ref_lost and lol while absent");
    check(hold === 1'b1 && pfd_en === 1'b0 && lock === 1'b0, "hold, PFD off, no lock");
    ref_on = 1;
    t_rel = $realtime;
    wait_lock(40.0, t_us);
    check(lock === 1'b1, "lock once the reference arrives");
    $display("# start_us %s: %0.2f (reference arrival to lock)", scn, t_us);
    end_scn();

    // ---- 12: a retry at a lower band: in band 7 at 160 MHz the PFD pairs two periods and pins vctrl
    begin_scn("retry_lower_band");
    power_up(6.25);
    pair2_band = 7;
    wait_lock(40.0, t_us);
    apb_read(A_STATUS, rd, err);
    check(lock === 1'b1 && band == 3'd6, $sformatf("lock in band 6 (band %0d)", band));
    check(rd[13:12] == 2'd1, "one retry in the status");
    check(locked_ok(), "plant locked");
    $display("# start_us %s: %0.2f (160 MHz with one retry)", scn, t_us);
    end_scn();

    // ---- 13: long-end trial fails on the searched band (range 1.3): the next slower band is taken
    begin_scn("long_end_short");
    power_up(5.0);
    A = 0.3;
    wait_lock(40.0, t_us);
    check(lock === 1'b1 && locked_ok(), "lock");
    check(band == expect_band(T) + 1, $sformatf("band %0d, one slower than the search's %0d", band,
                                                 expect_band(T)));
    $display("# start_us %s: %0.2f (band %0d)", scn, t_us, band);
    end_scn();

    // ---- 14: second review S2: a band whose long end lies far past T (range 3.5: tap 11 reads high at V_lo)
    begin_scn("long_end_wide");
    power_up(5.0);
    A = 2.5;
    wait_lock(40.0, t_us);
    check(lock === 1'b1 && locked_ok(), "lock");
    check(band == expect_band(T), $sformatf("band %0d kept (search %0d)", band, expect_band(T)));
    check(frac(-11.0 * stage_delay(V_LO, band) / T) < 0.5,
          "tap 11 reads high at V_lo (a trial on tap 11 alone would reject the band; scenario valid)");
    $display("# start_us %s: %0.2f (band %0d)", scn, t_us, band);
    end_scn();

    // ---- 15: a restart write in the middle of the trim: the trim stops, the start runs again
    begin_scn("restart_in_trim");
    power_up(5.0);
    wait (spdet_en === 1'b1 && dut.st == dut.S_TRIM);
    #1000;
    apb_write(A_CTRL, 32'h0000_0101);
    #500;
    check(spdet_en === 1'b0 && hold === 1'b1 && lock === 1'b0, "trim stopped, hold, spdet off");
    check(code0 == 4'd8 && code4 == 4'd8 && code8 == 4'd8, "codes back to 8");
    t_rel = $realtime;
    wait_lock(40.0, t_us);
    apb_read(A_STATUS, rd, err);
    check(lock === 1'b1 && locked_ok() && rd[11] == 1'b0 && rd[10] == 1'b1, "lock and a full trim after it");
    $display("# start_us %s: %0.2f (restart write to lock)", scn, t_us);
    end_scn();

    // ---- 16: 160 MHz at reset values and one retry (nominal die): the start budget
    begin_scn("retry_160");
    power_up(6.25);
    pair2_band = 7;
    wait_lock(40.0, t_us);
    check(lock === 1'b1 && band == 3'd6 && locked_ok(), "lock in band 6 after one retry");
    check(t_us > 0 && t_us <= 20.0, $sformatf("start within 20 us with one retry (%0.2f us)", t_us));
    check(settle_ps <= 1.0, $sformatf("averagers settled within 1 ps at every decision (%0.2f ps)", settle_ps));
    note_settle();
    $display("# start_us %s: %0.2f (160 MHz, reset values, one retry)", scn, t_us);
    end_scn();

    // ---- 17-24: dies at 160 MHz (W1, W7): nominal; pi 8 out of its range by 4 codes, and by 6 with tap 4 as
    // early (p0 late: pi 0 takes it for both); pi 4 out of its range either way (pi 0 and pi 8 move together);
    // both; and W7's case: e8 one step beyond pi 8's range with a comparator offset of two steps on pi 8's
    // decision (each chop state off by two steps)
    scn_die("die160_nominal", 0.0, 0.0, 0.005, 0, 0);
    scn_die("die160_pi8_out4", -11.0 * STEP, 0.0, 0.005, 0, 1);
    scn_die("die160_p0_late6", -14.0 * STEP, -6.0 * STEP, 0.005, 0, 1);
    scn_die("die160_pi4_late", 0.0, -12.0 * STEP, 0.005, 0, 1);
    scn_die("die160_pi4_early", 0.0, 12.0 * STEP, 0.005, 0, 1);
    scn_die("die160_both_out", -11.0 * STEP, -13.0 * STEP, 0.005, 0, 2);
    // chop states about five codes apart on pi 8 and four on pi 4 (comparator offsets 24 and 15 mV, averagers'
    // none), pi 8 four codes early, pi 4 seven late: spur sample 18's figures at 160 MHz (the slowest start of
    // run N); in _anti pi 4's chop distance runs against pi 8's, so the trim's guess for it is wrong by 8 codes
    scn_die("die160_wide_chop", -4.0 * STEP, 7.0 * STEP, 0.024, 1, 0, 0, 0.015);
    scn_die("die160_wide_chop_anti", -4.0 * STEP, 7.0 * STEP, 0.024, 1, 0, 0, -0.015);
    scn_die("w7_chop_limit", -8.0 * STEP, 0.0, 2.0 * 1000.0 * STEP * 3.0 * VDD * 2.0 / 6250.0, 1, 1);
    scn_random_dies(12);
    // one of these dies with the register's counts for 160 MHz written (AUTO clear): the override
    scn_die("die160_both_out_dw160", -11.0 * STEP, -13.0 * STEP, 0.005, 0, 2, DW160);

    // ---- 26-28: reference gaps at lock (W6): the plant's PFD flop holds and vctrl slews to its floor
    scn_gap("gap_50ns", 50.0, 0, 0);
    scn_gap("gap_one_pulse", 5.0, 0, 0);
    scn_gap("gap_50ns_2T_restart", 50.0, 1, 1);
    // ---- 29-30: the same gaps with the PFD's arming: vctrl and the taps hold, gapdet alone sees them (X6)
    scn_gap("gap_armed_one_pulse", 5.0, 0, 0, 1);
    scn_gap("gap_armed_50ns", 50.0, 0, 0, 1);

    // ---- 31: the arming from the controller (X3): a plant PFD with its arming, effective only with arm high. In
    // band 7 at 160 MHz the line at V_hi is 0.55 T (range 2.2, so the long-end trial passes): acquisition with arm
    // low pulls it to T; an armed PFD would stall there (12 D < T/2 + t_w) and the check would fail
    begin_scn("arm_acq_short_line");
    power_up(6.25);
    armed = 1;
    A = 1.2;
    scale = 0.55 * 6.25 / (12.0 * DHI0 * (G ** 7));
    wait_lock(40.0, t_us);
    apb_read(A_STATUS, rd, err);
    check(lock === 1'b1 && locked_ok() && band == 3'd7, $sformatf("lock in band 7 (band %0d)", band));
    check(rd[13:12] == 2'd0, $sformatf("no retry (status 0x%08h)", rd));
    check(!arm_in_acq, "arm low through acquisition");
    check(!arm_stalled, "the plant's PFD compared every pair (arming off until the check)");
    check(arm === 1'b1, "arm high once locked");
    $display("# start_us %s: %0.2f (160 MHz, band 7 at 0.55 T from V_hi)", scn, t_us);
    end_scn();

    // ---- 32: arm set by the check, cleared by a restart write and low through the new start, set again
    begin_scn("arm_restart");
    power_up(5.0);
    armed = 1;
    wait_lock(40.0, t_us);
    check(lock === 1'b1 && arm === 1'b1, "arm high once locked");
    check(!arm_in_acq, "arm low through the first acquisition");
    apb_write(A_CTRL, 32'h0000_0101);     // restart (trim_en kept)
    #500;
    check(arm === 1'b0 && hold === 1'b1 && lock === 1'b0, "arm cleared by the restart write");
    t_rel = $realtime;
    wait_lock(40.0, t_us);
    check(lock === 1'b1 && locked_ok() && arm === 1'b1, "relock, arm high again");
    check(!arm_in_acq, "arm low through the new start's acquisition");
    $display("# start_us %s: %0.2f (restart write to lock)", scn, t_us);
    end_scn();

    if (start_missing == 0) $display("start_worst_us = %0.2f", start_worst);
    else $display("# start_worst_us not given: %0d dies did not lock", start_missing);
    if (strobes > 0) $display("settle_worst_ps = %0.3f", settle_worst);
    $display("scenarios = %0d", scenarios);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2_000_000;
    $display("# time-out of the whole bench");
    $display("scenarios = %0d", scenarios);
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
