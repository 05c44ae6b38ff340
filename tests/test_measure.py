"""Tests of measure/ on synthetic three-phase edges from tests/cases/measure_cases.json.

The waveforms are built here from the phases' own edges (each phase rises at kT/3 + a_k and
falls at kT/3 + dT + b_k) and XORed by stepping through the sorted edges; the closed forms
of measure/duty.py and measure/spur.py are then the independent reference.

Tolerances:
  duty from edges against the closed form: 1e-9 (fraction, i.e. 1e-7 %); from sampled
    linear ramps through crossings: 1e-7;
  listed expected duties (rounded to 0.01 %): 0.006 %;
  spacing errors: 1e-6 ps (float rounding of ns-scale times);
  spur from edges against the exact closed form: 1e-6 dB; against listed values: 1e-4 dB;
  spur from samples against exact + ramp (sinc) correction: 0.002 dB;
  small-error forms against the exact one: the case's phasor_tol_db.
"""

import json
import os

import numpy as np
import pytest

import measure as m
from measure import MeasureError

HERE = os.path.dirname(os.path.abspath(__file__))
CASES_DIR = os.path.join(HERE, "cases")
with open(os.path.join(CASES_DIR, "measure_cases.json")) as fh:
    CASES = json.load(fh)

PS = 1e-12
T = CASES["T_ps"] * PS
N_PER = 8


def errors_of(case):
    """(rise, fall) error triples in seconds for p0, p4, p8."""
    if "static_ps" in case:
        e = case["static_ps"]
        rise = [0.0, e / 3.0, 2.0 * e / 3.0]
    else:
        rise = list(case["rise_ps"])
    fall = case.get("fall_ps") or rise
    return np.array(rise) * PS, np.array(fall) * PS


def phase_edges(d, rise, fall, n=N_PER, t_off=0.0, jitter=None):
    """Rising and falling edges of p0, p4, p8 for periods -2 .. n+1 (so that the XOR is
    in steady state over 0 .. nT); jitter: optional (3, periods) extra delay of each rise."""
    per = np.arange(-2, n + 2)
    out = []
    for k in range(3):
        base = t_off + per * T + k * T / 3.0
        r = base + rise[k]
        if jitter is not None:
            r = r + jitter[k]
        f = base + d * T + fall[k]
        out.append((r, f))
    return out


def xor_edges(phases, t_lo, t_hi, invert=False):
    """Edges of p0 ^ p4 ^ p8 (or its complement) inside [t_lo, t_hi), by stepping through
    the sorted phase edges."""
    ev = []
    for k, (r, f) in enumerate(phases):
        ev += [(t, k, 1) for t in r] + [(t, k, 0) for t in f]
    ev.sort()
    state = [0 if min(r) < min(f) else 1 for r, f in phases]  # level before the first edge
    y = state[0] ^ state[1] ^ state[2]
    rises, falls = [], []
    for t, k, lev in ev:
        if state[k] == lev:
            raise AssertionError("phase %d: two edges of one kind in a row" % k)
        state[k] = lev
        y_new = state[0] ^ state[1] ^ state[2]
        if t_lo <= t < t_hi:
            (rises if y_new > y else falls).append(t)
        y = y_new
    rises, falls = np.array(rises), np.array(falls)
    return (falls, rises) if invert else (rises, falls)


def ramp_samples(rises, falls, ramp, vdd, t_lo, t_hi, step, rng):
    """A two-level waveform with linear ramps of `ramp` centred on each edge, sampled on a
    randomly stepped grid over [t_lo, t_hi] (steps 0.5..1.5 x step) plus the ramp corners
    as breakpoints. The edges must cover more than [t_lo, t_hi] by half a ramp."""
    tt, ss = m.merge_edges(rises, falls)
    grid = [t_lo]
    while grid[-1] < t_hi:
        grid.append(min(grid[-1] + step * rng.uniform(0.5, 1.5), t_hi))
    corners = np.concatenate([tt - ramp / 2.0, tt + ramp / 2.0])
    t = np.unique(np.concatenate([grid, corners[(corners > t_lo) & (corners < t_hi)]]))
    # level: before the first edge, opposite to it; ramps add +-vdd over their span
    v = np.full(t.size, vdd if ss[0] < 0 else 0.0)
    for te, s in zip(tt, ss):
        v += s * vdd * np.clip((t - (te - ramp / 2.0)) / ramp, 0.0, 1.0)
    return t, v


