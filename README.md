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
                     └─► tripler_ctrl (rtl/): band, hold, hlo, pfd_en, arm (the PFD's arming, once a check
                         passed), codes, chop, cmp_sel, cmp_clk, spdet_en, lock, lol; APB registers on pclk
```

## Results

Figures from **run X**: `bash .ci/run` (which runs `signoff run` on signoff/pi.toml, signoff/xor3.toml and
signoff/tripler.toml) in a clean clone of commit ab27f97 beside the shared lock with an empty HOME, 2026-12-24.
The delay trim (pi) and the edge combiner (xor3) are drawn (layout/) and every bench that uses them simulates
their extracted netlists (capacitance); every other block is a schematic with estimated wire loads, and the
routes between blocks are estimates. The loop rows run at a 200 MHz reference (600 MHz out, as their text sets) at
every corner, in the band the controller's search rule picks on the bench's own line (6 at tt, 3 at ss, 7 at ff),
at reference duty 49 and 51 %; a cell gives the worse of the two, or both. Each figure's source is named:
**schematic** (a transistor bench on the xschem netlists, no drawn block in it), **extracted pi, xor3** (a
transistor bench whose pi and xor3 are the drawn blocks' extractions, the rest schematics), **extracted** (the drawn
block alone), **model** (the phase-domain model fitted at that corner to the block benches, the pi's delay against
code from its extraction), **RTL** (the controller in Icarus; in the loop bench, in d_cosim driving the transistor
top), **estimate** (a budget from simulated sensitivities and spectra, or from a synthesised netlist).

| row | limit | tt | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) | source (bench) | status |
|---|---|---|---|---|---|---|
| fout_low | <= 480 MHz | 312.6 | 315.9 | 339.6 | schematic (bands, 50 mV inside the corner's own clamps) | met |
| fout_high | >= 750 MHz | 1069.1 | 906.9 | 1329.9 | schematic (bands, the same) | met |
| band_overlap | >= 5 % | 60.2 | 45.6 | 71.3 | schematic (bands, the same) | met |
| static_error | <= 80 ps | 1.9 | 9.2 | 4.7 | schematic (pump; the PFD armed, as once locked) | met |
| bandwidth | 3-18 MHz at 200 MHz | 8.23 | 5.64 | 14.82 | model (model): -3 dB point of the model's own tracking transfer, its step response read as the impulse response; bw_first_order_mhz printed beside it | met |
| start_time | <= 20 us | 13.13 | 14.53 | 13.31 | model with the RTL (model): the cold start at the worst of 160, 200 and 250 MHz, nominal devices, the waits from the band (reset values) | met |
| start_time_dies (own) | <= 20 us | **21.43** (worst of 30 dies, sample 10 at 160 MHz; median 14.70) | | | RTL with each die's band, spacing, static error and detector (spur) at 160/200/250 MHz, reset values | missed by sample 10: pending |
| model_step | <= 20 % | 8.47, 8.23 | 6.70, 6.66 | 6.81, 8.04 | model against extracted pi, xor3 (loop) | met |
| lock_typical | locked at tt | 1, 1 | | | extracted pi, xor3 (loop): the controller's own lock pin after its check of the transistor taps | met |
| lock | locked, every corner | 1, 1 | 1, 1 | 1, 1 | the same, in the two-run form at every corner (below) | met |
| duty | 44-56 % at 600 MHz | 45.94, 52.45 | 47.06, 53.46 | 45.90, 52.11 | extracted pi, xor3, with the RTL (loop), inside the controller's check window | met |
| duty_range (own) | 44-56 % at 480 and 750 MHz | 44.65 (44.65-53.85) | 44.67 (44.67-55.21) | 44.86 (44.86-54.02) | extracted pi, xor3 (duty_range: the line at its lock point, the pis, xor3 and the resting spacing detector on the phases as at the top, obuf on 170 fF; worst cycle of 160 and 250 MHz, 49 and 51 %) | met (by 0.65 points at tt, 250 MHz, 49 %) |
| duty_crossings (own) | 44-56 % at 600 MHz, 1.71/1.89 V x -40/125 C | 45.77-54.49 | 46.29-54.71 | 45.63-55.16 | extracted pi, xor3 (duty_cross: duty_range's form at 200 MHz, the phases loaded as at the top, at each of the four supply-temperature crossings with the corner's devices and passives; each cell the lowest and highest output cycle over its four crossings, 49 and 51 %) | met (by 0.84 points at ff, 1.89 V, 125 C, 51 %) |
| tbuf_skew (own) | <= 40 ps | 28.4 | 34.9 | 25.7 | extracted pi, xor3, with the RTL (loop) | met |
| spur | <= -30 dBc | -35.17 (worst of 30 samples, sample 12; median -42.90) | | | extracted pi, xor3, and RTL (spur, 200 MHz) | met, and the -35 stretch by every sample |
| jitter | <= 8 ps rms | 2.42 | 2.67 | 2.71 | estimate (jitter: .noise at the cycle's bias points, charge kicks, the model's transfer) | met, and the 6 ps stretch |
| power | <= 10 mW at tt, 750 MHz | 5.31 (IP 3.89, logic 1.42) | | | schematic with extracted pi, xor3 (power: the top locked at 250 MHz into 150 fF, a supply a block); the logic's share an estimate from its synthesised netlist | met |
| vctrl_cap (own) | 1.0-1.6 pF | 1.312 | 1.470 | 1.164 | schematic (vcap) | met |
| acq_pull (own) | >= 100 mV | | | 917.8 | schematic (pull: band 7, 160 MHz, vctrl's fall in 3 periods from the V_hi clamp with the PFD's arming off, review X3) | met |
| bandwidth_typ (own) | 3-18 MHz | 8.23 | | | model (model; the loop-capacitor fault's target at one corner) | met |
| pi_step | <= 6.3 ps | 4.29 | 5.68 | 3.44 | extracted (pistep, signoff/pi.toml) | met |
| pi_monotonic | >= 0.5 ps | 4.21 | 5.57 | 3.36 | extracted (pistep, signoff/pi.toml) | met |
| xor3_skew | <= 2 ps | 0.112 | 0.135 | 0.099 | extracted (xorskew, signoff/xor3.toml) | met |
| pi_area, xor3_area (stretch) | | 283.1, 226.6 um2 | | | layout (lvs) | printed |
| vwin_lo, vwin_hi (own) | +-30 mV | 2.3, 2.4 | 5.3, -0.9 | -0.2, 5.3 | schematic (vwin) | met |
| refdet_trip (own) | <= 180 ns | 121.9 | 150.1 | 89.0 | schematic (refdet) | met |
| refdet_no_false_trip, tflop (own) | 0, 1 | 0, 1 | 0, 1 | 0, 1 | schematic (refdet) | met |
| logic_failures, logic_scenarios | 0, >= 6 | 0, 34 | | | RTL (logic) | met |
| flow_* | | | | | | pending: not built |

Run X's verdicts: signoff/pi.toml and signoff/xor3.toml SIGNOFF PASS (drc, lvs, pex, their rows at tt, ss and ff;
xor3's planted layout fault caught by lvs); signoff/tripler.toml SIGNOFF OPEN, 26 of 31 spec items passed, every
failing item on signoff/pending (start_time_dies, flow_*), the planted faults 8 of 8 caught; pytest 241 passed;
exit 0 in 42.9 minutes from clone to verdict on 8 cores. Only SIGNOFF PASS is signed off: the tripler is not.
**Run Y**, the same on 66a663f (docs and plots after ab27f97), 2026-12-24: exit 0 in 35.9 minutes, 236
CPU-minutes, every row's figure equal to run X's, the same verdicts, faults 8 of 8, pytest 241 passed.

Other figures of run X:
- loop (200 MHz, codes 8, trim off), in the two-run form at every corner: the model fitted in the bench carries the
  settling from acquisition to its lock point, the transistor top starts there with the controller in ACQ and its
  check window open at its first clk edge, the duty, skew and reference step are read inside the window (so with
  the PFD's arming still off: signoff/pending, loop_reads_unarmed), and locked is the lock pin after the check. The
  top runs at ngspice's trtol 7 up to 12 periods before the reads (6 at ff) and then at the corner's own, 3 at tt
  and ss, 1 at ff; against the single runs of run S (the same CI in a clean clone of 0871bea, 2026-12-22) the form
  moved the figures within 0.2 % of duty, 1.2 ps of skew and 1 point of model_error_pct on the PFD of that tree
  (design runs, doc/failures.md).
- spur (30 mismatch samples at tt, 200 MHz; each with the band the search picks on its own line; its PFD and pump,
  one instance read at both skews; its detector in the model bench's decks at reltol 1e-4; the controller's RTL
  from reset to lock at reset values, its comparator answering from the sample's averagers over the waits the
  RTL waits): -60.48 to -35.17 dBc after trim, median -42.90, none over -35; start median 14.70 us at the
  worst of 160/200/250 MHz, 21.43 us on sample 10 (23 decisions at 160 MHz, one pi needing pi 0); sample 5 ends
  in trim_fail at 160, 200 and 250 MHz and sample 17 at 160 MHz (signoff/pending, spur_static_spread). The pi's
  extraction has three devices more (I4's fingers), which moves the bench's mismatch draws
  (spur_static_draw_order), so these are other dies than run V's.
- jitter (estimate, 600 MHz out, 10 kHz-100 MHz): lctl's reference devices (its vbn diode first) give 62 % of the
  variance at tt, the line 18 %, biasgen 13 %, the pis, xor3, obuf and pump 0.5-3.2 % each (xor3 3.3 % at ss)
  (doc/plots/phase_noise.png; signoff/pending, jitter_lctl_share and jitter_coverage).
- power (tt, 250 MHz, 150 fF): line 0.56 mW, lctl and biasgen 0.33, PFD and pump 0.50, pis 0.35, obuf 0.54,
  samplers and tap buffers (with gapdet) 1.20, the tap-load replicas 0.17, vwin 0.04, refdet 0.03, spdet off; the
  logic 1.42 mW (Yosys on sky130_fd_sc_hd, its switching from an Icarus run to lock, OpenSTA's report_power, no
  clock tree).
- logic: 34 scenarios, 0 failures, at reset values (the waits from the band), with the PFD's arm: low through
  acquisition, set by a passing check, held through a gap flag's recheck, cleared by a restart or failure.
- CPU: 288 CPU-minutes for the whole `.ci/run` (user and system time of its process tree; 271 by the tripler
  benches' `# cpu_s` lines, and 7.0 by pistep and 1.9 by xorskew), against the 200 aimed at (signoff/pending,
  ci_budget): the six loop runs 107.6 (tt 941 / 965 CPU-s, ss 795 / 816, ff 1489 / 1450), spur 65.0, jitter 22.4,
  duty_cross 19.9 (twelve runs, 85-132 CPU-s each), model 15.4, pump 13.4, duty_range 12.4, power 7.5, bands 4.0,
  the rest under 2 each.
