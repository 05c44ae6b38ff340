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

Figures from `signoff run signoff/tripler.toml` on commit 88ab41e, 2026-12-20 (the run named "run A"
below), schematic netlists (nothing is drawn yet). The loop rows run at reference duty 49 and 51 %; a cell
gives the worse of the two. The ff loop runs of run A had not finished when this table was written; CI runs them again.

| row | limit | tt | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) | bench | status |
|---|---|---|---|---|---|---|
| fout_low | <= 480 MHz | 378.7 | 396.7 | 391.4 | bands | met |
| fout_high | >= 750 MHz | 1697.2 | 1431.9 | 2095.1 | bands | met |
| band_overlap | >= 5 % | 63.3 | 47.2 | 75.4 | bands | met |
| static_error | <= 80 ps | 11.6 | 6.9 | 13.1 | pump | met |
| lock_typical | locked at tt | 1 (0.187 us after release) | | | loop | met |
| lock | locked, every corner | 1 | 1 | not finished | loop | not finishedST |
| duty | 44-56 % | 45.6 (49 %), 52.6 (51 %) | 47.1 (49 %), 54.1 (51 %) | not finished | loop | not finishedST |
| bandwidth | 3-18 MHz | | | | model | pending: the model is not built |
| start_time | <= 20 us | | | | model | pending: the model and logic are not built |
| model_step | <= 20 % | | | | loop | pending: the model is not built |
| spur | <= -30 dBc | | | | spur | pending: spdet, trim and the spur bench are not built |
| jitter | <= 8 ps | | | | jitter | pending: not built |
| power | <= 10 mW (tt) | | | | power | pending: not built |
| logic_*, flow_* | | | | | logic, flow | pending: the logic is not built |

Other figures of run A: pump mismatch at most 0.71 % (all corners); tbuf clock-against-data skew in the locked
loop 23.2-23.4 ps (tt) and 27.8-29.3 ps (ss), bounded at 40 ps by a goal; band chosen by the search: 7 (tt,
both duties), 6 and 7 (ss, 49 and 51 %); line delay against T at the end of the lock run 1.5-16.4 ps. The R6
spacing run (`make spacing`, tt, 2026-12-20) gave e4 and e8 at the pis of -7.2 and -5.2 ps (band 3) and -6.8
and -4.4 ps (band 7), against 10 ps aimed at.

![Lock transient](docs/plots/lock_tt_ref_duty_49.png)
![Tuning curves](docs/plots/tuning.png)

Wall time of each bench in run A, every corner sharing the machine's 8 cores (about 12 runs at once): bands
11 min (ss), 14 min (tt), 54 min (ff); pump 10-11 min; loop 22 min (ss), 30-31 min (tt), over 60 min, not finished (ff). Alone at
tt the bands bench took 9.5 min and the loop's first whole-top run 31 min for 1 us of lock run (now 0.6 us).

## Use

Two commands do all the set-up, from a clone, with the machine's tools on PATH:

- `make` netlists the xschem leaves (cells/ into build/cells/) and runs the main job: the whole
  transistor loop at the typical corner, 200 MHz reference (`signoff sim signoff/tripler.toml loop
  --corner tt`), printing its figures: band chosen, lock, lock time, vctrl, line error, output duty.
- `make spacing` runs the R6 spacing run at tt (no row takes it).
- `make test` runs the Python tests of measure/ (pytest) and the sign-off, `signoff run
  signoff/tripler.toml`, then prints signoff/pending, the one list of what is unmet or not built yet.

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
| benches/ | the command benches that signoff runs for the rows (bands, pump, loop), the R6 spacing run (spacing), design benches of single blocks (kdl, pitrim, combiner, sampler; `signoff sim signoff/tripler.toml NAME --corner tt`), and the first, behavioural closure of the loop (loop_behav.cir, plain ngspice) |
| measure/ | Python: wrdata reading, edges, per-cycle duty, spacing, spur at f_out/3 |
| tests/ | pytest tests of measure/ on synthetic three-phase edges (cases in tests/cases/) |
| signoff/ | the sign-off configuration, the locked limits and signoff/pending |
| docs/ | failures.md (design failures: cause, fix), review.md (review findings and what covers them), plots/ (PNG, made by docs/plot.py from a named run) |
