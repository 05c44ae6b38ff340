# Block benches at the resistor-temperature crossings

The locked corners pair ss at 125 C with high resistors and capacitors and ff at -40 C with low ones. A
current set by an xhigh_po resistor (the line's floor, lctl's V-to-I, biasgen) swings further when the
passives go against the transistors and the temperature, so each block's shortest bench was run once at the
four corners of benches/crossings.toml:

| corner | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_hot_rlow | ss | 1.71 V | 125 C | low |
| ff_cold_rhigh | ff | 1.89 V | -40 C | high |
| ss_cold | ss | 1.71 V | -40 C | typical |
| ff_hot_lowv | ff | 1.71 V | 125 C | typical |

## What was run

Schematic netlists (build/cells/ from `make netlist`), 2026-12-20, two simulations at once, one thread each:

    signoff sim benches/crossings.toml vwin refdet --corner ss_hot_rlow,ff_cold_rhigh,ss_cold,ff_hot_lowv -j 2
    signoff sim benches/crossings.toml pump --corner NAME -j 1        (each corner)
    signoff sim benches/crossings.toml spdet --corner NAME -j 1       (each corner)

The tree: vwin and refdet at bcac6b9, pump and spdet at 6f440dc; the commits between them and 8c14256 touch
no cell. Every run was with uncommitted changes in the cells (cells/avg.sch, cells/avg.sym) and in
spice/spdet.spice, which only the spdet bench reads. The bands bench is from its own run at these corners
(same date, before these). The logic bench (RTL) has no corner and was not run.

## Figures against their bounds

Rows are the copies in benches/crossings.toml (name_crossing), with the bounds of signoff/tripler.limits.toml
(fout_low, fout_high, band_overlap, static_error) and of the project's own rows in signoff/tripler.toml (vwin,
refdet, tflop). The spdet figures have no row; the bound quoted is the architecture's budget, for reading only.

| figure | bound | ss_hot_rlow | ff_cold_rhigh | ss_cold | ff_hot_lowv |
|---|---|---|---|---|---|
| bands.fout_low_mhz | <= 480 | 405.1 | 254.1 | 231.7 | 412.3 |
| bands.fout_high_mhz | >= 750 | 1177.5 | 1264.0 | 979.3 | 1367.3 |
| bands.overlap_min_pct | >= 5 | 42.1 | 84.9 | 78.8 | 50.5 |
| pump.static_error_ps | <= 80 | 5.82 | no value in the first run; 11.79 after the mend (1) | no value in the first run; 15.65 after the mend (1) | 17.61 |
| vwin.vwin_lo_v (target) | | 0.2802 (0.2749) | 0.3082 (0.3091) | 0.2795 (0.2749) | 0.2802 (0.2749) |
| vwin.vwin_hi_v (target) | | 1.3153 (1.3137) | 1.4576 (1.4467) | 1.3570 (1.3137) | 1.3162 (1.3137) |
| vwin.vwin_lo_err_mv | -30..30 | 5.3 | -0.9 | 4.6 | 5.3 |
| vwin.vwin_hi_err_mv | -30..30 | 1.57 (-0.28 after the mend) | 10.88 (4.45) | 43.28, a miss (2.18 after the mend) (2) | 2.51 (0.42) |
| refdet.refdet_trip_max_ns | <= 180 | 90.19 | 147.1 | 130.53 | 92.34 |
| refdet.refdet_release_ns | | 5.5 | 4.63 | 5.7 | 4.96 |
| refdet.refdet_false_trip | <= 0 | 0 | 0 | 0 | 0 |
| refdet.refdet_vc_max_running_v | (trip near 0.5) | 0.0822 | 0.0539 | 0.0567 | 0.0832 |
| refdet.tflop_ok | >= 1 | 1 | 1 | 1 | 1 |
| spdet.spdet_gain_mv_per_ps | (0.72 ideal) | 0.760 | 0.768 | 0.658 | 0.718 |
| spdet.spdet_decisions_ok (of 8) | | 8 | 8 | 8 | 8 |
| spdet.spdet_settle_us | | 0.587 | 0.579 | 0.522 | 0.584 |
| spdet.spdet_power_uw | (300 at tt) | 243.1 | 257.5 | 264.0 | 240.5 |
| spdet.spdet_power_off_uw | | 1.093 | 0.458 | 0.548 | 6.795 |
| spdet.spdet_offset_ps, nominal devices | (4, worst of 30 samples) | 2.843 | 1.813 | 1.088 | 1.088 |