def by_name(section, name):
    return next(c for c in CASES[section] if c["name"] == name)


# ------------------------------------------------------------------ duty

DUTY = CASES["duty_cases"]


@pytest.mark.parametrize("invert", [False, True], ids=["xor", "inverted"])
@pytest.mark.parametrize("case", DUTY, ids=[c["name"] for c in DUTY])
def test_duty_per_cycle_against_closed_form(case, invert):
    rise, fall = errors_of(case)
    d = case["duty"]
    ph = phase_edges(d, rise, fall)
    r, f = xor_edges(ph, 0.0, N_PER * T, invert)
    res = m.output_duty(r, f, ref_rises=ph[0][0])
    cf = m.duty_closed_form(d, T, e4=rise[1], e8=rise[2], e0=rise[0], invert=invert)
    assert res.per_period.shape[0] >= N_PER - 2
    assert np.max(np.abs(res.per_period - cf)) < 1e-9
    assert np.max(np.abs(res.position_mean - cf)) < 1e-9
    worst_cf = cf[np.argmax(np.abs(cf - 0.5))]
    assert abs(res.worst - worst_cf) < 1e-9
    assert abs(res.worst_cycle - worst_cf) < 1e-9
    # every cycle's duty and period, position by position
    assert np.max(np.abs(res.duty - cf[res.position])) < 1e-9
    # the listed numbers
    key = "expected_inverted_pct" if invert else "expected_pct"
    assert np.max(np.abs(100 * cf - np.array(case[key]))) < 0.006
    wkey = "expected_inverted_worst_pct" if invert else "expected_worst_pct"
    if wkey in case:
        assert abs(100 * res.worst - case[wkey]) < 0.006


@pytest.mark.parametrize("case", DUTY, ids=[c["name"] for c in DUTY])
def test_duty_without_reference_edges(case):
    """With T only, position 0 is the first cycle: the three means are a rotation of A, B, C."""
    rise, fall = errors_of(case)
    d = case["duty"]
    r, f = xor_edges(phase_edges(d, rise, fall), 0.3 * T, N_PER * T)
    res = m.output_duty(r, f, T=T)
    cf = m.duty_closed_form(d, T, e4=rise[1], e8=rise[2], e0=rise[0])
    gaps = [np.max(np.abs(res.position_mean - np.roll(cf, s))) for s in range(3)]
    assert min(gaps) < 1e-9
    assert abs(abs(res.worst - 0.5) - np.max(np.abs(cf - 0.5))) < 1e-9


def test_duty_no_error_is_two_minus_three_d():
    """XOR of three phases of duty d spaced T/3: every cycle 2 - 3d; the other level 3d - 1."""
    for d in (0.40, 0.45, 0.49, 0.50, 0.51, 0.55, 0.60):
        z = np.zeros(3)
        ph = phase_edges(d, z, z)
        for invert, want in ((False, 2 - 3 * d), (True, 3 * d - 1)):
            r, f = xor_edges(ph, 0.0, N_PER * T, invert)
            res = m.output_duty(r, f, ref_rises=ph[0][0])
            assert np.max(np.abs(res.duty - want)) < 1e-9


