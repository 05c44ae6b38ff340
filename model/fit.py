"""The model's fit to the block benches and the loop's algebra (numpy only).

Line: per band, 1/D = a + g v + c v^2 over the window (D the stage delay in ps, v = vctrl); outside the window
the tangent of 1/D (model/line.va does the same). Pump and capacitor: q(v) = q0 + q1 v + q2 v^2, the charge per
ps of phase error, from C times the bench's vctrl drift per cycle per ps; C the capacitance on vctrl.
Loop: beta = 12 dD/dv q / C at the lock point (12 D = T); with no lag H(z) = beta z^-1 / (1 - (1 - beta) z^-1)
(bw_mhz, the first-order figure). The model's own tracking transfer, with its lags and edge travel, is the DTFT of
its step deck's per-period line delay change (bw_from_impulse).
"""
import math

import numpy as np

SEARCH_FRAC = 6.0 / 7.0     # band search: corrected taps 1..7 low on tap0 rising at V_hi, i.e. 12 D < 6T/7


def fit_line(vdd, vpts, D, vlo=None, vhi=None):
    """The line's part: vpts (V), D[8, n] (ps) from the line bench; per band 1/D = a + g v + c v^2."""
    vpts, D = np.asarray(vpts, float), np.asarray(D, float)
    p = {'vdd': vdd, 'vlo': float(vlo if vlo is not None else vpts[0]),
         'vhi': float(vhi if vhi is not None else vpts[-1]), 'a': [], 'g': [], 'c': []}
    for b in range(8):
        c2, c1, c0 = np.polyfit(vpts, 1.0 / D[b], 2)
        p['a'].append(float(c0))
        p['g'].append(float(c1))
        p['c'].append(float(c2))
    p['dhi'] = [float(stage_delay(p, b, p['vhi'])) for b in range(8)]
    p['dlo'] = [float(stage_delay(p, b, p['vlo'])) for b in range(8)]
    return p


def fit(vdd, vpts, D, pv, slope, cap, pid, err0=None, vlo=None, vhi=None):
    """vpts (V), D[8, n] (ps) from the line bench; pv (V), slope (V a cycle per ps), cap (F), err0 (ps, the skew of
    zero drift: the static error) from the pump bench; pid[16] (ps) from the pi bench. Returns the model's
    parameters."""
    p = fit_line(vdd, vpts, D, vlo, vhi)
    cap = np.asarray(cap, float)
    p['cap'] = float(np.mean(cap))
    q = np.asarray(slope, float) * cap                   # C per ps of error at each point
    q2, q1, q0 = np.polyfit(np.asarray(pv, float), q, 2)
    p['q0'], p['q1'], p['q2'] = float(q0), float(q1), float(q2)
    p['pid'] = [float(x) for x in pid]
    p['e0'] = float(np.mean(err0)) if err0 is not None else 0.0
    return p


def stage_delay(p, b, v):
    """D (ps) of band b at vctrl v: as model/line.va computes it."""
    vx = min(max(v, p['vlo']), p['vhi'])
    a, g, c = p['a'][b], p['g'][b], p['c'][b]
    r = a + g * vx + c * vx * vx + (g + 2 * c * vx) * (v - vx)
    return 1.0 / max(r, 1e-4)


def ddv(p, b, v, h=1e-4):
    return (stage_delay(p, b, v + h) - stage_delay(p, b, v - h)) / (2 * h)


def charge_per_ps(p, v):
    """q(v) = q0 + q1 v + q2 v^2, clamped to the window (as model/filter.va)."""
    vx = min(max(v, p['vlo']), p['vhi'])
    return p['q0'] + p['q1'] * vx + p['q2'] * vx * vx


def lock_point(p, b, T):
    """vctrl where 12 D = T + e0 (D falls with v), or None when band b cannot hold it inside the window."""
    target = (T * 1e12 + p.get('e0', 0.0)) / 12
    lo, hi = p['vlo'], p['vhi']
    if not (stage_delay(p, b, hi) <= target <= stage_delay(p, b, lo)):
        return None
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if stage_delay(p, b, mid) > target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def beta_at(p, b, v):
    """beta = 12 |dD/dv| q / C: the fall of the line's delay error per cycle over the error (ps/V * C/ps / F)."""
    return 12 * abs(ddv(p, b, v)) * charge_per_ps(p, v) / p['cap']


def beta_at_lock(p, T):
    out = {}
    for b in range(8):
        v = lock_point(p, b, T)
        if v is not None:
            out[b] = (v, beta_at(p, b, v))
    return out


