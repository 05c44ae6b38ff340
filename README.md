# aleph-tripler

aleph-tripler is the x3 sampling-clock multiplier of a 480-750 MS/s ADC on SKY130 (1.8 V +-5 %,
-40..125 C). A delay-locked loop locks a twelve-stage current-starved inverter line to one period of a
160-250 MHz reference; taps 0, 4 and 8, 120 degrees apart and each trimmed by a 4-bit delay trim, are XORed
into three times the reference and buffered into the ADC's 150 fF clock input. It is the CMOS counterpart of
a triple-push oscillator: the loop closes on the fundamental, with no divider in it, and purity rests on phase
matching, since a spacing error is a spur at f_out/3. A SystemVerilog controller starts it (band search,
long-end trial, acquisition, false-lock check), trims the spacing from an on-chip spacing detector, and flags
lock and loss of lock; a phase-domain model fitted to the block benches at each corner gives the loop's
bandwidth and start-up time.

The trims (cell `pi`) are capacitor-DAC delay trims of one tap each, with a dummy input on the tap two
stages later, not interpolators: taps k and k+2 are 834 ps apart at 200 MHz and a tap's edge lasts about
500 ps, so their edges never overlap and there is nothing to interpolate between; the dummy input keeps
every tap's load equal.

```
 ref ─► ibuf ─► d0 ─► d1 ─► ... ─► d12 ─► d13 (dummy)     13 dcells, taps 0..12, every tap the same load
                 │tap0   taps 1..11    │tap12
     ┌───────────┼───────────────┐     │       ┌──────────┐          ┌──────┐
     │ tbufc ─► 22 sflop clocks, │  ┌──┴──┐    │ cp       │  vctrl   │ lctl │──► vbn/vbp of every dcell
     │          tflop (tog)      │  │ pfd │───►│ k x Is   ├─┬───────►│      │──► is (I_cp = k Is)
     │ tbuf x11 ─► sflop data    │  └──▲──┘    │ hold/hlo │ loopcap  └──▲───┘
     └──────────┬────────────────┘     │pfd_en └────▲─────┘ │ vwin ─┐   │ biasgen (ib1..ib4)
   taps 0/2, 4/6, 8/10 ─► pi0, pi4, pi8 ─► p0 p4 p8 ─► xor3 ─► obuf ─► clk_out (150 fF)
                │ s_r, s_f, tog               └─► spdet: avg x3 (chopped) ─► scmp ─► cmp
   ref ─► div4 ─► clk_div ─► refdet ─► ref_lost        vw_lo, vw_hi ◄────────────────┘
                     │
                     └─► tripler_ctrl (rtl/): band, hold, hlo, pfd_en, codes, chop, cmp_sel, cmp_clk,
                         spdet_en, lock, lol; APB registers on pclk
```

## Results

