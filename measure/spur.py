"""Spur at f_out/3 of the tripled clock, in dBc against the carrier at f_out = 3/T.

The output y = p0 ^ p4 ^ p8 repeats with the reference period T, so its spectrum holds
only the harmonics n/T: the carrier is n = 3, the spur at f_out/3 is n = 1 (and the one at
2 f_out/3 is n = 2; pass harmonic=2). Both measurements take a whole number N of reference
periods, over which the Fourier coefficients at n/T are exact without a window:
  spur_from_edges:   from the rising and falling edge times of the two-level wave, the
                     coefficients of the piecewise-constant wave in closed form (sum over
                     high intervals of (exp(-jw s) - exp(-jw e)) / jw): no sampling error;
                     edge shape is not seen, only the crossing times.
  spur_from_samples: from the sampled waveform, interpolated linearly onto a uniform grid
                     of M points a period (M a multiple of 3, so that a perfectly spaced
                     wave aliases nothing into n = 1 or 2) and transformed; sees the edge
                     shape, so rising and falling edges of different form count as they do.

Closed forms (phases of duty d rising at kT/3 + a_k, falling at kT/3 + dT + b_k,
k = 0, 1, 2 for p0, p4, p8; 1/3 < d < 2/3 and no edge passing another). A phase's
rising edge makes y fall and its falling edge makes y rise; integrating by parts,
    C_n = (exp(-j2 pi n d) B_n - A_n) / (j 2 pi n),
    A_n = sum_k exp(-j2 pi n (k/3 + a_k/T)),   B_n = sum_k exp(-j2 pi n (k/3 + b_k/T)),
    spur = 20 log10 |C_1 / C_3|                                  (spur_closed_form, exact)
One tap off by delta (rising and falling edges alike), d = 1/2:
    |C_1 / C_3| = 6 |sin(pi delta / T)| / sqrt(5 + 4 cos(6 pi delta / T))
               ~= 2 pi delta / T                                 (spur_small_delta)
At T = 5 ns (600 MHz out): -30 dBc is 25.2 ps, -35 dBc 14.2 ps (delta_for_spur).
Small errors, any d near 1/2: the spur phasor is the mean of the rising- and falling-edge
phasors, |C_1 / C_3| ~= (2 pi / T) |sum_k w^k (a_k + b_k) / 2|, w = exp(-j 2 pi / 3)
(spur_phasor): rising and falling edges count alike, and e4, e8 add as phasors 120
degrees apart: |e4 w + e8 w^2| = sqrt(e4^2 + e8^2 - e4 e8). A static error e
(e4 = e/3, e8 = 2e/3) gives 2 pi e / (sqrt(3) T).
"""

import numpy as np

from .edges import MeasureError, merge_edges

W = np.exp(-2j * np.pi / 3.0)


def _window(t_first, t_last, T, n_periods, t_start, name):
    if not T > 0:
        raise MeasureError("%s: period T must be positive" % name)
    span = t_last - t_first
    if n_periods is None:
        n_periods = int(np.floor(span / T * (1 + 1e-12)))
    if n_periods < 1:
        raise MeasureError("%s: record spans %g, less than one reference period %g"
                           % (name, span, T))
    if t_start is None:
        t_start = t_last - n_periods * T
    t_stop = t_start + n_periods * T
    tol = 1e-9 * T
    if t_start < t_first - tol or t_stop > t_last + tol:
        raise MeasureError("%s: window %g .. %g (%d periods) outside the record %g .. %g"
                           % (name, t_start, t_stop, n_periods, t_first, t_last))
    return n_periods, t_start, t_stop