def search_band(p, T):
    """The controller's MSB-first search on the model's line: keep a trial band when 12 D(V_hi) < 6T/7."""
    band = 0
    for bit in (4, 2, 1):
        if 12 * stage_delay(p, band + bit, p['vhi']) < SEARCH_FRAC * T * 1e12:
            band += bit
    return band


def h_mag2(beta, w_t):
    """|H(e^{jwT})|^2 of H(z) = beta z^-1 / (1 - (1 - beta) z^-1)."""
    a = 1.0 - beta
    return beta * beta / (1.0 - 2.0 * a * math.cos(w_t) + a * a)


def bw_mhz(beta, fref):
    """-3 dB point of the exact H(z): |H|^2 = 1/2 at cos(wT) = (1 + a^2 - 2 beta^2) / (2 a), a = 1 - beta."""
    if not 0 < beta < 1:
        raise ValueError(f"beta {beta} outside (0, 1)")
    a = 1.0 - beta
    cw = (1.0 + a * a - 2.0 * beta * beta) / (2.0 * a)
    if cw < -1.0:
        return fref / 2 / 1e6                         # never 3 dB down below Nyquist
    return math.acos(cw) / (2 * math.pi) * fref / 1e6


def h_impulse(h, w_t):
    """H(e^{jwT}) = sum_k h[k] e^{-jwTk} of an impulse response h per reference period, at each w_t (rad a period)."""
    h = np.asarray(h, float)
    k = np.arange(len(h))
    return np.exp(-1j * np.outer(np.atleast_1d(w_t), k)) @ h


def impulse_tail(h, n_end=8):
    """The tail of h past its last sample: the envelope's ratio a period r, from the largest |h| of the last n_end
    samples against the n_end before them, and the bound |h_last| r / (1 - r) on the sum of the samples cut off
    (the largest error it makes in |H| at any frequency). r >= 1 (not decaying) gives an infinite bound."""
    a = np.abs(np.asarray(h, float))
    if len(a) < 2 * n_end:
        raise ValueError(f"impulse response of {len(a)} samples: at least {2 * n_end} needed")
    last, before = float(np.max(a[-n_end:])), float(np.max(a[-2 * n_end:-n_end]))
    if before == 0.0:
        return 0.0, 0.0
    r = (last / before) ** (1.0 / n_end)
    return r, (math.inf if r >= 1 else last * r / (1 - r))


def bw_from_impulse(h, fref, tail_max=1e-3, decay=1e-4, n_settle=16, flat=1e-6, n_grid=4000):
    """-3 dB point (MHz) of the tracking transfer whose impulse response per reference period is h (h[k]: the line's
    delay change k periods after a reference phase impulse, over its size): the lowest frequency where |H| falls to
    |H(0)| / sqrt 2, H(0) = sum h (1 for a loop that tracks).
    The tail: a run long enough ends on a level, the residue of the simulation (the mean of its last n_settle
    periods, which must lie within flat of the peak of it, else the response has not settled); the residue is taken
    off h, h is cut once the largest |h| of 8 periods has fallen to decay of its peak, and what follows the cut is
    dropped: its bound (impulse_tail) must stay under tail_max |H(0)|. Else ValueError ("not decayed").
    Returns (MHz, |H(0)|, the tail's bound over |H(0)|, the periods kept, the residue); fref / 2 when |H| does not
    fall 3 dB below Nyquist."""
    h = np.asarray(h, float)
    peak = float(np.max(np.abs(h))) if h.size else 0.0
    if h.size < n_settle + 16 or peak <= 0:
        raise ValueError(f"impulse response not decayed: {h.size} periods, at least {n_settle + 16} needed")
    residue = float(np.mean(h[-n_settle:]))
    if float(np.max(np.abs(h[-n_settle:] - residue))) > flat * peak:
        raise ValueError(f"impulse response not decayed: its last {n_settle} periods spread "
                         f"{float(np.max(np.abs(h[-n_settle:] - residue))) / peak:.2e} of its peak (at most {flat:.0e})")
    a = np.abs(h - residue)
    cut = next((n for n in range(16, len(a) + 1) if np.max(a[n - 8:n]) <= decay * peak), None)
    if cut is None:
        raise ValueError(f"impulse response not decayed: it stays over {decay:.0e} of its peak")
    h = h[:cut] - residue
    h0 = abs(float(np.sum(h)))
    if h0 <= 0:
        raise ValueError("impulse response with no gain at low frequency")
    _, bound = impulse_tail(h)
    if not bound <= tail_max * h0:
        raise ValueError(f"impulse response not decayed: the cut tail may reach {bound / h0:.2e} of |H(0)| "
                         f"(at most {tail_max:.0e})")
    target = h0 / math.sqrt(2)
    w = np.linspace(0.0, math.pi, n_grid + 1)
    below = np.nonzero(np.abs(h_impulse(h, w)) <= target)[0]
    if below.size == 0:
        return fref / 2 / 1e6, h0, bound / h0, cut, residue
    i = int(below[0])
    lo, hi = w[i - 1], w[i]
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if abs(h_impulse(h, mid)[0]) > target:
            lo = mid
        else:
            hi = mid
    return float(0.5 * (lo + hi) / (2 * math.pi) * fref / 1e6), h0, float(bound / h0), cut, residue