def test_duty_R8_worst_cycle():
    """R8: reference 51 %, 80 ps static error, 200 MHz: worst cycle 5.31 points from 50 %."""
    case = by_name("duty_cases", "R8_ref51_static80")
    rise, fall = errors_of(case)
    ph = phase_edges(0.51, rise, fall)
    for invert, want in ((False, 44.685), (True, 55.315)):
        r, f = xor_edges(ph, 0.0, N_PER * T, invert)
        res = m.output_duty(r, f, ref_rises=ph[0][0])
        assert abs(100 * res.worst - want) < 0.001
        # the three cycles' high times sum to (2 - 3d) T (or (3d - 1) T): no single wave
        # holds R8's listed 55.3, 50.6 and 44.7 %
        period_by_pos = np.array([res.period[res.position == p].mean() for p in range(3)])
        hi_sum = np.sum(res.position_mean * period_by_pos)
        assert abs(hi_sum - ((3 * 0.51 - 1) if invert else (2 - 3 * 0.51)) * T) < 1e-18


def test_duty_from_sampled_ramps():
    """The path a bench takes: samples -> crossings at vdd/2 -> duty per cycle."""
    case = by_name("duty_cases", "R8_ref51_static80")
    rise, fall = errors_of(case)
    ph = phase_edges(0.51, rise, fall)
    r, f = xor_edges(ph, -T, (N_PER + 1) * T)
    t, v = ramp_samples(r, f, 80 * PS, 1.8, 0.0, N_PER * T, T / 150, np.random.default_rng(3))
    rr, ff = m.edges(t, v, 0.9)
    res = m.output_duty(rr, ff, ref_rises=ph[0][0])
    cf = m.duty_closed_form(0.51, T, rise[1], rise[2], rise[0])
    assert np.max(np.abs(res.per_period - cf)) < 1e-7


def test_static_error_spacing():
    assert m.static_error_spacing(80e-12) == pytest.approx((80e-12 / 3, 160e-12 / 3), rel=1e-15)


# ------------------------------------------------------------------ spacing

SPACING = CASES["spacing_cases"]


@pytest.mark.parametrize("case", SPACING, ids=[c["name"] for c in SPACING])
def test_spacing_errors(case):
    rise, _ = errors_of(case)
    n = 10
    jit = None
    if case["jitter_ps"]:
        rng = np.random.default_rng(case["seed"])
        jit = rng.normal(0.0, case["jitter_ps"] * PS, size=(3, n + 4))
    t_off = 1.234e-9
    ph = phase_edges(0.5, rise, rise, n=n, t_off=t_off, jitter=jit)
    per = np.arange(-2, n + 2)
    first = case["first"]
    k_first = {"p0": 0, "p4": 1, "p8": 2}[first]
    t_start = t_off + k_first * T / 3.0 + rise[k_first] - 1 * PS   # first edge of `first`
    if jit is not None:
        t_start += jit[k_first][2] - 5 * case["jitter_ps"] * PS
    rng = np.random.default_rng(11)
    rec = []
    for r, _f in ph:
        keep = r[(r >= t_start) & (r < t_off + n * T)]
        rec.append(rng.permutation(keep))           # any order within each phase
    first_edge = min(range(3), key=lambda k: rec[k].min())
    assert first_edge == k_first
    res = m.spacing_errors(rec[0], rec[1], rec[2], T=None if case.get("give_T") is False else T)
    assert res.t0.size >= n - 2
    idx = np.rint((res.t0 - t_off - rise[0]) / T).astype(int) + 2   # index into per
    want4 = rise[1] - rise[0] + (0 if jit is None else jit[1][idx] - jit[0][idx])
    want8 = rise[2] - rise[0] + (0 if jit is None else jit[2][idx] - jit[0][idx])
    if case.get("give_T") is False:
        assert abs(res.T - T) < 1e-21
    assert np.max(np.abs(res.e4 - want4)) < 1e-6 * PS
    assert np.max(np.abs(res.e8 - want8)) < 1e-6 * PS
    assert abs(res.e4_mean - want4.mean()) < 1e-6 * PS
    assert abs(res.e8_mean - want8.mean()) < 1e-6 * PS
    assert per[idx].min() >= 0