- acquisition from the V_hi clamp (`make acquire`'s form): at tt, 200 MHz (tree of 4f9c710, 49 %) lock by the
  controller at 0.3525 us; at ff, 160 MHz the tree of 0f6e911 stalled (band 7's line at V_hi is 0.565 T, outside
  the PFD's arming window: review X3); with the arming enabled by the controller's arm pin once its check passes,
  lock by the controller's check at 0.4399 us with no restart at 49 and 51 %, the line within 2.3 / 2.5 ps of T
  (design runs of fe14357, 2026-12-22; doc/plots/lock_acquire.png, 49 %). The target itself ends with exit 2
  (acquire_target_exit).

![Acquisition](doc/plots/lock_acquire.png)
![Model cold start](doc/plots/start_model.png)
![Model against transistors](doc/plots/step.png)
![Tuning curves](doc/plots/tuning.png)
![Phase noise by source](doc/plots/phase_noise.png)

### The drawn blocks

| block | size | area | devices (extracted) | wiring | drc, lvs | rows on the extraction (tt / ss / ff) | the block's duty error |
|---|---|---|---|---|---|---|---|
| pi (layout/pi.tcl) | 53.42 x 5.30 um | 283.1 um2 | 125 | 95.6 fF | clean, matched | step 4.29 / 5.68 / 3.44 ps (at most 6.3), smallest step 4.21 / 5.57 / 3.36 ps; range -34.1/+29.7 ps at tt | 2.43 / 4.10 / 1.68 % of T at code 8 |
| xor3 (layout/xor3.tcl) | 20.41 x 11.10 um | 226.6 um2 | 40 | 71.5 fF | clean, matched | skew 0.112 / 0.135 / 0.099 ps (at most 2) | 0.83 / 0.26 / 1.30 % at its output, 1.18 / 1.03 / 1.80 % after obuf (bench xorskew, run X, driven as by the pi's last two stages); in the line with the pis' own edges it moves the output 0.7-2.2 points down over the twelve crossings, about 1 point more at -40 C than at 125 C (bench duty_cross, run X) |

pi is one CMOS row: taps a and b enter on its west side, the code bits from the south, y leaves east; the
three pis of the top are this one cell, stacked in a column that abuts xor3's west side. xor3 forms the sum as a
full adder does: m = not maj(a, b, c) from three rotated two-device stacks, then x from m and a group of a|b|c
(three-device stacks, rotated, hold the states 000 and 111, which the phases never meet), then y = not x; so every
output edge passes one nmos and one pmos stack, and their drift with temperature cancels. It is drawn as three alike
slices (one for each input, all in one orientation) under seven equal met2 trunks between grounded shields; a, b
and c enter on its west side and y leaves east toward obuf. Both carry their rails east-west on met1 (vdd top, vss
bottom) with tap rows under them in place of guard rings. The pi's duty error is its fall delay minus its rise
delay in % of a 200 MHz period with the line's slow tap edge, y loaded as at the top (bench pistep). The pi's
output inverter I4 (1.68/4.0) drives xor3's input and the spacing detector's two averager inputs with their wires,
about 55 fF; sized for that load, its drift with temperature no longer adds to d0's (doc/failures.md). An output
cycle's duty moves three times the phases' duty error (the XOR of three squares), so the reference's +-1 % alone
moves it 6.0-7.0 points, and the rest (ibuf, d0, the pi, xor3 and obuf) leaves 0.65 points to the limit at tt,
250 MHz, 49 % in run X (row duty_range) and 0.84 points at ff, 1.89 V, 125 C, 51 % (row duty_crossings). The
output's centre falls 1.7-2.9 points from 160 to 250 MHz: ibuf's duty error is fixed in ps (-68, -90, -122 ps at
ff, tt, ss) while the pi's input trip counts in % of T (bench duty_range, run X; bench phases, `make phases`,
takes each contributor apart at 160, 200 and 250 MHz). Phases built from rising tap edges only (each pi on taps k and k+6,
a latch set by one and reset by the other ahead of its trim) held the output within 48.05-51.14 % over the
corners, 160-250 MHz and both reference duties in scratch decks; built and drawn, it met the duty but not the spur
and is held out of the product (doc/failures.md, the latch pi's spur over 30 samples). Drawing the blocks moved the figures against the schematic: at tt the
pi's delay by +70 ps and its range from -36.6/+31.7 to -33.5/+29.1 ps (bench pistep on the schematic and on the
extraction, 2026-12-21); xor3's output inverter (1.2/1.55) centres the output duty on its extraction. The pi's input wiring (1.9 fF) also stands
on the taps that carry only its replica. Design failures met on the way: doc/failures.md; review lines:
doc/design_review.rst.

![pi](doc/plots/pi_layout.png)
![xor3](doc/plots/xor3_layout.png)

The resistor-temperature crossings (`make crossings`, doc/crossings.md) met every row copy after two mends, on the
schematics before the blocks were drawn; they have not run since. The output duty is judged at the supply-temperature
crossings in every sign-off (row duty_crossings, above).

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
within 2.3 mV and the line within 1.004 T and relocked in 8-10 periods. With the plain PFD of run O (doc/design_review.rst) the same gaps
took vctrl to 0.377 V (one pulse) and 0 V (ten) and the line to 1.63 T and about 8.6 T at tt, the loop came back
by itself in 26-31 periods, and lock fell 13.3 and 3.1 periods after the first missing edge (doc/failures.md). If
the loop were ever left at two periods, the controller's check would fail and lock stay low; auto_restart (off by
default) or a restart write starts again: system software that sees lol with lock still low after the check should
write a restart.

## Use

Two commands do all the set-up, from a clone, with the machine's tools on PATH:

- `make` netlists the xschem leaves (cells/ into build/cells/), draws pi and xor3, and runs the main job: the
  whole transistor loop at the typical corner at its sign-off reference, 200 MHz (600 MHz out; `signoff sim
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
yosys, sta (OpenSTA, for the power bench's logic share), magic, signoff or python3 is missing (signoff's drawn checks also need netgen and KLayout, which .ci/run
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
| benches/ | the command benches signoff runs for the rows (bands, pump, model, vcap, loop, duty_range, duty_cross, spur, jitter, power, logic, vwin, refdet; pistep and xorskew for the drawn blocks), design benches no row takes (gap, spur750, spdet, spdet_offset, spdetfit, phases, pitrim, combiner, kdl, sampler, spacing; `signoff sim signoff/tripler.toml NAME --corner tt`); loop_behav.cir, the first behavioural closure of the loop |
| measure/ | Python: wrdata reading, edges, per-cycle duty, spacing, the band search, the controller's lock pin and settling, step response, spur at f_out/3, trim reach, the jitter budget (jitter.py) |
| tests/ | pytest tests of measure/, the model's fit and its -3 dB point, the loop and spur benches' functions and the drawn blocks' benches on synthetic input (cases in tests/cases/); faults/, the planted faults (patches of a cell, the RTL or a layout script) |
| signoff/ | tripler.toml (the whole IP), pi.toml and xor3.toml (the drawn blocks alone), the locked limits (tripler, pi, xor3) and pending; benches/crossings.toml holds the crossing corners (a design sweep) |
| doc/ | design_review.rst (the review table), failures.md (design failures: cause, fix), crossings.md, plots/ (PNG, made by doc/plot.py and doc/plot_start.py from a named run and by doc/plot_layout.py from the drawn GDS) |