CPU time a run (`# cpu_s`): vwin 5 s at each corner; refdet 71, 92, 68, 62 s; pump 338 s at ss_hot_rlow and
378 s at ff_hot_lowv (the two that stopped took under 3 minutes); spdet 400, 882, 566,
453 s (ff_cold_rhigh near the 15 CPU-minute budget of a bench a row takes; no row takes spdet). spdet decides all
8 of 8 at every crossing; its power off rises to 6.8 uW at ff_hot_lowv (leakage).

## Running it again

`make crossings` runs every bench of benches/crossings.toml at each of its four corners (about 55 CPU-minutes
besides bands, in these runs), and exits 1 while a row copy misses or a run stops:

    signoff sim benches/crossings.toml bands pump spdet vwin refdet -j 2

## What missed, and the mends

The first run (above) missed twice; both were mended the same day and the benches rerun at those corners:

1. **pump at both cold corners: no value.** The bench held vctrl at a fixed 350 mV for its low point, and no
   band of the eight reached a 160 MHz period there at ss_cold or ff_cold_rhigh (cold, the line's floor current
   falls; at 1.89 V, 350 mV also lies below V_lo = 0.19 vdd). Mend: the bench takes its low point from the
   corner's own window, upward from V_lo, the first vctrl where some band holds 160 MHz, and prints it
   (low_point_mv). Rerun, 2026-12-20: static_error_ps 15.65 at ss_cold (low point 480 mV) and 11.79 at
   ff_cold_rhigh (385 mV), CPU 472 and 528 s; at tt, ss, ff 11.63, 15.88, 12.84 ps.
2. **vwin_hi at ss_cold: 43.3 mV** (bound 30 mV). The high comparator's NMOS pair, at about 1.31 V of common
   mode under a PMOS diode load on 1.71 V, had 25 mV across it when cold (PMOS diode 1.20 V, tail 0.49 V, from
   an operating point of the bench's deck): in triode, so it switched late. Mend (cells/vwin.sch): a narrow,
   long pair (0.5/4), which lowers the tail, and wider mirror loads (8/1), which need less gate-source drop:
   0.22 V across the pair at ss_cold. Rerun, 2026-12-20: vwin_hi_err_mv -0.28, 4.45, 2.18, 0.42 at
   ss_hot_rlow, ff_cold_rhigh, ss_cold, ff_hot_lowv (vwin_hi_v 1.3134, 1.4512, 1.3159, 1.3141), and 2.36,
   -0.9, 5.29 at tt, ss, ff; vwin_lo unchanged but 5.36 mV at the two hot crossings.

Every row copy of benches/crossings.toml is met after the mends. The spdet figures above are from before the
averagers' chopping swap was added (the detector's offset work of the same day); the spdet bench was not rerun
at the crossings after it.

## The output duty at the supply-temperature crossings (in the sign-off)

This sweep has no duty bench. The row duty_crossings of signoff/tripler.toml judges the output's duty in every
sign-off: bench duty_cross (benches/pi.sh duty_cross, the duty_range bench's cut form at 200 MHz, the phases
loaded by xor3 and the resting spacing detector as at the top, reference duty 49 and 51 %) at each crossing of 1.71 and 1.89 V with -40 and 125 C for tt, ss and ff devices, each with its corner's
own passives. The README's Results give its figures; doc/failures.md the misses it found and their mends.