def test_spacing_on_falling_edges():
    """Rising and falling edges count alike: the same function on falling edges."""
    rise = np.array([0, 12, -7]) * PS
    fall = np.array([4, -9, 3]) * PS
    ph = phase_edges(0.5, rise, fall, n=6)
    res = m.spacing_errors(ph[0][1], ph[1][1], ph[2][1], T=T)
    assert np.max(np.abs(res.e4 - (fall[1] - fall[0]))) < 1e-6 * PS
    assert np.max(np.abs(res.e8 - (fall[2] - fall[0]))) < 1e-6 * PS


# ------------------------------------------------------------------ spur

SPUR = CASES["spur_cases"]


def spur_wave(case, n=N_PER, invert=False):
    rise, fall = errors_of(case)
    ph = phase_edges(case["duty"], rise, fall, n=n)
    return xor_edges(ph, 0.0, n * T, invert), rise, fall


@pytest.mark.parametrize("case", SPUR, ids=[c["name"] for c in SPUR])
def test_spur_from_edges_against_exact(case):
    (r, f), rise, fall = spur_wave(case)
    got = m.spur_from_edges(r, f, T)
    exact = m.spur_closed_form(T, rise, fall, case["duty"])
    assert abs(got - exact) < 1e-6
    assert abs(exact - case["expected_exact_dbc"]) < 1e-4
    if case["phasor_tol_db"] is not None:
        assert abs(m.spur_phasor(T, rise, fall) - exact) < case["phasor_tol_db"]
    if "small_delta_ps" in case:
        delta = case["small_delta_ps"] * PS
        assert abs(m.spur_one_tap_exact(delta, T) - exact) < 1e-9
        assert abs(m.spur_small_delta(delta, T) - exact) < case["phasor_tol_db"]
    # the polarity of the output does not matter
    (ri, fi), _, _ = spur_wave(case, invert=True)
    assert abs(m.spur_from_edges(ri, fi, T) - got) < 1e-6


@pytest.mark.parametrize("case", SPUR, ids=[c["name"] for c in SPUR])
def test_spur_second_harmonic(case):
    """Spur at 2 f_out / 3 against the exact form (at d = 1/2 with equal rising and falling
    errors the wave has half-wave symmetry and it vanishes)."""
    (r, f), rise, fall = spur_wave(case)
    got = m.spur_from_edges(r, f, T, harmonic=2)
    exact = m.spur_closed_form(T, rise, fall, case["duty"], harmonic=2)
    if exact < -200:
        assert got < -200
    else:
        assert abs(got - exact) < 1e-6


def test_spur_window_independent():
    case = by_name("spur_cases", "e4_10_e8_20")
    (r, f), rise, fall = spur_wave(case, n=10)
    ref = m.spur_closed_form(T, rise, fall)
    for n_per, t0 in ((1, None), (3, 0.37 * T), (7, 1.9 * T), (9, None)):
        assert abs(m.spur_from_edges(r, f, T, n_periods=n_per, t_start=t0) - ref) < 1e-6


def test_spur_no_error():
    z = np.zeros(3)
    r, f = xor_edges(phase_edges(0.5, z, z), 0.0, N_PER * T)
    assert m.spur_from_edges(r, f, T) < -200


def test_spur_small_delta_figures():
    """At 600 MHz out (T = 5 ns): -30 dBc is 25 ps, -35 dBc 14 ps (small-delta form)."""
    assert round(m.delta_for_spur(-30, T) / PS) == 25
    assert round(m.delta_for_spur(-35, T) / PS) == 14
    assert abs(m.spur_small_delta(25 * PS, T) - (-30.057)) < 0.001
    assert abs(m.spur_small_delta(14 * PS, T) - (-35.093)) < 0.001
    # phasor sum of e4 and e8: |e4 w + e8 w^2| = sqrt(e4^2 + e8^2 - e4 e8)
    e4, e8 = 10 * PS, 20 * PS
    mag = np.sqrt(e4 ** 2 + e8 ** 2 - e4 * e8)
    assert abs(m.spur_phasor(T, [0, e4, e8]) - 20 * np.log10(2 * np.pi * mag / T)) < 1e-9
    # static error e: 2 pi e / (sqrt(3) T)
    e = 80 * PS
    assert abs(m.spur_phasor(T, [0, e / 3, 2 * e / 3])
               - 20 * np.log10(2 * np.pi * e / (np.sqrt(3) * T))) < 1e-9


