Design review table
===================

Every finding of the design reviews of aleph-tripler, with its failing case, its severity, the fix in the
design (or the reason there is none), the test or run that covers it, and whether that test or run has been
executed. R1-R12 are the findings of the plan's design review; S1-S6 the cases of the second review of the
plan; V1-V11 the review of the first transistor loop (the specification's first stage); L1-L7 the faults met
in drawing pi and xor3 (its third stage); W1-W11 the review of the calibrated loop; X1-X7 the review of the every-die loop (with the
specification's jitter and power). Severity: **high**
(a row of the specification fails or a lock is wrong), **medium** (a margin or a budget is lost), **low**
(words, records, tooling).

Runs named here:

- **run D**: ``bash .ci/run`` in a clean clone of commit 2e8781d with an empty HOME, 2026-12-20.
- **run G**: ``bash .ci/run`` in a clean clone of commit 68c09bc with an empty HOME, 2026-12-20 (the README's
  Results). Its model bench stopped before printing a figure in that folder (design failures: the model's cold
  start found no controller in a folder named with capitals); its log holds the model's beta and bw_mhz,
  printed before the cold start.
- **run H**: the same in a clean clone of commit 8b5a37a (the model's path fix), 2026-12-20: the model bench's
  beta, bw_mhz and start_us at tt, ss and ff.
- **first sign-off of 7769c00**: the same in a clean clone of commit 7769c00, stopped after 32 minutes; the only
  run of the spur bench over its samples (10 of 30 finished).
- **run I**: ``bash .ci/run`` in a clean clone of commit 1b229bb with an empty HOME, 2026-12-21: the model with
  the line's bias lag and the fitted detector, the loop bench's comparison with the model, the spur bench over
  its 30 samples in the sign-off.
- **run J**: the same in a clean clone of commit a0f6fac, 2026-12-21 (the loop bench with the controller's RTL
  in d_cosim).
- **run L**: ``bash .ci/run`` in a clean clone of commit 18cfb49 with an empty HOME, 2026-12-21 (pi and xor3
  drawn, every loop bench on their extracted netlists); the README's Results.
- **run M**: the same in a clean clone of commit decbeb4 (docs and five tests added), 2026-12-21: the same
  verdicts and figures.
- **run N**: ``bash .ci/run`` in a clean clone of commit c587f75 with an empty HOME, 2026-12-21 (the controller's
  trim reworked, lock by the controller's own pin, the searched bands, the loop at 250 MHz); the README's Results.
  Clean-clone runs of 4f03b00 (stopped after its spur samples: the PFD's gap arming) and of 8cb5bb8 (failed on
  model_step at ff, 49 %: the loop bench's preset deck too short) came before it.
- **run O**: ``bash .ci/run`` in a clean clone of commit 4f9c710 with an empty HOME, 2026-12-22 (the trim's
  chop-distance start, the loop's trtol and preset fix, the benches' CPU cuts); the README's Results.
- **design runs**: ``signoff sim signoff/tripler.toml BENCH --corner C`` on the tree as it stood on 2026-12-20,
  before run G; they are named so where a figure comes from one.

First review (R1-R12)
---------------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 6 22 22 20

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - ran
   * - R1 odd taps inverted
     - raw taps 1..11 read 10101x01010 at lock, so the band search saw tap 1 high and chose band 0
     - high
     - sflop's qb is the corrected sample of an odd tap; the controller reads corrected taps
     - loop bench prints raw and corrected bits at lock; logic bench's plant inverts odd taps
     - yes: run D (raw 10101101010, corrected 00000111111, tt); logic bench, run G
   * - R2 range ends outside the pump's window
     - ss at 250 MHz could not reach 333 ps; ff at 160 MHz reached 521 ps only at the floor
     - high
     - every range taken with vctrl inside V_lo..V_hi; hold clamps to V_hi
     - bands bench: vctrl at 333 ps (band 0) and 521 ps (band 7), every corner and the four crossings
     - yes: run G and doc/crossings.md
   * - R3 band rule without margin
     - a band just meeting range 1.2 x step locked 0.9 % from its end
     - medium
     - range >= 1.32 x step (1.7 at the largest binary step); long-end trial after the search
     - bands bench prints each band's range over step; logic bench scenarios long_end_short, long_end_wide;
       a 3 % supply step after lock
     - in part: bands and logic, run G; the supply step is not run
   * - R4 pinned loop read as locked
     - the tap check accepts 0.84-1.09 T, so a loop pinned at a rail kept lock
     - high
     - vwin on vctrl; the check needs vwin inside
     - rows vwin_lo, vwin_hi; logic scenario pinned_loop; fault vwin_tap_high
     - yes: run G
   * - R5 reference loss froze the flags
     - with the reference stopped, lock stayed 1 and vctrl ran to a rail
     - high
     - refdet (timer reset by clk_div) resets the controller, forces hold, sets lol
     - rows refdet_trip, refdet_no_false_trip; logic scenarios ref_lost_relock, ref_absent_at_power_up; a
       transistor loop run with the reference stopped 2 us
     - in part: rows and logic, run G; the transistor run is not built. A held DN reaches the rail in 5-10 ns,
       before any timer can trip (design failures, refdet cannot beat the rail)
   * - R6 unequal tap loads
     - pi, sampler and PFD inputs on some taps only: e8 of 80-130 ps untrimmed
     - high
     - every tap carries the next dcell, a pi input or its replica, a tbuf and a PFD input or its replica
     - spacing bench, tt, bands 3 and 7, code 8; the spur bench's spacing at code 8 over 30 samples
     - yes: spacing bench 2026-12-20 on the tree of commit 1249a33 (e4, e8 within 7.3 ps); spur bench's step A
       over 30 samples (design run, tt, 2026-12-20: e4 mean 1.5 ps, e8 1.8 ps)
   * - R7 bandwidth mapping
     - f = beta f_ref / 2 pi misplaced the 18 MHz limit; planned currents gave beta under 0.07
     - high
     - exact H(z); I_cp a copy of the starving current (beta = k G T / C)
     - model bench prints beta per band and bw_mhz from the model's step; the loop bench's transistor step
       prints beta_step; model tests of H(z) at beta 0.090 and 0.424
     - yes: run G (the loop's beta_step; the model's beta and bw_mhz in its log, see run G above); pytest
   * - R8 duty differs cycle to cycle
     - with 51 % reference and 80 ps static error the three output cycles differ by up to 10 points
     - medium
     - the duty figure is the worst of the three cycles
     - measure/duty.py tests; loop runs at 49 and 51 %
     - yes: pytest and loop bench, run G
   * - R9 the two trim decisions fought
     - 80 ps static error and -20 ps on tap 8 ended 23 ps off
     - high
     - pi 8 on 2 A80 against A04 + A48, then pi 4 on A04 against A48
     - logic scenario trim_r9; spur bench over 30 samples
     - yes: logic bench, run G (e4 -0.3 ps, e8 1.8 ps); spur bench over 30 samples, runs I and J (-62.35 to
       -33.75 dBc after trim; e4 and e8 after trim within 10 ps)
   * - R10 the model could not give start_time
     - line, filter and logic alone gave the RTL no taps and no comparator
     - high
     - the model carries polarity-true taps, pis (delay against code) and the detector; decisions set in time
     - model bench's start_us with the RTL in d_cosim; the model's codes against the transistor loop's
     - in part: start_us 18.06 us at tt, ss and ff in run H (no value in run G); the codes are not compared
       (signoff/pending, r10_model_codes)
   * - R11 the loop bench could not fit in CI
     - lock after trim needs 12 us of transistor transient
     - high
     - trim off in the loop bench; the transistor loop starts near lock from a preset band and vctrl
     - each bench prints its CPU time; the README gives them
     - yes: run G
   * - R12 cold-start arithmetic and retries
     - the parts summed to 15 us; a retry added 5.4 us; the retry did nothing
     - medium
     - 64-cycle acquire; a retry lowers the search's upper bound, saturating; two retries at most
     - logic scenarios retry_lower_band; model start_us at 160, 200 and 250 MHz
     - yes: logic bench, run G; model start_us as in R10; a 160 MHz start with one retry takes 23.7 us with the
       decision wait at its reset value (signoff/pending, start_budget_dwait)

Second review (S1-S6)
---------------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 6 22 22 20

   * - case
     - failing case
     - severity
     - fix
     - test or run
     - ran
   * - S1 model_step passes with no loop response
     - a model with beta = 0 differs from the transistors by at most 18 % of the step
     - high
     - compare the tap0-to-tap12 delay change, divided by the transistor loop's peak delay change
     - loop bench with model/step.py: the model fitted at the run's corner and band (line from the preset's
       points, the pump deck and the lag deck at the lock point), the same 600 ps step; model_error_pct is the
       largest gap per period over the transistors' peak change. The first comparison found the model's line
       answering vctrl at once (gaps of 20-78 %); the model now follows lctl's two bias lags and the mean delay
       over each edge's travel (doc/failures.md)
     - yes: runs I and J, model_error_pct 5.97-7.99 % at tt, ss and ff, both reference duties
   * - S2 the long-end trial rejects good bands
     - tap 11 reads low only while 11/12 D lies between T and 1.5 T
     - medium
     - the trial passes when some corrected tap reads high and a later one low
     - logic scenarios long_end_short, long_end_wide
     - yes: run G
   * - S3 the tbuf delay shifts the search threshold
     - a 200 ps tbuf delay moved the threshold to 0.96 T at 250 MHz
     - medium
     - every tap reaches its samplers through a tbuf equal to tap0's
     - row tbuf_skew (the project's own, 40 ps), loop bench
     - yes: run G
   * - S4 chopped one-bit decisions keep the offset
     - within the offset a chopped pair gives no sign: up to 21 ps of spur error
     - high
     - a separate search in each chop state, the midpoint of the two codes
     - logic scenario trim_r9 (15 mV offset); spur bench with each sample's offset in both chop states
     - yes: logic bench, run G; the spur bench over 30 samples with each sample's offsets in both chop states,
       runs I and J (worst -33.75 dBc); the offsets come from a deck at ngspice's default tolerance
       (signoff/pending, spdet_offset_reltol)
   * - S5 moving pi 0 undoes the pi 8 trim
     - repeating only the pi 4 search after a pi 0 move left -28.8 dBc
     - high
     - after any pi 0 move the pi 8 search and then the pi 4 search run again; bounded moves, trim_fail
     - logic scenario trim_unreachable; spur bench
     - yes: logic bench, run G; spur bench over 30 samples, runs I and J: samples 2, 6 and 13 moved pi 0
       (codes 4, 12, 12) and ended at -44.15, -36.74 and -42.32 dBc
   * - S6 nothing drives vctrl to V_lo or back
     - hold clamped only to V_hi; acquisition could start from D > T
     - high
     - cp's hlo clamps to V_lo; the controller clamps to V_hi, waits, then releases hold and enables the PFD
     - logic bench (every lock scenario)
     - yes: run G

Review of the first transistor loop (V1-V11)
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 6 22 22 20

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - ran
   * - V1 static error follows the reference duty
     - closed loop at tt 29.3 ps at 49 %, 1.0 ps at 51 %; pump bench 11.1 ps
     - medium
     - none in the circuit: a time-step artefact (the pump's net charge computed to +-0.45 fC at a largest step
       of T/100); the pump bench drives the PFD from the line's taps at both duties with a step of T/400
     - pump bench (row static_error), both duties
     - yes: run G
   * - V2 duty margin
     - ff at 49 %: 44.4 % against 44 %
     - high
     - ibuf's second stage bends the taps' duty against the pi's input trip: phases within 0.3 % of T
     - bench phases at tt, ss, ff; loop bench prints the phases' duty
     - yes: design runs of bench phases; loop bench, run G
   * - V3 resistor spread against temperature
     - ss, 125 C, low resistors: fout_low near 490 MHz by arithmetic
     - medium
     - none needed: the floor current rose 9 %, not 30 %; fout_low 405 MHz there
     - benches/crossings.toml, bands bench at four crossings (make crossings)
     - yes: doc/crossings.md
   * - V4 mismatch against the trim's range
     - 3 sigma of e4 45-60 ps against a trim of -36/+30 ps
     - high
     - pi 0 takes up the rest (the controller moves it); 30 of 30 samples reachable with it, 24 without
     - spur bench's spacing at code 8 over 30 samples
     - yes: spur bench, design run of 2026-12-20 (e4 sigma 21.9 ps); runs I and J: all 30 samples trimmed,
       worst -33.75 dBc; a wider pi range is listed (signoff/pending, pi_range_margin)
   * - V5 stuck line
     - a stopped line keeps the samplers' pattern and the check passes
     - high
     - a toggle flop on the samplers' clock; the check needs it toggled
     - logic scenario stuck_line; fault logic_stuck_line; row tflop
     - yes: run G
   * - V6 lock means settled
     - the loop bench's lock needed no settling and accepted vctrl at a clamp
     - high
     - locked only with the line error within 2 ps for 10 periods, vctrl 50 mV inside both clamps, tap check
     - loop bench; tests of measure/lock.py on synthetic waveforms (pinned at a clamp, locked at 2T)
     - yes: pytest and loop bench, run G
   * - V7 wire loads
     - no estimated wire loads in any schematic run
     - medium
     - estimated capacitors in spice/line.spice and spice/tripler.spice, each with its length
     - every bench of the line and the top
     - yes: run G
   * - V8 real drivers
     - benches drove clocks from ideal sources
     - medium
     - the reference through 50 ohms and 100 ps edges; control pins from kit inverters
     - every bench of the line and the top
     - yes: run G
   * - V9 the tbuf skew
     - a goal that signoff never measured, with a 'tool:' row
     - low
     - a [[spec]] row of the project's own (tbuf_skew, 40 ps)
     - row tbuf_skew
     - yes: run G
   * - V10 K_DL and beta
     - the delay-gain bench measured band 0 only; loopcap's beta 0.17 was stale
     - medium
     - the model bench measures the line per band and prints beta per band at each lock point
     - model bench
     - yes: run G (beta per band in the model bench's log)
   * - V11 words
     - a machine path in a schematic, benches falling back to /tmp, the pi called an interpolator
     - low
     - paths removed, benches stop without SIGNOFF_DIR, the pi named a capacitor-DAC delay trim; this table
     - reading of the tree
     - yes

Faults met in drawing pi and xor3 (L1-L7)
-----------------------------------------

Found while drawing the two blocks of the specification's third stage (layout/pi.tcl, layout/xor3.tcl) and
putting their extracted netlists back into the loop.

.. list-table::
   :header-rows: 1
   :widths: 8 22 6 22 22 20

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - ran
   * - L1 xor3's inner column coupling
     - input a 1.1 ps early on the extraction: x's column coupled to the next slice's inverter output, which
       only slices A and B have
     - medium
     - a vss met1 shield at each slice's east end
     - bench xorskew (row xor3_skew) on the extraction, tt ss ff
     - yes: signoff run signoff/xor3.toml, 2026-12-21; run L
   * - L2 xor3's end slices
     - ab 2.7 % lighter than bb and cb; b facing the output inverter's gate
     - medium
     - a device-less slice end west of slice A, gate-less poly lines at both ends
     - bench xorskew (row xor3_skew)
     - yes: as L1
   * - L3 the drawn xor3's duty
     - +1.3 to +1.5 points of output duty on the extraction; with a first fix the loop's duty at ff, 51 %
       reference, 55.24 % against 56
     - high
     - xor3's output nfet 0.7 -> 1.2 um
     - loop bench (row duty) at tt ss ff, both reference duties; bench xorskew prints the block's duty error
     - yes: loop bench with the extracted blocks, 2026-12-21 (nfet 1.0 um); run L (1.2 um)
   * - L4 the drawn pi's input wiring against R6
     - 1.9 fF of wiring on the pi's a and b, none on the replicas: the line's last four stages one load short
     - medium
     - the replica dpi carries 1.9 fF as the estimate of its own wiring
     - every bench of the line and the top
     - yes: run L
   * - L5 pi's n2-n3 coupling
     - interleaved DAC units coupled the two opposite-swinging nodes by 5.0 fF
     - medium
     - one unit array per node, each between its driver and its load: 0.15 fF
     - bench pistep (rows pi_step, pi_monotonic) on the extraction, tt ss ff
     - yes: signoff run signoff/pi.toml, 2026-12-21; run L
   * - L6 a drawing read back silently
     - Magic loaded an earlier pi.mag and every placement failed with a message only; a failed xor3 script
       exited 0
     - medium
     - each script deletes its .mag and GDS first, checks every placement and exits 1 on an error; make checks
       the GDS
     - make layout from an empty build/layout
     - yes: make layout in run L
   * - L7 a slip in the drawing
     - a trunk shortened with its neighbours leaves a gap that cuts a net, which drc does not see
     - high
     - lvs on every drawn block in the sign-off
     - planted fault xor3_x_gap (tests/faults/xor3_x_gap.patch) in signoff/xor3.toml, caught by lvs
     - yes: signoff run signoff/xor3.toml, 2026-12-21; run L

Review of the calibrated loop (W1-W11)
--------------------------------------

The loop with its controller, detector, trim and model and the drawn pi and xor3, read as a design review with
the transistor loop run at cases the sign-off did not run. Runs named in this table: **run N** is ``bash .ci/run``
in a clean clone of commit c587f75 beside the shared lock with an empty HOME, 2026-12-21 (a first such run of
4f03b00, with the PFD's arming, was stopped after its spur samples; one of 8cb5bb8 failed on a bench defect,
doc/failures.md); **run O** the same in a clean clone of 4f9c710, 2026-12-22; **run P** the same in a clean clone of
fa0a751, 2026-12-22; **design runs** are
``signoff sim signoff/tripler.toml BENCH --corner C`` on the tree of that day, before the blocks' changes were
brought together (named so where a figure comes from one).

.. list-table::
   :header-rows: 1
   :widths: 8 22 6 22 22 20

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - ran
   * - W1 start time only for the nominal die
     - a pi 0 move reran the whole trim pass: 29.3 us at 160 MHz with one move, 40.5 us with two; 9 of 30 dies
       over 20 us on the controller before the rework (spur bench, design run); after a first rework one die of
       30 still took 21.36 us (run N)
     - high
     - each pi searched on a code that reaches past its range through pi 0, going on past a window edge where it
       ran out (first windows of 7 codes for pi 8 and 3 for pi 4, then twice plus one); the second chop state 2
       bits around the first, for pi 4 moved by 3/4 of pi 8's measured chop distance; step-scaled waits (0x0612
       at 160 MHz); a retry straight to the long-end trial; spdet warmed during the hold clamp; T_ACQ 24
     - logic bench (dies at 160 MHz: nominal, one and two pi 0 moves, wide chop distances both ways, twelve
       random dies; start_worst_us); spur bench row start_time_dies (each of 30 dies at 160, 200 and 250 MHz with
       its own spacing, static error and detector, the 160/200/250 MHz waits written over APB)
     - yes: run O (30 dies 12.71-17.61 us, median 14.28); logic bench (slowest die 18.78 us, one whose chop
       distances run against each other). The chop-distance guess was read from the same 30 samples
       (signoff/pending, trim_chop_guess)
   * - W2 decisions before the detector settles
     - DWAIT 25 is 0.40 us at 250 MHz against 0.52-0.69 us of settling; the spur bench answered from the settled
       spacing (up to 3.8 ps and 24 flipped decisions over 30 samples at 250 MHz once it could see it)
     - high
     - a decision after a step of n codes waits DWAIT + DSTEP x ceil(log2 n) clk cycles, sized at the ss averagers,
       per-reference values in the register; spur_tb.sv's comparator answers from each sample's averagers (its
       measured poles, gain and levels) over the waits the RTL waits
     - logic bench (settle_worst_ps); spur bench (settle_err_max_ps and settle_flips at 160/200/250 MHz); make
       spur750
     - yes: logic bench 0.92 ps; spur bench in run N (every decision within 0.56 ps of settled). make spur750 ran 6 samples on the controller before the
       rework, not 30 (signoff/pending, spur750_run)
   * - W3 the lock rows showed a preset held in acquisition
     - the controller waited in ACQ longer than the run; lock was measure/lock.py's judgement
     - high
     - the controller starts in ACQ with T_ACQ 1 near lock and locked is its lock pin after its check of the
       transistor taps; make acquire runs from ACQH at V_hi to lock; plots of that acquisition and of the model's
       cold start
     - loop bench (rows lock, lock_typical, duty, tbuf_skew, model_step) at every corner and both duties; make
       acquire
     - yes: runs N and O; make acquire on the tree of 4f9c710 (tt, 200 MHz: lock by the RTL at 0.3525 us; the
       target exits 2 on model_step not measured, signoff/pending, acquire_target_exit)
   * - W4 rows in bands the search never picks
     - loop bench 7/6/7, spur bench band 7, against the search's 6/4/7 at 200 MHz
     - medium
     - the loop and spur benches run the search rule (and the long-end trial) on their own line decks and take
       its band; the loop bench stops if a preset disagrees and prints its beta beside the model's; the model
       prints its search's band at 160, 200 and 250 MHz
     - loop bench, spur bench, model bench (search_band_160/200/250)
     - yes: run N
   * - W5 the bands bench outside the window
     - vctrl forced to 0.35 and 1.35 V at every corner; fout_high read above V_hi at ss and tt
     - high
     - the corner's own clamp levels at its operating point (two idle pumps); every band 50 mV inside them
     - bench bands (fout_low, fout_high, band_overlap) prints v_lo_clamp_v and v_hi_clamp_v
     - yes: design runs at tt ss ff; run N
   * - W6 a reference gap shorter than refdet's trip
     - one missing pulse took vctrl 1.042 -> 0.406 V and the line to 1.67 T; ten took vctrl to 0.02 V and the loop
       back through 2T; nothing flagged it
     - high
     - kept out of reach of 2T by the PFD's arming (each flop arms only if the other input has not been high past
       t_w or the other flop is set), the second of three arming designs, back once the spur bench read one die's
       pump (its two-instance reading had shown 189.6 ps on one sample); a floor on vctrl rejected (12 D below
       vwin's threshold up to 2.33 T at tt). Flagged only with the plain PFD (lock fell 13.3 / 3.1 periods after
       the gap): with the arming the loop is not disturbed enough for vwin or the taps' check to see it, and lock
       stays high
     - bench gap (make gap: 1 and 10 missing pulses, the controller started as in the loop bench); pump bench at
       tt ss ff for the arming's static error; spur bench, 30 samples at tt, one pump instance read at both skews;
       logic bench (a plant whose vctrl rails while a PFD flop is held; gap_50ns, gap_one_pulse,
       gap_50ns_2T_restart)
     - yes: gap bench with the arming at tt, 200 MHz (tree of f518c6e with the former pi, 2026-12-22): vctrl
       0.9426-0.9464 V from 0.9449, the line at most 1.004 T, back within 2 ps 8 periods after the reference
       returns, no restart, lock did not fall; pump bench +0.58 / +0.87 / +0.46 ps against run O; the pump and
       spur benches in run P. Not run: the gap at ss with the arming. Unmet (signoff/pending, gap_flag, gap_ss_arming)
   * - W7 the limit test read only the midpoint
     - a chopped search giving (1, 0) kept code 1 and did not move pi 0
     - medium
     - either chop state's result at the end of the extended range is a limit
     - logic bench scenario w7_chop_limit (e8 one step beyond pi 8's range, two-step chop offset)
     - yes: one pi 0 move, e8 0.0 ps
   * - W8 CI's cost
     - runs L and M took 399 and 333 CPU-minutes against 200
     - medium
     - pistep on its first period with KLU (313 -> 80-96 CPU-s), xorskew and refdet on coarser steps that hold
       their figures, the pump's current deck at 10 ps, the model's pi deck on two periods, bands' clamp deck
       apart, loopcap_half aimed at bench vcap (about 38 CPU-minutes -> under 1); the loop's top at trtol 3 at tt
       and ss where ngspice's XSPICE rule had set 1, and ngspice's skywaterpdk variable (2257-2389 -> 929-942
       CPU-s at tt, 1898-1969 -> 732-750 at ss, ff at trtol 1: 1712-1911); the model bench's pi deck on KLU and
       its lag fit in closed form; the spur bench's operating points straight to gmin stepping, every figure
       unchanged
     - `# cpu_s` lines and signoff's report of run O; design runs of the loop (six), model (three) and spur (30
       samples) benches against run N
     - yes: run O (see README); run P (57.5 minutes, 300 CPU-minutes for the whole .ci/run); a trtol switch through
       the controller's check (design runs at tt ss ff, both duties, 2026-12-22: 128 CPU-minutes for the six loop
       runs, the line error at tt 51 % 1.61 ps off; off by default). Unmet (signoff/pending, ci_budget,
       loop_cpu_budget, pump_cpu, model_cpu_ff, spur_cpu_per_sample)
   * - W9 files read as their history
     - the heads of spur.py (about 65 lines of dated runs), model.py and loop.py; a held preset called a lock
       transient
     - low
     - heads say what each file does and prints; the history is in doc/failures.md; README rows say what their
       bench shows and who judges lock
     - reading the files
     - yes
   * - W10 the loop rows at 200 MHz only
     - at ss with a 250 MHz reference the output's worst cycle is 43.66 % at 49 % reference duty
     - high
     - the loop bench and the model's step take any reference from 160 to 250 MHz; the sign-off's loop runs take
       250 MHz at every corner. The cause: the XOR of three squares triples the phases' duty error, the
       reference's +-1 % taking 6.0-7.3 of the 12 points; two repairs of single contributors not taken. A third,
       every phase from rising tap edges (the pi a latch set by tap k and reset by tap k+6 ahead of its delay
       trim, redrawn; pi 8 reset by tap14, the line's stage past tap12), met the duty but not the spur: not in the
       product
     - loop bench at 250 MHz in the sign-off; make loop-range; bench phases at 160/200/250 MHz; signoff/pi.toml
       for the redrawn pi; spur bench, 30 samples, with it
     - yes: run N and run P (former pi, unmet at ss); with the latch pi (design runs, 2026-12-22): loop bench at
       ss, 250 MHz 47.95 / 47.84 % at 49 / 51 % (pi 8 on tap 2), phases at tt, ss and ff, 250 MHz, signoff/pi.toml
       SIGNOFF PASS, spur bench -28.61 dBc worst of 30 (pi 8 on tap14). loop-range 2 of 9 points. Unmet
       (then on signoff/pending: duty, pi_duty_cause, pi_latch_spur, loop_range_partial; duty and duty_range met
       in run T, the two design points off the list)
   * - W11 the bandwidth row ignored the model's lags
     - bw_mhz was the first-order formula on beta (6.69 / 4.41 / 11.06 MHz) against the model's own 8.7 / 5.5 /
       15.6
     - high
     - bw_mhz is the -3 dB point of the DTFT of the model's step response read as the impulse response, its
       settled level removed and its tail bounded; bw_first_order_mhz beside it
     - model bench (row bandwidth); tests on synthetic impulse responses of known -3 dB point
     - yes: run N; pytest

Review of the every-die loop (X1-X7)
------------------------------------

Read from a clean clone of 0f6e911 and its sign-off logs, with loop bench runs the sign-off did not make. Runs
named in this table: **run S** is ``bash .ci/run`` in a clean clone of commit 0871bea beside the shared lock with an
empty HOME, 2026-12-22 (see README; run R, the same on d3fe8e9, failed on the jitter bench: doc/failures.md); **design runs** are ``signoff sim signoff/tripler.toml BENCH --corner C`` on the
tree (commit) named beside each figure, 2026-12-22, made before the changes were brought together. **run V** is
``bash .ci/run`` in a clean clone of commit 993e329 beside the shared lock with an empty HOME, 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 8 22 6 22 22 20

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - ran
   * - X1 the duty row at 750 MHz
     - the loop rows ran at 250 MHz at every corner, though the duty row's text sets 600 MHz; the row went to
       pending at ss (43.59 %) and the case the specification sets was not gated
     - high
     - the loop rows run at 200 MHz at every corner (REF_MHZ); the 480 and 750 MHz duty is the project's row
       duty_range, from bench duty_range (the phases bench cut to one run a corner at 160 and 250 MHz, both
       reference duties, the line at its lock point, the pis, xor3 and obuf on 170 fF)
     - loop bench (rows duty, lock, lock_typical, model_step, tbuf_skew) and bench duty_range in the sign-off;
       tests/test_loop_form.py; make loop-range outside CI
     - yes: design runs at 200 MHz, every corner, both duties (duty 45.49-54.58 %, tt and ss on e4a33fe and
       e016dc8, ff on a52200f); duty_range 43.94 % at ss, 250 MHz, 49 % (e4a33fe): unmet in run S, with three attempts
       (pi_duty_cause, then on signoff/pending); after the PFD's larger input inverters (X5) 54.570 / 44.069 / 54.793 % at tt / ss / ff
       (design runs of the merged tree, 2026-12-23), met. make loop-range not run on this bench (loop_range_partial)
   * - X2 no circuit fault moved a model row
     - loopcap_half failed vctrl_cap and vwin_tap_high vwin_hi; neither moved bandwidth or start_time
     - medium
     - loopcap_half is planted twice: against vctrl_cap (bench vcap) and against bandwidth (bench model); the model
       bench's line and lag decks find their operating points by source stepping (ff 453 -> 332 CPU-s)
     - [[fault]] loopcap_half_bandwidth in signoff/tripler.toml
     - yes: the patched tree reads bw_mhz 23.00 / 14.49 / 34.70 MHz at tt / ss / ff (design runs of 0f6e911 and
       958d53d), out of 3-18 at tt and ff; run S
   * - X3 the arming can stall a cold start in band 7
     - at ff, 160 MHz the search keeps band 7 (12 D at V_hi 0.565 T); the arming needs 12 D > d T + t_w
     - high
     - the controller's output arm (set by a passing check; cleared by reset, ref_lost, a restart, FAIL and any
       failed check) gates the arming: each t_w chain's second stage is a NAND with arm (four devices), so in
       acquisition the PFD compares every edge pair, and once locked it rides through missing pulses as before
     - bench pull and row acq_pull (ff: vctrl's fall in 3 periods from the V_hi clamp, band 7, 160 MHz, arm low);
       planted faults pfd_arm_ungated and logic_arm_high; logic scenarios arm_acq_short_line and arm_restart
     - yes: make acquire's form at ff, 160 MHz, 49 and 51 % (design runs of fe14357, 2026-12-22): lock by the
       controller's check at 0.4399 us, no restart; pull 983.52 mV, -1.62 mV with the gate removed; gap bench
       at tt and ss, one missing pulse (ee1cc0e): no restart. Before the repair (0f6e911): vctrl stayed at V_hi
       and the controller restarted. Run T: acq_pull 917.8 mV at ff, faults pfd_arm_ungated and logic_arm_high
       caught
   * - X4 waits at reset fit 200 MHz only
     - at reset values the slowest logic-bench die took 21.82 us at 160 MHz; decisions at 250 MHz came up to
       1.51 ps before the averagers settled
     - high
     - DWAIT.AUTO (bit 16, reset 1): the clamp and decision waits are taken from the band the search keeps, a
       coarse measure of T (the shortest period each band holds); a write with the bit clear keeps the counts
       written; the spur bench starts every die at reset values
     - logic bench (scenarios at reset values, one with 0x0612 written), reset test, make synth; spur bench's
       start_time_dies
     - yes: logic bench on 745ec11, 32 scenarios, 0 failures: slowest die 19.74 us at 160 MHz, every decision at
       250 MHz within 0.91 ps of settled; spur bench 3 samples (745ec11); run S (30 samples). The crossings (a tt
       or ff line with ss-like averagers) are not covered (signoff/pending, wait_crossings)
   * - X5 the spur's worst die beyond the trim's reach
     - sample 17's static error 43.1 ps put e8 beyond what pi 0 and pi 8 span: -30.86 dBc, trim at its limit
     - medium
     - the spread measured and taken apart (study SPUR_STATIC_GROUPS in the spur bench): the PFD 70 % of the
       variance. Attempt 1, resized and centred slow drivers: not taken. Attempt 2, the PFD's input inverters 1/2
       with dpfd matched (the taps' load): sigma 10.95 ps. Attempt 3, with MPCD (the DN flop's clock buffer) at L
       0.17, a skew that centres the static error on the trim's reach: taken
     - spur bench, 30 samples, per attempt; bands and pump benches at every corner
     - yes: on the same 30 dies (design runs of a60ee34 and e6987e2, 2026-12-23) sigma 14.54 -> 10.97 ps, spur
       worst -30.68 -> -33.18 dBc, median -38.78 -> -39.83; pump bench 1.90 / 9.18 / 4.74 ps at tt / ss / ff;
       bands met (fout_high 1069.1 / 906.9 / 1329.9 MHz). Unmet: sample 17's taps and pi alone put e8 49 ps out,
       trim_fail, and 3 samples over -35 dBc (spur_static_spread, spur_stretch_missed); sample 12 starts in 20.73 us
       (start_time_dies, on signoff/pending); run T read the same dies and figures
   * - X6 ff loop runs over 30 CPU-minutes; a gap leaves lock high
     - the ff loop runs took 2161-2351 CPU-s at 200 MHz; with the arming a gap of 1 or 10 pulses left lock high
       while the output skipped edges
     - medium
     - the two-run form at ff: the model fitted in the bench carries the settling to its lock point, the
       transistor top starts there with the controller's check window open at its first clk edge, the duty, skew
       and step read inside the window, lock the pin after the check. Cell gapdet (tap0's and tap12's rising
       edges counted against each other, sampled on tap0 falling): a change while locked clears lock, sets lol
       and STATUS gap, and the check runs again
     - loop bench at ff in the sign-off; tests/test_loop_form.py; logic bench scenarios gap_armed_one_pulse and
       gap_armed_50ns; planted fault logic_gap_blind; gap bench at tt
     - yes: ff two-run against single at 49 / 51 %: 1691 / 1621 against 2351 / 2161 CPU-s, duty, skew and
       model_error_pct within 0.001 %, 0.02 ps and 0.15 (design runs of a52200f and 0f6e911); gap bench at tt, 1
       pulse (8b0829f): lock fell and lol rose 1.48 periods after the missing edge, lock back at 69.3 periods, no
       restart; run S. The two-run form later at every corner (CI's cost row); the gap bench with the arm pin at tt
       and ss, one pulse (ee1cc0e): no restart. Not run: 10 pulses (gap_flag_runs)
   * - X7 duty when cold
     - 59.40 % at ss, 1.71 V, -40 C; 57.73 % with the detector's load
     - high
     - xor3 as majority then sum; pi's output inverter doubled
     - row duty_crossings, twelve crossings, top's phase load
     - yes: run X, 45.63-55.16 %
   * - jitter and power (the specification's fourth stage)
     - not built
     - high
     - bench jitter: .noise of each source at the cycle's bias points, charge kicks for the impulse sensitivities,
       the model's tracking transfer, measure/jitter.py's budget (an estimate); bench power: the whole transistor
       top locked at 250 MHz into 150 fF, a supply a block, the logic's share from its synthesised netlist
     - rows jitter, jitter_stretch (every corner) and power (tt); tests/test_jitter.py, tests/test_power.py
     - yes: jitter 2.55 / 2.60 / 2.78 ps at tt / ss / ff (design runs of f0e8967 and de44b27), lctl's vbn diode the
       largest source; power 5.35 mW at tt (IP 3.93, logic 1.41 estimated; design run of the merged tree,
       2026-12-22); run S
   * - CI's cost (architecture, Budgets: simulation)
     - run S took 266 CPU-minutes against 200: the six loop runs 121.5, the spur bench 55.4
     - medium
     - the loop's two-run form at every corner with trtol 7 ahead of the reads; duty_range in one ngspice process
       with both duties in one run a reference; the pump bench's band search from band 1 at the low point, noopiter
       where the direct Newton fails, the model's pi deck run once; the loop-capacitor fault aimed at row
       bandwidth_typ (tt) so that it reruns one model bench; the power bench's settling set to what the centred
       PFD needs (16 periods)
     - the whole .ci/run's user and system time; tests/test_loop_form.py
     - yes: run T (clean clone of 6596c86, 2026-12-23): 234 CPU-minutes (229 by `# cpu_s`), 38.3 minutes on 8
       cores, every row, corner, duty and fault kept; unmet (signoff/pending, ci_budget, with its three attempts)