def step_response(beta, size, n):
    """Line delay change per cycle after the reference period grows by size for one cycle, from lock: cycle 0
    (the step) 0, cycle k >= 1 size beta (1 - beta)^(k - 1). That is, the delay error decays by (1 - beta)."""
    return np.array([0.0] + [size * beta * (1 - beta) ** (k - 1) for k in range(1, n)])


def beta_from_step(dline, size, n=12):
    """Least-squares beta of the per-cycle line delay change (cycle 0 the step) against step_response."""
    y = np.asarray(dline[:n], float)
    best, err = None, None
    lo, hi = 1e-4, 0.9999
    for _ in range(4):                                  # grid, then narrower grids around the best
        grid = np.linspace(lo, hi, 201)
        errs = [float(np.sum((step_response(b, size, len(y)) - y) ** 2)) for b in grid]
        k = int(np.argmin(errs))
        best, err = grid[k], errs[k]
        span = grid[1] - grid[0]
        lo, hi = max(1e-5, best - 2 * span), min(0.99999, best + 2 * span)
    return float(best)


def describe(p, D=None, IS=None, slope=None, cap=None, err0=None, pid=None):
    """The model's parameters as comment lines, each with the block and bench it comes from."""
    L = [f"# line (bench line: benches/bands.cir circuit), window {p['vlo']:.3f}..{p['vhi']:.3f} V: "
         "1/D = a + g v + c v^2, D in ps"]
    for b in range(8):
        s = f"#   band {b}: a {p['a'][b]:.5e} g {p['g'][b]:.5e} c {p['c'][b]:.5e}; D {p['dhi'][b]:.1f} ps at V_hi, " \
            f"{p['dlo'][b]:.1f} ps at V_lo"
        if D is not None:
            s += "; measured " + " ".join(f"{x:.1f}" for x in D[b])
        L.append(s)
    if IS is not None:
        L.append("#   starving current Is (uA) at the points: " + " ".join(f"{x:.1f}" for x in IS[0]))
    if 'q0' not in p:
        return "\n".join(L)
    L.append(f"# pump + loop capacitor (bench pump: pfd, cp, lctl, biasgen, loopcap): q(v) = q0 + q1 v + q2 v^2, "
             f"q0 {p['q0'] * 1e18:.3f} aC/ps, q1 {p['q1'] * 1e18:.3f} aC/ps/V, q2 {p['q2'] * 1e18:.3f} aC/ps/V^2; "
             f"C {p['cap'] * 1e12:.4f} pF")
    if slope is not None:
        L.append("#   vctrl drift per cycle per ps of error (uV): " + " ".join(f"{s * 1e6:.3f}" for s in slope))
    if cap is not None:
        L.append("#   capacitance on vctrl (pF): " + " ".join(f"{c * 1e12:.4f}" for c in cap))
    if err0 is not None:
        L.append("#   zero-drift skew (static error, ps): " + " ".join(f"{e:.1f}" for e in err0)
                 + f"; the model's e0 (their mean) {p.get('e0', 0.0):.2f} ps")
    if pid is not None:
        L.append("# pi (bench pi: benches/pi.cir, 200 MHz), delay (ps) against code 0..15: "
                 + " ".join(f"{x:.1f}" for x in pid))
    if 'sd_lvl' in p:
        o = p['sd_off']
        L.append(f"# spdet (model bench, decks spdet_avg and spdet_cmp: avg x3, scmp, biasgen): gain {p['sd_lvl']:.4f} "
                 f"x the ideal, poles {p['sd_tau1'] * 1e9:.2f} and {p['sd_tau2'] * 1e9:.2f} ns, offset (ps) sel 0 "
                 f"chop 0/1 {o[0]:.3f} / {o[1]:.3f}, sel 1 chop 0/1 {o[2]:.3f} / {o[3]:.3f}")
    return "\n".join(L)