SAMPLED = CASES["sampled_cases"]


@pytest.mark.parametrize("name", SAMPLED["cases"])
def test_spur_from_samples(name):
    case = by_name("spur_cases", name)
    n = SAMPLED["n_periods"]
    ramp = SAMPLED["ramp_ps"] * PS
    rise, fall = errors_of(case)
    ph = phase_edges(case["duty"], rise, fall, n=n + 2)
    r, f = xor_edges(ph, -T, (n + 3) * T)
    rng = np.random.default_rng(SAMPLED["seed"])
    # the record: 0.2 T .. (n + 1.9) T, so the default window (the last whole periods)
    # starts and ends off the edges
    t, v = ramp_samples(r, f, ramp, SAMPLED["vdd"], 0.2 * T, (n + 1.9) * T,
                        T / SAMPLED["step_div"], rng)
    exact = m.spur_closed_form(T, rise, fall, case["duty"])
    sinc_db = 20 * np.log10(np.sinc(ramp / T) / np.sinc(3 * ramp / T))
    got = m.spur_from_samples(t, v, T, n_periods=n, t_start=0.5 * T)
    assert abs(got - (exact + sinc_db)) < 0.002
    got_default = m.spur_from_samples(t, v, T)
    assert abs(got_default - (exact + sinc_db)) < 0.002
    # the same samples through crossings see no ramp
    rr, ff = m.edges(t, v, SAMPLED["vdd"] / 2)
    assert abs(m.spur_from_edges(rr, ff, T) - exact) < 1e-6


# ------------------------------------------------------------------ edges, wrdata

WR = CASES["wrdata"]


@pytest.mark.parametrize("fname", sorted(WR["files"]))
def test_read_wrdata_layouts(fname):
    w = m.read_wrdata(os.path.join(CASES_DIR, fname), names=WR["files"][fname])
    assert set(w) == {"time", "v(a)", "v(b)"}
    t = w["time"]
    for vec, key in (("a", "a"), ("v(b)", "b")):          # both spellings are found
        rr = m.crossings(t, w[vec], WR["level"], "rise")
        ff = m.crossings(t, w[vec], WR["level"], "fall")
        assert np.max(np.abs(rr - np.array(WR[key + "_rise_ns"]) * 1e-9)) < 1e-15
        assert np.max(np.abs(ff - np.array(WR[key + "_fall_ns"]) * 1e-9)) < 1e-15
    both = m.crossings(t, w["v(a)"], WR["level"], "both")
    assert both.size == 6 and np.all(np.diff(both) > 0)


def test_missing_vector_raises():
    w = m.read_wrdata(os.path.join(CASES_DIR, "wrdata_single.txt"))
    with pytest.raises(m.MissingVector) as exc:
        w["v(clk_out)"]
    assert isinstance(exc.value, MeasureError) and isinstance(exc.value, KeyError)
    assert "v(clk_out)" in str(exc.value) and "v(a)" in str(exc.value)
    assert "v(clk_out)" not in w and "a" in w


def test_wrdata_without_header_needs_names():
    with pytest.raises(MeasureError, match="names"):
        m.read_wrdata(os.path.join(CASES_DIR, "wrdata_plain.txt"))
    with pytest.raises(MeasureError, match="differ"):
        m.read_wrdata(os.path.join(CASES_DIR, "wrdata_single.txt"), names=["v(a)", "v(x)"])


def test_wrdata_malformed(tmp_path):
    p = tmp_path / "two_blocks.txt"
    p.write_text(" time v(a)\n 0 0\n 1e-9 1\n\n 0 0\n 1e-9 1\n")
    with pytest.raises(MeasureError, match="blank line"):
        m.read_wrdata(p)
    p = tmp_path / "empty.txt"
    p.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        m.read_wrdata(p)
    p = tmp_path / "ragged.txt"
    p.write_text(" time v(a) v(b)\n 0 0 0\n 1e-9 1\n")
    with pytest.raises(MeasureError, match="unequal"):
        m.read_wrdata(p)


