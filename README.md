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

RESULTS_TABLE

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