Figures from **run P**: `bash .ci/run` (which runs `signoff run` on signoff/pi.toml, signoff/xor3.toml and
signoff/tripler.toml) in a clean clone of commit fa0a751 beside the shared lock with an empty HOME, 2026-12-22.
The delay trim (pi) and the edge combiner (xor3) are drawn (layout/) and every bench that uses them simulates
their extracted netlists (capacitance); every other block is a schematic with estimated wire loads, and the
routes between blocks are estimates. The loop rows run at a 250 MHz reference (750 MHz out) at every corner, in
the band the controller's search rule picks on the bench's own line (3 at tt, 1 at ss, 6 at ff), at reference duty
49 and 51 %; a cell gives the worse of the two, or both. Each figure's source is named: **schematic** (a
transistor bench on the xschem netlists, no drawn block in it), **extracted pi, xor3** (a transistor bench whose pi
and xor3 are the drawn blocks' extractions, the rest schematics), **extracted** (the drawn block alone), **model**
(the phase-domain model fitted at that corner to the block benches, the pi's delay against code from its
extraction), **RTL** (the controller in Icarus; in the loop bench, in d_cosim driving the transistor top).

| row | limit | tt | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) | source (bench) | status |
|---|---|---|---|---|---|---|
| fout_low | <= 480 MHz | 324.6 | 328.0 | 352.6 | schematic (bands, 50 mV inside the corner's own clamps) | met |
| fout_high | >= 750 MHz | 1133.4 | 960.9 | 1415.2 | schematic (bands, the same) | met |
| band_overlap | >= 5 % | 59.5 | 45.0 | 70.5 | schematic (bands, the same) | met |
| static_error | <= 80 ps | 12.2 | 15.8 | 13.2 | schematic (pump; the PFD with its arming against a missing reference pulse) | met |
| bandwidth | 3-18 MHz at 200 MHz | 8.72 | 5.49 | 15.10 | model (model): -3 dB point of the model's own tracking transfer, its step response read as the impulse response; bw_first_order_mhz printed beside it | met |
| start_time | <= 20 us | 15.43 | 15.23 | 15.43 | model with the RTL (model): the cold start at 160 MHz, nominal devices, reset values of the waits | met |
| start_time_dies (own) | <= 20 us | 18.29 (worst of 30 dies, sample 12 at 160 MHz; median 14.43) | | | RTL with each die's band, spacing, static error and detector (spur) at 160/200/250 MHz | met |
| model_step | <= 20 % | 11.83, 7.83 | 9.69, 7.82 | 6.15, 6.42 | model against extracted pi, xor3 (loop) | met |
| lock_typical | locked at tt | 1, 1 | | | extracted pi, xor3 (loop): the controller's own lock pin after its check of the transistor taps, started in acquisition near lock | met |
| lock | locked, every corner | 1, 1 | 1, 1 | 1, 1 | the same | met |
| duty | 44-56 % | 46.59, 54.12 | **43.59**, 52.40 | 47.42, 54.60 | extracted pi, xor3, with the RTL (loop), after the RTL's lock | missed at ss, 49 %: pending |
| tbuf_skew (own) | <= 40 ps | 29.8 | 34.6 | 25.3 | extracted pi, xor3, with the RTL (loop) | met |
| spur | <= -30 dBc | -30.86 (worst of 30 samples, sample 17; median -40.00) | | | extracted pi, xor3, and RTL (spur, 200 MHz) | met; stretch -35 missed by 3 samples |
| vctrl_cap (own) | 1.0-1.6 pF | 1.312 | 1.470 | 1.164 | schematic (vcap) | met |
| pi_step | <= 6.3 ps | 4.24 | 5.59 | 3.39 | extracted (pistep, signoff/pi.toml) | met |
| pi_monotonic | >= 0.5 ps | 4.13 | 5.44 | 3.31 | extracted (pistep, signoff/pi.toml) | met |
| xor3_skew | <= 2 ps | 0.090 | 0.116 | 0.074 | extracted (xorskew, signoff/xor3.toml) | met |
| pi_area, xor3_area (stretch) | | 278.0, 235.6 um2 | | | layout (lvs) | printed |
| vwin_lo, vwin_hi (own) | +-30 mV | 2.3, 2.4 | 5.3, -0.9 | -0.2, 5.3 | schematic (vwin) | met |
| refdet_trip (own) | <= 180 ns | 121.9 | 150.1 | 89.0 | schematic (refdet) | met |
| refdet_no_false_trip, tflop (own) | 0, 1 | 0, 1 | 0, 1 | 0, 1 | schematic (refdet) | met |
| logic_failures, logic_scenarios | 0, >= 6 | 0, 30 | | | RTL (logic) | met |
| jitter, power, flow_* | | | | | | pending: not built |

Run P's verdicts: signoff/pi.toml and signoff/xor3.toml SIGNOFF PASS (drc, lvs, pex, their rows at tt, ss and ff;
xor3's planted layout fault caught by lvs); signoff/tripler.toml SIGNOFF OPEN, 20 of 27 spec items passed, every
failing item on signoff/pending (duty, jitter, power, flow_*), the planted faults 4 of 4 caught; pytest 201
passed; exit 0 in 57.5 minutes from clone to verdict on 8 cores, 300 CPU-minutes for the whole `.ci/run` (user
and system time of its process tree; 299 by the benches' `# cpu_s` lines), against the 200 aimed at
(signoff/pending, ci_budget): the six loop runs take 161 CPU-minutes of it, the two at ff 76 (they keep ngspice's
trtol 1, which its XSPICE rule sets; tt and ss run at 3).

Other figures of run P:
- loop (250 MHz, codes 8, trim off): the controller starts in ACQ near lock (T_ACQ 1), checks the taps and raises
  lock at 0.2224-0.2226 us at every corner; line error at lock 15.3/14.1 ps (tt), 9.6/8.8 (ss), 14.6/14.9 (ff), the
  loop's own static error, line longer than T; vw_lo, vw_hi and ref_lost read 0 after lock; the phases' own duty
  50.67-50.93 % (tt), 51.26-51.52 % (ss), 50.14-50.38 % (ff) at 49 % reference and 48.74-49.02, 49.37-49.65,
  48.18-48.41 % at 51 %; beta from the step's decay 0.102-0.116 (tt), 0.045-0.048 (ss), 0.231-0.234 (ff) beside
  the model's 0.151, 0.103 and 0.220 for the same band at 250 MHz; the step peaks in the third or fourth period
  (doc/plots/step.png, from the clean-clone run of 8cb5bb8). The top runs at ngspice's trtol 3 at tt and ss and 1
  at ff.
- model (200 MHz): the search picks band 7/6/3 at 160/200/250 MHz at tt, 7/4/1 at ss, 7/7/6 at ff; the cold
  start (doc/plots/start_model.png).
- spur (30 mismatch samples at tt, 200 MHz; each with the band the search picks on its own line, 6 in 23, 7 in 5,
  5 in 2; its PFD and pump, one instance read at both skews; its detector in the model bench's decks at reltol
  1e-4; the controller's RTL from reset to lock, its comparator answering from the sample's averagers over the
  waits the RTL waits): -66.01 to -30.86 dBc after trim, median -40.00; start 12.56-18.29 us at the worst of
  160/200/250 MHz, median 14.43; pi 0 needed in 7 dies at 160 MHz, trim_fail in 2; a decision at most 0.55 ps
  from settled. The detector's offset after chopping 5.17 ps worst of the 60 (two per die; 3 over its 4 ps
  budget).
- logic: 30 scenarios, 0 failures; reset test 440 checks; at 160 MHz with the 160 MHz waits written, the
  slowest plant die 18.78 us (die160_wide_chop_anti, whose two chop distances run against each other), every
  decision within 0.92 ps of settled (ss averagers).
- acquisition (`make acquire` on the tree of 4f9c710, tt, 200 MHz, 49 %, design run of 2026-12-22, the plain PFD):
  band 6 from the search, from ACQH with vctrl at V_hi (line error -898 ps), the line within 2 ps 0.112 us after
  the PFD's release, lock by the controller at 0.3525 us; after lock duty 47.22 %, skew 29.4 ps, line error 11.1
  ps; 1678 CPU-s (doc/plots/lock_acquire.png). The target itself ends with exit 2: signoff sim judges the loop's
  rows on the run, and an acquisition has no phase step, so model_step reads "not measured" (signoff/pending,
  acquire_target_exit).
- CPU a run (`# cpu_s`, run P): loop 1357-1385 s at tt, 1137-1190 at ss, 2234-2352 at ff (against 900:
  signoff/pending, loop_cpu_budget); spur 140-175 s a sample, median 159 (4775 in all); model 336 / 314 / 594
  (tt / ss / ff); pump 412 / 359 / 571; bands 372 in all; pistep 252 in all; refdet 120; logic 88; vcap 37;
  xorskew 21; vwin 19; the planted faults 29 s of wall time.
- loop at 160 MHz (`make loop-range`, design runs of 2026-12-22 with the plain PFD, 49 %): tt band 7, lock by the
  controller at 0.340 us, duty 47.82 %, skew 29.8 ps, model_error_pct 8.06; ss band 7, 0.340 us, 46.86 %, 35.0
  ps, 8.83. ff at 160 MHz and every corner at 200 MHz have not run on this bench (signoff/pending,
  loop_range_partial).

![Acquisition](doc/plots/lock_acquire.png)
![Model cold start](doc/plots/start_model.png)
![Model against transistors](doc/plots/step.png)
![Tuning curves](doc/plots/tuning.png)

### The drawn blocks

| block | size | area | devices (extracted) | wiring | drc, lvs | rows on the extraction (tt / ss / ff) | the block's duty error |
|---|---|---|---|---|---|---|---|
| pi (layout/pi.tcl) | 52.46 x 5.30 um | 278.0 um2 | 122 | 93.4 fF | clean, matched | step 4.24 / 5.59 / 3.39 ps (at most 6.3), smallest step 4.13 / 5.44 / 3.31 ps; range -33.5/+29.1 ps at tt | 2.38 / 4.16 / 1.57 % of T at code 8 |
| xor3 (layout/xor3.tcl) | 19.55 x 12.05 um | 235.6 um2 | 44 | 71.5 fF | clean, matched | skew 0.090 / 0.116 / 0.074 ps (at most 2) | 0.29 / 1.99 / 0.15 % at its output, 0.57 / 2.75 / 0.60 % after obuf (bench xorskew, run L); bench combiner on the present tree reads -0.82 / -1.54 / -1.09 and -1.08 / -2.27 / -1.51 points at 200 MHz (2026-12-21); the two benches' readings are not yet reconciled |

pi is one CMOS row: taps a and b enter on its west side, the code bits from the south, y leaves east; the
three pis of the top are this one cell, stacked in a column that abuts xor3's west side. xor3 is three alike
slices (one for each input, all in one orientation) under six equal met2 trunks between grounded shields; a, b and
c enter on its west side and y leaves east toward obuf. Both carry their rails east-west on met1 (vdd top, vss
bottom) with tap rows under them in place of guard rings. The pi's duty error is its fall delay minus its rise
delay in % of a 200 MHz period with the line's slow tap edge (bench pistep). An output cycle's duty moves three times the phases' duty error (the XOR of three
squares), so the reference's +-1 % alone moves it 6.0-7.3 points, and the rest (ibuf, d0, the pi, xor3 and obuf)
misses 44 % at ss, 250 MHz (signoff/pending, duty and pi_duty_cause; bench phases, `make phases`, takes each
contributor apart at 160, 200 and 250 MHz). Phases built from rising tap edges only (each pi on taps k and k+6,
a latch set by one and reset by the other ahead of its trim) held the output within 48.05-51.14 % over the
corners, 160-250 MHz and both reference duties in scratch decks; it is not built yet. Drawing the blocks moved the figures against the schematic: at tt the
pi's delay by +70 ps and its range from -36.6/+31.7 to -33.5/+29.1 ps (bench pistep on the schematic and on the
extraction, 2026-12-21), xor3's delay by +60 ps and its output duty first by +1.3 to +1.5 points (bench xorskew,
tt ss ff), which xor3's output inverter (nfet 0.7 -> 1.2 um) took back. The pi's input wiring (1.9 fF) also stands
on the taps that carry only its replica. Design failures met on the way: doc/failures.md; review lines:
doc/design_review.rst.