def fourier_from_edges(rises, falls, T, harmonics=(1, 3), n_periods=None, t_start=None,
                       name="output"):
    """Exact Fourier coefficients at n/T (n in harmonics) of the wave that is 1 from each
    rising to the next falling edge and 0 otherwise, over n_periods whole periods.
    Default window: the last whole number of periods before the last edge."""
    tt, ss = merge_edges(rises, falls, name)
    n_periods, t_start, t_stop = _window(tt[0], tt[-1], T, n_periods, t_start, name)
    # level at the window start: after the last edge at or before it
    k = np.searchsorted(tt, t_start, side="right") - 1
    level0 = ss[max(k, 0)] > 0 if k >= 0 else ss[0] < 0
    inside = tt[(tt > t_start) & (tt < t_stop)]
    bounds = np.concatenate([[t_start], inside, [t_stop]]) - t_start
    levels = np.empty(bounds.size - 1, dtype=bool)
    levels[0::2] = level0
    levels[1::2] = not level0
    s, e = bounds[:-1][levels], bounds[1:][levels]
    L = n_periods * T
    out = {}
    for n in harmonics:
        if n == 0:
            out[n] = np.sum(e - s) / L
            continue
        w = 2.0 * np.pi * n / T
        out[n] = np.sum(np.exp(-1j * w * s) - np.exp(-1j * w * e)) / (1j * w * L)
    return out


def _dbc(c, n, name):
    if not abs(c[3]) > 1e-3 * abs(c[n]):
        raise MeasureError("%s: no carrier at 3/T (60 dB or more under the 'spur'): "
                           "not a tripled clock" % name)
    if abs(c[n]) == 0:
        return -np.inf
    return float(20.0 * np.log10(abs(c[n]) / abs(c[3])))


def spur_from_edges(rises, falls, T, n_periods=None, t_start=None, harmonic=1, name="output"):
    """Spur at harmonic/T (default f_out/3) in dBc of the carrier 3/T, from edge times."""
    c = fourier_from_edges(rises, falls, T, (harmonic, 3), n_periods, t_start, name)
    return _dbc(c, harmonic, name)


