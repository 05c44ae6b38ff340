# measure/

Python (numpy only) that turns ngspice output into the figures of the loop and spur
benches. Times in seconds, duties as fractions, spurs in dBc. Every function raises `MeasureError` (a `ValueError`) instead of returning an
empty or partial result: a bench that catches none of them fails, as signoff requires.

| function | measures | from |
|---|---|---|
| `read_wrdata(path, names=None)` | vectors by name (`Waveforms`; `w["out"]` also finds `v(out)`; a missing name raises `MissingVector`, listing what the file holds) | an ngspice `wrdata` file: `set wr_singlescale` + `set wr_vecnames` (header, then time and one column a vector), or the default layout with time before each vector (`names=` needed without a header) |
| `crossings(t, v, level, edge, hysteresis=0, min_count=1)` | linearly interpolated crossing times, `edge` = `rise`, `fall` or `both`; fewer than `min_count` raise | samples |
| `edges(t, v, level)` | `(rises, falls)` | samples |
| `output_duty(rises, falls, T=None, ref_rises=None)` | duty of every output cycle (rise to next rise), which of the three cycles of a reference period each is, the (n, 3) table of complete periods, the mean of each of the three, `worst` (the mean furthest from 50 %: the `duty` row) and `worst_cycle` (the single cycle furthest from 50 %) | output edges at vdd/2, and T or the reference's (or p0's) rising edges |
| `duty_closed_form(d, T, e4, e8, e0=0, invert=False)` | the three cycles' duties of p0 ^ p4 ^ p8, exact | phase duty d and rising-edge errors |
| `spacing_errors(t0, t4, t8, T=None)` | per reference period `e4 = t4 - t0 - T/3`, `e8 = t8 - t0 - 2T/3` and their means (nearest-edge matching: any phase may come first, errors within +-T/2) | rising (or falling) edges of p0, p4, p8 |
| `lock.line_errors(t0, t6, t12, T)` | per tap0 rising edge the line error e = D - T (tap0 -> tap6 -> tap12, the same edge; a line at 2T aliases to a small error, which the tap check catches) | rising edges of taps 0, 6, 12 |
| `lock.tap_check(rise_bits, fall_bits)`, `lock.judge(err, vctrl, rise_bits, fall_bits, v_lo, v_hi)` | the tap check (corrected taps 1..5 low and 7..11 high on tap0 rising, the inverse on falling); the first period ending a window of 10 with every e within 2 ps of the window's mean, vctrl 50 mV inside both clamps and the tap check passing (the loop bench's `locked`) | per-period errors, vctrl and sampler bits |
| `lock.error_sign(e)`, `lock.phase_duty(rises, falls, T)` | +1 for a line longer than T; a phase's mean high time over T | |
| `lock.step_response(t, D, t_step)`, `lock.beta_from_decay(dD, i_peak)` | delay change per period after a reference phase step against the periods before it; beta of a first-order decay, a line through ln abs(dD) from the peak while above 10 % of it | tap0 edge times and D per period |
| `lock.search_band(d_hi, d_lo, T, ub=7)` | the controller's band search (slowest band <= ub with D(V_hi) < 6T/7) and long-end trial on a line deck's delays, with the text of each step (the loop bench) | tap0 -> tap12 delays at V_hi and V_lo per band |
| `lock.pin_lock(t, lock, lol, vth, t_from, t_to)`, `lock.read_states(path)` | when the controller's lock pin rose, and whether it stayed high with lol low to t_to (the loop bench's `locked`); the controller's state changes as benches/loop_ctrl.sv writes them | the lock and lol waveforms; ctrl_states.txt |
| `spur.search_band(d_hi, d_lo, T, frac)`, `spur.guess_vctrl(...)`, `spur.next_vctrl(...)`, `spur.line_delay_rising(...)` | the same search on a mismatch sample's trials (the spur bench; none short: band 0, as the RTL ends); vctrl for D = T from two trials; a secant step of vctrl towards D = T; the line's delay from rising edges only | trial delays; (vctrl, D) points; tap edges |
| `spur.pi_delay(...)`, `spur.code_table(d_codes)`, `spur.spacing_at_codes(...)`, `spur.trim_reach(...)` | a trimmed phase's delay from its tap; the 16 codes' delays from codes 0, 1, 2, 4, 8; e4 and e8 at given codes with the static error's share; whether the trims can null e4 and e8 | edges; delays per code |
| `spur_from_edges(rises, falls, T, harmonic=1)` | spur at harmonic/T (f_out/3 by default) in dBc of the carrier at 3/T, from the exact Fourier integral of the two-level wave over a whole number of periods (default: the last whole periods of the record) | output edge times |
| `spur_from_samples(t, v, T, harmonic=1)` | the same from the sampled waveform, linearly resampled onto 3 x 4096 points a period and transformed (no window: the span is whole periods); sees edge shape | samples |
| `spur_closed_form(T, rise, fall=None, duty=0.5)` | exact spur for phase edge errors (rise and fall triples) | errors |
| `spur_one_tap_exact`, `spur_small_delta`, `spur_phasor`, `delta_for_spur` | one tap off by delta, exact and 20 log10(2 pi delta / T); small-error phasor sum; delta for a given dBc | errors |

