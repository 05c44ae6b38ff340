# aleph-tripler

aleph-tripler is the x3 sampling-clock multiplier of a 480-750 MS/s ADC on SKY130 (1.8 V +-5 %,
-40..125 C). A delay-locked loop locks a twelve-stage current-starved inverter line to one period of a
160-250 MHz reference; taps 0, 4 and 8, 120 degrees apart and trimmed by phase interpolators, are XORed
into three times the reference and buffered into the ADC's 150 fF clock input. It is the CMOS
counterpart of a triple-push oscillator: the loop closes on the fundamental, with no divider in it, and
purity rests on phase matching, since a spacing error is a spur at f_out/3.

```
 ref ─► ibuf ─► d0 ─► d1 ─► ... ─► d12 ─► d13 (dummy)     13 dcells, taps 0..12, every tap the same load
                 │tap0   taps 1..11    │tap12
     ┌───────────┼───────────────┐     │       ┌──────────┐          ┌──────┐
     │ tbuf ─► 22 sflop clocks   │  ┌──┴──┐    │ cp       │  vctrl   │ lctl │──► vbn/vbp of every dcell
     │ tbuf x11 ─► sflop data    │  │ pfd │───►│ k x Is   ├─┬───────►│      │──► is (I_cp = k Is)
     └───────────────────────────┘  └─────┘    │ replica  │ loopcap  └──▲───┘
   taps 0/2, 4/6, 8/10 ─► pi0, pi4, pi8 ─► p0 p4 p8 ─► xor3 ─► obuf ─► clk_out (150 fF)   biasgen ─┘
   ref ─► div4 ─► clk_div (the logic's clock)
```

## Results

Figures from "run D": `bash .ci/run` (which runs `signoff run signoff/tripler.toml`) in a clean clone of
commit 2e8781d with an empty HOME, 2026-12-20, schematic netlists (nothing is drawn yet). The loop rows run
at reference duty 49 and 51 %; a cell gives the worse of the two. Run D's verdict was SIGNOFF FAIL on one
item, the goal on the tbuf skew, which signoff cannot measure (its goals read only the rows' figures); the
'tool:' row for it on signoff/pending and the check that stands in for it in `make test` came after run D.
"Run E", the same in a clean clone of commit 2f3ed1f (which adds them), printed the same figures at every
corner and ended SIGNOFF OPEN, every failing item on signoff/pending, and `make test` passed (41 min).

| row | limit | tt | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) | bench | status |
|---|---|---|---|---|---|---|
| fout_low | <= 480 MHz | 378.5 | 396.4 | 390.5 | bands | met |
| fout_high | >= 750 MHz | 1693.3 | 1428.3 | 2090.8 | bands | met |
| band_overlap | >= 5 % | 63.1 | 47.2 | 75.3 | bands | met |
| static_error | <= 80 ps | 11.1 | 6.1 | 12.7 | pump | met |
| lock_typical | locked at tt | 1 (0.182 us after release) | | | loop | met |
| lock | locked, every corner | 1 | 1 | 1 | loop | met |
| duty | 44-56 % | 45.2 (49 %), 52.4 (51 %) | 47.1 (49 %), 54.0 (51 %) | 44.4 (49 %), 51.1 (51 %) | loop | met |
| bandwidth | 3-18 MHz | | | | model | pending: the model is not built |
| start_time | <= 20 us | | | | model | pending: the model and logic are not built |
| model_step | <= 20 % | | | | loop | pending: the model is not built |
| spur | <= -30 dBc | | | | spur | pending: spdet, trim and the spur bench are not built |
| jitter | <= 8 ps | | | | jitter | pending: not built |
| power | <= 10 mW (tt) | | | | power | pending: not built |
| logic_*, flow_* | | | | | logic, flow | pending: the logic is not built |