![pi](doc/plots/pi_layout.png)
![xor3](doc/plots/xor3_layout.png)

The crossings (`make crossings`, doc/crossings.md) met every row copy after two mends, on the schematics before
the blocks were drawn; they have not run since.

## Register map

The controller's APB block (rtl/tc_regs.sv), on its own clock pclk, with synchronisers to and from clk_div.
pready is always 1; any other or unaligned address answers pslverr.

| addr | name | access | fields (reset value) |
|---|---|---|---|
| 0x00 | ID | r | 0x5833_0002 |
| 0x04 | CTRL | rw | [0] trim_en (1), [1] auto_restart (0); writing [8] = 1 restarts (reads 0) |
| 0x08 | OVR | rw | [0] band override (0), [6:4] band (0), [8] code override (0), [15:12] code0, [19:16] code4, [23:20] code8 (8 each); taken at a restart only; a band override skips the search and the long-end trial, a code override skips the trim |
| 0x0C | DWAIT | rw | [16] AUTO (1): the waits come from the band the search keeps (below), [7:0] and [15:8] then unused; with AUTO = 0: [7:0] DWAIT (23), the trim's wait before a decision after a one-code step, [15:8] DSTEP (8), the wait added for each doubling of the step, in clk_div cycles: a decision after a step of n codes (pi 0, 4 and 8's changes summed; a chop change counts 4) waits DWAIT + DSTEP x ceil(log2 n), the V_hi and V_lo clamps DWAIT + DSTEP (out of reset the shorter of that and T_CLAMP0, 31 cycles, 0.5 us at 250 MHz). The waits cover the averagers' settling at ss (poles 218/30 ns, pi step 5.59 ps) to 0.85 ps of the step, 443 + 151 log2 n ns, and the clamp's 0.5 us. With AUTO each band b holds a reference period no shorter than T_LO(b) = 14 x 190 ps x 1.12^b, at least 4 ns, so a wait of t ns is ceil(t / (4 T_LO(b))) cycles: decisions 19, 26, 32, 39, 45, 52 cycles for L = 0..5 in band 7 (0.48-1.30 us at 160 MHz), 28 to 75 in bands 0-3 (0.45-1.20 us at 250 MHz); clamps 22 cycles in band 7 to 32 in bands 0-3; T_CLAMP0 before the search has a band. The measured bands at tt, ss and ff with their own averagers need fewer cycles than these; a tt or ff line with ss-like averagers (the crossings) is not covered (signoff/pending). A write with bit 16 clear (e.g. 0x0612 at 160 MHz, 0x0A1C at 250 MHz) gives the register's counts, as in the former map; written before rst_n rises or a restart |
| 0x10 | STATUS | r | [3:0] state (0 reset ... 7 lock, 8 monitor, 9 fail), [6:4] band, [8] lock, [9] lol, [10] start done, [11] trim_fail, [13:12] retries, [15:14] the pis whose trim needed pi 0 (0-2), [19:16] code0, [23:20] code4, [27:24] code8, [28] ref_lost, [29] gap (a missing reference pulse flagged by gapdet while locked; sticky, cleared by LOLCLR); each bit is synchronised on its own, so read twice while it changes |
| 0x14 | LOLCLR | w | writing [0] = 1 clears lol and STATUS gap |