def test_no_crossing_raises():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError, match="crossing"):
        m.crossings(t, np.full_like(t, 0.2), 0.9, "rise")
    with pytest.raises(MeasureError):
        m.edges(t, np.full_like(t, 1.8), 0.9)
    v = np.where(t > 5e-9, 1.8, 0.0)           # one rise, no fall
    assert m.crossings(t, v, 0.9, "rise").size == 1
    with pytest.raises(MeasureError, match="fall"):
        m.crossings(t, v, 0.9, "fall")
    with pytest.raises(MeasureError, match="at least 3"):
        m.crossings(t, v, 0.9, "rise", min_count=3)
    assert m.crossings(t, np.zeros_like(t), 0.9, "fall", min_count=0).size == 0
    with pytest.raises(ValueError):
        m.crossings(t, v, 0.9, "up")


def test_crossings_hysteresis():
    """A ringing edge crosses the level three times; hysteresis counts it once, at the
    last crossing before the far threshold."""
    t = np.arange(8.0)
    v = np.array([0.0, 0.0, 0.95, 0.85, 0.95, 1.8, 1.8, 0.0])
    assert m.crossings(t, v, 0.9, "rise").size == 2
    rr = m.crossings(t, v, 0.9, "rise", hysteresis=0.4)
    ff = m.crossings(t, v, 0.9, "fall", hysteresis=0.4)
    assert rr == pytest.approx([3.5]) and ff == pytest.approx([6.5])


def test_duty_error_paths():
    with pytest.raises(MeasureError):
        m.output_duty([], [1e-9], T=T)
    with pytest.raises(MeasureError, match="alternate"):
        m.output_duty([0, 1e-9, 2e-9], [0.5e-9, 3e-9], T=T)
    r = np.arange(10) * T / 3
    with pytest.raises(MeasureError, match="T/3"):         # a 2T/3 gap: an edge missed
        m.output_duty(np.delete(r, 4), np.delete(r + T / 6, 4), T=T)
    with pytest.raises(MeasureError, match="period"):
        m.output_duty(r, r + T / 6)
    with pytest.raises(MeasureError, match="complete"):
        m.output_duty([0.0], [T / 6], T=T)


def test_spacing_error_paths():
    t0 = np.arange(5) * T
    with pytest.raises(MeasureError, match="p4"):
        m.spacing_errors(t0, [], t0 + 2 * T / 3, T=T)
    with pytest.raises(MeasureError, match="within T/2"):
        m.spacing_errors(t0, t0 + 100 * T, t0 + 2 * T / 3, T=T)
    with pytest.raises(MeasureError, match="period"):
        m.spacing_errors(t0[:1], t0 + T / 3, t0 + 2 * T / 3)


def test_spur_error_paths():
    r = np.array([0.0, T / 3])
    f = r + T / 6
    with pytest.raises(MeasureError, match="less than one"):
        m.spur_from_edges(r, f, T)
    with pytest.raises(MeasureError, match="outside"):
        m.spur_from_edges(np.arange(9) * T / 3, np.arange(9) * T / 3 + T / 6, T,
                          n_periods=2, t_start=1.5 * T)
    with pytest.raises(MeasureError, match="alternate"):
        m.spur_from_edges([0.0, 1e-10], [5e-9], T)
    t = np.linspace(0, 0.5 * T, 50)
    with pytest.raises(MeasureError, match="less than one"):
        m.spur_from_samples(t, np.sin(t), T)
    # a wave of period T high for T/3 has nothing at 3/T: not a tripled clock
    r1 = np.arange(6) * T
    with pytest.raises(MeasureError, match="carrier"):
        m.spur_from_edges(r1, r1 + T / 3, T)