def fourier_from_samples(t, v, T, harmonics=(1, 3), n_periods=None, t_start=None,
                         points_per_period=3 * 4096, name="output"):
    """Fourier coefficients at n/T of a sampled waveform over n_periods whole periods,
    after linear interpolation onto points_per_period uniform points a period."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("%s: time and value arrays differ in shape or are too short" % name)
    if np.any(np.diff(t) < 0):
        raise MeasureError("%s: time decreases" % name)
    if points_per_period % 3 or points_per_period < 3 * max(max(harmonics), 3):
        raise MeasureError("%s: points_per_period must be a multiple of 3 and hold the "
                           "harmonics" % name)
    n_periods, t_start, t_stop = _window(t[0], t[-1], T, n_periods, t_start, name)
    npts = n_periods * points_per_period
    grid = t_start + (np.arange(npts) / points_per_period) * T
    vv = np.interp(grid, t, v)
    spec = np.fft.rfft(vv) / npts
    return {n: spec[n * n_periods] for n in harmonics}


def spur_from_samples(t, v, T, n_periods=None, t_start=None, harmonic=1,
                      points_per_period=3 * 4096, name="output"):
    """Spur at harmonic/T (default f_out/3) in dBc of the carrier 3/T, from samples."""
    c = fourier_from_samples(t, v, T, (harmonic, 3), n_periods, t_start,
                             points_per_period, name)
    return _dbc(c, harmonic, name)


def spur_closed_form(T, rise, fall=None, duty=0.5, harmonic=1):
    """Exact spur (dBc) of p0 ^ p4 ^ p8 for phase rising-edge errors rise = (a0, a4, a8)
    and falling-edge errors fall = (b0, b4, b8) (default: equal to rise), phase duty d."""
    a = np.asarray(rise, dtype=float)
    b = a if fall is None else np.asarray(fall, dtype=float)
    k = np.arange(3)

    def coef(n):
        A = np.sum(np.exp(-2j * np.pi * n * (k / 3.0 + a / T)))
        B = np.sum(np.exp(-2j * np.pi * n * (k / 3.0 + b / T)))
        return (np.exp(-2j * np.pi * n * duty) * B - A) / (2j * np.pi * n)

    c1, c3 = coef(harmonic), coef(3)
    if abs(c1) == 0:
        return -np.inf
    return float(20.0 * np.log10(abs(c1) / abs(c3)))


def spur_one_tap_exact(delta, T):
    """Exact spur (dBc) for one tap off by delta, rising and falling edges alike, d = 1/2."""
    x = np.pi * delta / T
    return float(20.0 * np.log10(6.0 * abs(np.sin(x)) / np.sqrt(5.0 + 4.0 * np.cos(6.0 * x))))


def spur_small_delta(delta, T):
    """20 log10(2 pi |delta| / T): one tap off by delta, small delta."""
    return float(20.0 * np.log10(2.0 * np.pi * abs(delta) / T))


def delta_for_spur(dbc, T):
    """Single-tap offset giving a spur of dbc by the small-delta form."""
    return T * 10.0 ** (dbc / 20.0) / (2.0 * np.pi)


def spur_phasor(T, rise, fall=None):
    """Small-error spur (dBc): 20 log10((2 pi / T) |sum_k w^k (a_k + b_k) / 2|)."""
    a = np.asarray(rise, dtype=float)
    b = a if fall is None else np.asarray(fall, dtype=float)
    p = np.sum(W ** np.arange(3) * (a + b) / 2.0)
    if abs(p) == 0:
        return -np.inf
    return float(20.0 * np.log10(2.0 * np.pi * abs(p) / T))


# ---------------------------------------------------------------- trim: spacing against code

def pi_delay(tap_edges, p_edges, t_from, T, name="pi"):
    """Delay of a trimmed phase from its tap: the first edge of p_edges after t_from, less the latest
    crossing of the tap (tap_edges = (rises, falls), either direction) before it. The pi's delay is under
    T/2, so that crossing is the one that made the edge whether or not the pi inverts."""
    p = np.asarray(p_edges, dtype=float)
    p = p[p > t_from]
    if p.size == 0:
        raise MeasureError("%s: no output edge after %g" % (name, t_from))
    tap = np.sort(np.concatenate([np.asarray(e, dtype=float).ravel() for e in tap_edges]))
    before = tap[tap < p[0]]
    if before.size == 0:
        raise MeasureError("%s: no tap crossing before the output edge at %g" % (name, p[0]))
    d = float(p[0] - before[-1])
    if not 0 < d < T / 2:
        raise MeasureError("%s: delay %g outside 0..T/2" % (name, d))
    return d


def code_table(d_codes):
    """Delay of each of the 16 codes of a binary-weighted trim from its delays at codes 0, 1, 2, 4 and 8
    (d_codes: {code: delay}): d(c) = d(0) + sum over the set bits b of (d(2^b) - d(0))."""
    for c in (0, 1, 2, 4, 8):
        if c not in d_codes:
            raise MeasureError("code_table: the delay at code %d is missing" % c)
    w = [d_codes[1 << b] - d_codes[0] for b in range(4)]
    return np.array([d_codes[0] + sum(w[b] for b in range(4) if (c >> b) & 1) for c in range(16)])


def spacing_at_codes(tap_e4, tap_e8, table, codes, static=0.0):
    """e4, e8 of p0, p4, p8 at codes (c0, c4, c8): the taps' spacing errors (against D/3 and 2D/3), each pi's
    delay from its tap (table[k][code], k = 0, 4, 8) and a static error e (D = T + e: e/3 and 2e/3)."""
    c0, c4, c8 = codes
    e4 = tap_e4 + table[4][c4] - table[0][c0] + static / 3.0
    e8 = tap_e8 + table[8][c8] - table[0][c0] + 2.0 * static / 3.0
    return float(e4), float(e8)


def trim_reach(e4, e8, table, use_pi0=True, nominal=8):
    """True when the trims can null e4 and e8 (taken at the nominal codes): pi 4 and pi 8 shift their phases
    by table[k][c] - table[k][nominal]; with use_pi0, a shift x of pi 0 (within its range) moves both
    differences by -x. Continuous: a step's quantisation is not counted."""
    rng = {k: (float(np.min(table[k]) - table[k][nominal]), float(np.max(table[k]) - table[k][nominal]))
           for k in (0, 4, 8)}
    lo = max(rng[4][0] + e4, rng[8][0] + e8)
    hi = min(rng[4][1] + e4, rng[8][1] + e8)
    if not use_pi0:
        return lo <= 0.0 <= hi
    return max(lo, rng[0][0]) <= min(hi, rng[0][1])


# ---------------------------------------------------------------- the line's start point