Start-up, on clk_div (ref/4): reset holds vctrl at V_hi with the PFD off and codes 8; band search MSB first on
the polarity-corrected taps (majority of 8 after two synchroniser flops); long-end trial at V_lo (some corrected
tap high and a later one low); acquisition from vctrl clamped at V_hi (spdet on from here when the trim will run),
then hold released and the PFD enabled, T_ACQ = 24 cycles (twice the 48 reference periods that the slowest
measured beta, 0.129 at ss, needs); the false-lock check (taps on both tap0 edges, vwin inside, the samplers'
clock toggling); two retries at most, each taking the lower of the search's band and the failed band less one
straight to the long-end trial, then lol; trim: pi 8, then pi 4, each on a code that reaches past its own range
through pi 0 (for pi 4, pi 0 and pi 8 move together, so t8 - t0 stays where pi 8 put it), searched in both chop
states (4 bits; past a window edge where the code ran out the search goes on in windows of 7 codes for pi 8
and 3 for pi 4, each further window twice the last plus one; then the second chop state, 2 bits around the first
result, for pi 4 moved by 3/4 of pi 8's measured chop distance, going on a code at a time past its edge) and the
midpoint kept; either chop state's result at the end of that extended range sets trim_fail; lock; the check
again every 64 cycles, a failure or a lost reference setting lol (sticky) and, with auto_restart, restarting.
While locked the taps and vwin are also checked on every clk cycle: vctrl leaving the window clears lock and
sets lol at once, even while a gap stops clk_div, and a wrong tap pattern does so on the next cycle; T_ACQ
cycles later the full check runs, and lock returns if it passes (lol stays until LOLCLR), or with auto_restart
the start-up runs again.

### After a reference gap

A missing reference pulse (the reference low for one or more periods, shorter than refdet's 89-150 ns trip)
leaves tap0 high for the gap. Each PFD flop arms only if the other input has not been high longer than t_w (a
three-inverter chain, 0.34-0.61 ns over the corners) or the other flop is set, so the unpaired tap12 edge in the
gap and the unpaired tap0 edge after it pump nothing. On the gap bench (`make gap`: the whole transistor top, tt,
200 MHz, 50 % duty, band 6 from the search, the controller's RTL started as the loop bench starts it and locked
before the gap; design runs of 2026-12-22 on the tree of f518c6e) one and ten missing pulses move vctrl by at most
2.3 mV from 0.945 V and the line stays within 1.004 T; the first periods after the gap are 6-11 ps off the line's
error before it and at most 20-25 ps, and the loop is back within 2 ps, with the taps' pattern right, 8 periods
(43 ns) after the reference returns, with no restart. So after such a gap the output has no edges during the gap
itself and is up to 25 ps off its phase for about 8 periods after it.

The gap flag (cell gapdet: a toggle flop on tap12 against the samplers' toggle flop on tap0, their XOR sampled on
tap0 falling) keeps one level while every pulse arrives and takes the other for one period after a gap; the
controller takes a change while locked as a gap: lock falls and lol rises at once, STATUS gap (bit 29) is set, and
T_ACQ cycles later the full check runs and lock returns (lol and gap stay until LOLCLR). On the gap bench at tt with
one missing pulse (tree of 8b0829f, design run of 2026-12-22) lock fell and lol rose 1.48 periods after the first
missing edge and lock returned at 69.3 periods, with no restart (signoff/pending, gap_flag_runs: ten pulses and ss
not run). A reference stopped longer than refdet's trip resets the
controller and sets lol. A reference held high (tap0 low) is caught neither by the arming (the PFD holds DN for the
gap) nor by gapdet (the sample edge that would see the counts differ is missing too); no bench has run that case. At ss the gap bench has not run with the arming on the current tree
(signoff/pending, gap_ss_arming); design runs of 2026-12-21 there, with an earlier controller start, held vctrl
within 2.3 mV and the line within 1.004 T and relocked in 8-10 periods. With the plain PFD of run O the same gaps
took vctrl to 0.377 V (one pulse) and 0 V (ten) and the line to 1.63 T and about 8.6 T at tt, the loop came back
by itself in 26-31 periods, and lock fell 13.3 and 3.1 periods after the first missing edge (doc/failures.md). If
the loop were ever left at two periods, the controller's check would fail and lock stay low; auto_restart (off by
default) or a restart write starts again: system software that sees lol with lock still low after the check should
write a restart.

## Use

Two commands do all the set-up, from a clone, with the machine's tools on PATH:

- `make` netlists the xschem leaves (cells/ into build/cells/), draws pi and xor3, and runs the main job: the
  whole transistor loop at the typical corner at its sign-off reference, 250 MHz (750 MHz out; `signoff sim
  signoff/tripler.toml loop --corner tt`): the band the controller's search rule picks on the bench's own line,
  the controller's RTL started in acquisition near lock, its check of the transistor taps and its lock pin,
  then a reference phase step against the model's, printing its figures.
- `make test` runs the Python tests (pytest: measure/, the model's fit, the loop and spur benches' functions and
  the drawn blocks' benches), draws pi and xor3 (`make layout`) and runs the sign-off on every configuration in
  signoff/: `signoff run signoff/pi.toml` and `signoff/xor3.toml` (each drawn block alone: drc, lvs,
  capacitance extraction, its locked rows on the extraction at tt, ss and ff, and for xor3 the planted layout
  fault) beside `signoff run signoff/tripler.toml` (the whole IP, with the drawn blocks' extracted netlists),
  then prints signoff/pending, the one list of what is unmet or not built yet.

Other targets, outside CI: `make model` (the model at tt: blocks measured, fitted, bandwidth and cold start),
`make acquire` (the transistor loop at tt, 200 MHz, from the hold clamp at V_hi to lock by the controller),
`make loop-corners` (the sign-off's six loop runs alone, three at a time), `make loop-range` (the loop bench with
the model's step at 160, 200 and 250 MHz at every corner), `make gap` (the
transistor loop with 1 and 10 missing reference pulses at tt and ss), `make phases` (the phases' duty, each
contributor apart, at 160, 200 and 250 MHz at every corner), `make logic` (the controller's logic bench and reset
test in Icarus), `make synth` (Yosys synthesis of the controller, no latch), `make spacing` (the R6 spacing run at
tt), `make spur` (the spur bench's 30 mismatch samples at tt alone), `make spur750` (the same at 250 MHz
reference, 750 MHz out), `make crossings` (each block's shortest bench at the four resistor-temperature crossings
of benches/crossings.toml, a design sweep; doc/crossings.md), `make layout` (Magic in batch draws pi and xor3 into
build/layout/: the .mag files, the kit's generated devices and the GDS; nothing drawn is committed), `make
layout-plots` (doc/plots/pi_layout.png and xor3_layout.png from that GDS, with KLayout's Python module).

`make` stops with a message when PDK_ROOT has no sky130A kit, or xschem, ngspice, iverilog, vvp, openvaf,
magic, signoff or python3 is missing (signoff's drawn checks also need netgen and KLayout, which .ci/run
checks). `.ci/run` installs the pinned Python packages (requirements.txt) and calls `make test`.

The project needs the tool `signoff`, the sign-off command of this machine: it runs the benches at every
corner and judges the specification's rows (signoff/tripler.limits.toml, an equal copy of the locked limits)
and the project's own rows in signoff/tripler.toml. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

## Tree

| folder | holds |
|---|---|
| cells/ | the leaf cells as xschem schematics (.sch, .sym), with the reason for each size beside the devices |
| spice/ | the levels above, hand-written: line.spice (ibuf, 13 dcells, dummies), spdet.spice (three averagers and the comparator), tripler.spice (the analog top), each with its estimated wire loads |
| rtl/ | the controller in SystemVerilog: tripler_ctrl (sequencer), tc_sample (majority windows), tc_trim, tc_regs (APB), tc_sync |
| model/ | the phase-domain model: Verilog-A line (with lctl's two bias lags), travel (each edge's mean stage delay), taps, filter and detector (OpenVAF), the deck, the fit, the step and the cold start with the RTL in d_cosim |
| layout/ | pi.tcl and xor3.tcl: one Magic Tcl script a drawn block, placing the kit's generated devices and wiring them, with the floorplan note and the matching choices in its comments |
| benches/ | the command benches signoff runs for the rows (bands, pump, model, vcap, loop, spur, logic, vwin, refdet; pistep and xorskew for the drawn blocks), design benches no row takes (gap, spur750, spdet, spdet_offset, spdetfit, phases, pitrim, combiner, kdl, sampler, spacing; `signoff sim signoff/tripler.toml NAME --corner tt`); loop_behav.cir, the first behavioural closure of the loop |
| measure/ | Python: wrdata reading, edges, per-cycle duty, spacing, the band search, the controller's lock pin and settling, step response, spur at f_out/3, trim reach |
| tests/ | pytest tests of measure/, the model's fit and its -3 dB point, the loop and spur benches' functions and the drawn blocks' benches on synthetic input (cases in tests/cases/); faults/, the planted faults (patches of a cell, the RTL or a layout script) |
| signoff/ | tripler.toml (the whole IP), pi.toml and xor3.toml (the drawn blocks alone), the locked limits (tripler, pi, xor3) and pending; benches/crossings.toml holds the crossing corners (a design sweep) |
| doc/ | design_review.rst (the review table), failures.md (design failures: cause, fix), crossings.md, plots/ (PNG, made by doc/plot.py and doc/plot_start.py from a named run and by doc/plot_layout.py from the drawn GDS) |