Other figures of run D: pump mismatch at most 0.71 % (all corners); band chosen by the search: 7 (tt, both
duties), 6 and 7 (ss, 49 and 51 %), 7 (ff, both); lock 0.182 us after release at tt and ss (the check
passes 8 times in a row, 20 ns apart, so 0.14 us of it is the check itself), 0.202 us at ff; tbuf
clock-against-data skew in the locked loop 20.5-22.8 ps (tt), 27.9-28.3 ps (ss), 21.6-22.1 ps (ff), bounded at 40 ps by a goal
(signoff's goals read only the rows' figures, so it stays open there; `make test` checks it after the run); the
line's delay against T at the end of the run, the loop's own static error, 1.0-29.3 ps (tt), 1.0-16.9 ps
(ss), 5.6-9.8 ps (ff); the taps' own duty within 0.57 (tt), 1.34 (ss) and 0.87 % (ff) of 50 %. The duty row's
thinnest margin is ff at 49 %: 44.4 % against 44 %. The R6 spacing run (`make spacing`, tt, 2026-12-20, the
bench as committed in 1249a33) gave e4 and e8 at the pis of -7.2 and -5.2 ps (band 3) and -6.8 and -4.4 ps
(band 7), against 10 ps aimed at.

![Lock transient](doc/plots/lock_tt_ref_duty_49.png)
![Tuning curves](doc/plots/tuning.png)

Wall time of each bench in run D, on this machine's 8 cores with signoff running 8 at once: loop 12 min
(tt), 8.5-9 min (ss), 30 min (ff); bands 8 min (tt, ss), 26.5 min (ff); pump 8.5-9 min. The whole `.ci/run`
took 39 min from clone to verdict. The ff corner (-40 C) is the slow one: the whole top takes about twice the
Newton iterations a time point that it takes at tt (Design failures, section Whole loop at transistor level).

## Use

Two commands do all the set-up, from a clone, with the machine's tools on PATH:

- `make` netlists the xschem leaves (cells/ into build/cells/) and runs the main job: the whole
  transistor loop at the typical corner, 200 MHz reference (`signoff sim signoff/tripler.toml loop
  --corner tt`), printing its figures: band chosen, lock, lock time, vctrl, line error, output duty.
- `make spacing` runs the R6 spacing run at tt (no row takes it).
- `make test` runs the Python tests of measure/ (pytest) and the sign-off, `signoff run
  signoff/tripler.toml`, then the check that stands in for the tbuf skew goal (benches/skew_goal.py, on the
  loop runs of that sign-off), then prints signoff/pending, the one list of what is unmet or not built yet.

`make` stops with a message when PDK_ROOT has no sky130A kit, or xschem, ngspice, signoff or python3 is
missing. `.ci/run` installs the pinned Python packages (requirements.txt) and calls `make test`.

The project needs the tool `signoff`, the sign-off command of this machine: it runs the benches at every
corner and judges the specification's rows (signoff/tripler.limits.toml, an equal copy of the locked
limits). Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed is on signoff/pending.

## Tree

| folder | holds |
|---|---|
| cells/ | the leaf cells as xschem schematics (.sch, .sym), with the reason for each size beside the devices |
| spice/ | the levels above, hand-written: line.spice (ibuf, 13 dcells, dummies), tripler.spice (the analog top) |
| benches/ | the command benches that signoff runs for the rows (bands, pump, loop), the R6 spacing run (spacing), design benches of single blocks (kdl, pitrim, combiner, sampler; `signoff sim signoff/tripler.toml NAME --corner tt`), the first, behavioural closure of the loop (loop_behav.cir, plain ngspice), and skew_goal.py, the check that stands in for the tbuf skew goal after a sign-off run |
| measure/ | Python: wrdata reading, edges, per-cycle duty, spacing, spur at f_out/3 |
| tests/ | pytest tests of measure/ on synthetic three-phase edges (cases in tests/cases/) |
| signoff/ | the sign-off configuration, the locked limits and signoff/pending |
| doc/ | failures.md (design failures: cause, fix), review.md (review findings and what covers them), plots/ (PNG, made by doc/plot.py from a named run) |