def line_delay_rising(t0_rises, t6_rises, t12_rises, t_ref, T, name="line"):
    """The line's delay from rising edges only: the tap0 rising edge within 0.3 T of t_ref, the first tap6
    rising edge after it and the first tap12 rising edge after that; tap12 - tap0. Falling edges are not
    needed, so a line far from T (whose falling edges may not have come through yet) still reads."""
    a = np.asarray(t0_rises, dtype=float)
    a = a[np.abs(a - t_ref) < 0.3 * T]
    if a.size != 1:
        raise MeasureError("%s: %d tap0 rising edges within 0.3 T of %g" % (name, a.size, t_ref))
    b = np.asarray(t6_rises, dtype=float)
    b = b[b > a[0]]
    if b.size == 0:
        raise MeasureError("%s: no tap6 rising edge after tap0's at %g" % (name, a[0]))
    c = np.asarray(t12_rises, dtype=float)
    c = c[c > b[0]]
    if c.size == 0:
        raise MeasureError("%s: no tap12 rising edge after tap6's at %g" % (name, b[0]))
    return float(c[0] - a[0])


def next_vctrl(history, target, k_nom, max_step=0.15, k_short=None):
    """Newton (secant) step of vctrl towards D = target. history: [(vctrl, D), ...] in the order run. With one
    point a nominal delay gain (s/V, negative): k_short when D < target and k_short is given (the step goes down
    in vctrl, where the line's gain is smaller), else k_nom; with two or more, the secant of the last two when it
    is negative (the line's delay falls as vctrl rises), else k_nom. The step is clipped to +-max_step (V), so a
    point far off the nominal gain does not throw vctrl out of the band."""
    if not history:
        raise MeasureError("next_vctrl: no point to step from")
    if not k_nom < 0 or (k_short is not None and not k_short < 0):
        raise MeasureError("next_vctrl: the nominal delay gain must be negative")
    v, d = history[-1]
    k = k_short if (k_short is not None and len(history) == 1 and d < target) else k_nom
    if len(history) >= 2:
        v0, d0 = history[-2]
        if v != v0:
            ks = (d - d0) / (v - v0)
            if ks < 0:
                k = ks
    step = (target - d) / k
    return float(v + np.clip(step, -max_step, max_step))


# ---------------------------------------------------------------- the band search

def search_band(d_hi, d_lo, T, frac=6.0 / 7.0):
    """The controller's band search on measured line delays (tap0 to tap12): from band 7 down, the first band
    with D(V_hi) < frac T (none: band 0), then the long-end trial D(V_lo) > T at that band and, while it fails,
    at the next slower one. d_hi, d_lo: {band: D, or None when the tap12 edge was past the trial's run (a long
    line)}; a trial the rule needs and d_hi or d_lo lacks is an error. Returns (band, D(V_hi), D(V_lo)) of the
    band picked, or (None, None, None) when band 7's long end falls short of T."""
    pick = 0
    for b in range(7, -1, -1):
        if b not in d_hi:
            raise MeasureError("search_band: band %d's trial at V_hi is missing" % b)
        if d_hi[b] is not None and d_hi[b] < frac * T:
            pick = b
            break
    for b in range(pick, 8):
        if b not in d_lo:
            raise MeasureError("search_band: band %d's trial at V_lo is missing" % b)
        if d_lo[b] is None or d_lo[b] > T:
            if b not in d_hi:
                raise MeasureError("search_band: band %d's trial at V_hi is missing" % b)
            return b, d_hi[b], d_lo[b]
    return None, None, None


def guess_vctrl(v_hi, d_hi, v_lo, d_lo, T, g_inv, v_default):
    """vctrl for D = T from a band's two trials, 1/D linear in vctrl between (v_hi, d_hi) and (v_lo, d_lo); when
    d_lo is None (past its run), 1/D linear from (v_hi, d_hi) with the slope g_inv, d(1/D)/dv in 1/(s V);
    v_default when d_hi is None."""
    if d_hi is None:
        return float(v_default)
    if d_lo is None:
        return float(v_hi + (1.0 / T - 1.0 / d_hi) / g_inv)
    return float(v_hi + (1.0 / T - 1.0 / d_hi) * (v_lo - v_hi) / (1.0 / d_lo - 1.0 / d_hi))