## Closed forms (derived in the module texts)

- Duty. Phases of duty d spaced exactly T/3, XORed: every output cycle is high for 2 - 3d
  (47 % at d = 51 %); counting the other level (XNOR, or an odd number of inversions after
  the XOR), 3d - 1 (53 %). d is the duty of the phases p0, p4, p8 themselves: in this line
  tap0 follows ibuf (even) and d0 (inverting), so it is the reference inverted unless the
  chain after it inverts again; read the netlist, not this note. With errors e4, e8 the
  three cycles differ (table in `duty.py`). Static error e (D = T + e): e4 = e/3,
  e8 = 2e/3. R8's case (51 %, 80 ps, 200 MHz): 46.90, 49.41, 44.69 % (XOR) or 53.10,
  50.59, 55.31 % (other level); worst 5.31 points from 50 %, as R8 says. R8's listed set
  55.3 / 50.6 / 44.7 % mixes the two polarities; no one waveform has it, since the three
  high times always sum to (2 - 3d) T or (3d - 1) T.
- Spur. C_n = (exp(-j2 pi n d) B_n - A_n) / (j 2 pi n), A_n, B_n the sums of
  exp(-j2 pi n (k/3 + a_k/T)) over the rising (a) and falling (b) errors; spur
  = 20 log10 |C_1 / C_3|. One tap off by delta, d = 1/2:
  6 |sin(pi delta/T)| / sqrt(5 + 4 cos(6 pi delta/T)) ~= 2 pi delta / T; at T = 5 ns,
  -30 dBc is 25.2 ps and -35 dBc 14.2 ps (exact: -30.049 dBc at 25 ps, -35.091 at 14 ps;
  the small-delta form is 0.008 dB and 0.003 dB lower). Small errors: the spur phasor is
  the mean of the rising- and falling-edge phasors, e4 and e8 120 degrees apart:
  |e4 w + e8 w^2| = sqrt(e4^2 + e8^2 - e4 e8); static error e gives 2 pi e / (sqrt(3) T)
  (-24.73 dBc at 80 ps; exact -24.78). The spur at 2 f_out/3 (harmonic=2) vanishes at
  d = 1/2 with equal rising and falling errors (half-wave symmetry); it comes from duty
  and from rising/falling differences.

Validity of both closed forms: 1/3 < d < 2/3 and no phase edge passing another.

## Tests

`python3 -m pytest -q tests` runs `tests/test_loop_measure.py` on synthetic lines from
`tests/cases/lock_cases.json` (settling, a loop pinned at a clamp, a line locked at 2T, phase steps), and
`tests/test_measure.py` on the cases in
`tests/cases/measure_cases.json` (synthetic phases built edge by edge and XORed in the test)
and on `tests/cases/wrdata_*.txt`, written by ngspice-45 from `tests/cases/wrdata_pulses.cir`.
Tolerances are listed at the top of the test file.
