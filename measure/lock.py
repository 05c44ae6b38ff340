"""Lock of the transistor loop: the band search rule, the controller's lock pin, tap check, line error, settling
and the phase step.

Conventions: the line error of a reference period is e = D - T, D the delay of one tap0 rising edge to the
same edge at tap12 (positive: the line is longer than the period, tap12 late). The loop is locked at a period
n when, over the window of the last n_settle periods ending at n,
  - every period's e lies within tol of the window's mean (settled; the loop's static error is the mean),
  - vctrl lies at least margin inside both clamp levels (v_lo + margin <= vctrl <= v_hi - margin),
  - the tap check passes: corrected taps sampled on tap0 rising, 1..5 low and 7..11 high; on tap0 falling
    the inverse (tap 6 is the edge the loop centres: it is not read).
A loop pinned at a clamp fails on vctrl; a line locked at 2T or at T/2 fails the tap check. The loop bench's
verdict `locked` is the controller's own lock pin (pin_lock); judge() is its settling figure beside it.
"""
import numpy as np

from .edges import MeasureError, crossings

TOL = 2e-12          # settled: within 2 ps of the window's mean
N_SETTLE = 10        # for this many reference periods
MARGIN = 0.05        # vctrl this far (V) inside both clamp levels


SEARCH_FRAC = 6.0 / 7.0   # the search keeps a band whose line at V_hi is shorter than 6T/7 (taps 1..7 low)


def search_band(d_hi, d_lo, T, ub=7):
    """The controller's band search and long-end trial on measured line delays (tap0 -> tap12, s; None or inf
    where the edge did not reach tap12 within the run): the slowest band b <= ub with D(V_hi) < 6T/7, then the
    trial D(V_lo) > T, which on a failure moves to the next slower band (while b < ub). Returns (band or None,
    the slowest band passing the search or None, text of each step)."""
    d_hi = [np.inf if x is None else float(x) for x in d_hi]
    d_lo = [np.inf if x is None else float(x) for x in d_lo]
    if len(d_hi) != 8 or len(d_lo) != 8:
        raise MeasureError(f"band search: 8 bands expected, got {len(d_hi)} and {len(d_lo)}")
    log = []
    short = [b for b in range(ub + 1) if d_hi[b] < SEARCH_FRAC * T]
    if not short:
        return None, None, ["no band has D(V_hi) < 6T/7"]
    b = found = max(short)
    log.append(f"search: band {b} is the slowest with D(V_hi) < 6T/7 ({d_hi[b] / T:.3f} T)")
    while True:
        if d_lo[b] > T:
            log.append(f"trial: band {b} reaches past T at V_lo ({d_lo[b] / T:.3f} T)")
            return b, found, log
        log.append(f"trial: band {b} falls short of T at V_lo ({d_lo[b] / T:.3f} T)")
        if b >= ub:
            return None, found, log
        b += 1


def longest_stage(t, taps, vth, t_end):
    """The reference's first edge stage by stage through the line: taps[k] is tap k's waveform on the times t
    (tap k inverts k times, so tap0 falls on the edge and tap k falls for even k, rises for odd k); each tap's
    first crossing in its polarity after the previous tap's. Returns the longest stage delay (s): near a period
    where a stage swallowed the pulse and the next pulse's edge went on; t_end minus the last crossing when a tap
    never crossed."""
    prev = crossings(t, taps[0], vth, 'fall')[0]
    worst = 0.0
    for k in range(1, len(taps)):
        c = crossings(t, taps[k], vth, 'fall' if k % 2 == 0 else 'rise', min_count=0)
        c = c[c > prev]
        if not c.size:
            return max(worst, t_end - prev)
        worst = max(worst, float(c[0] - prev))
        prev = c[0]
    return worst


def pin_lock(t, lock, lol, vth, t_from, t_to):
    """The controller's lock pin judged between t_from and t_to (the run's end or the phase step): (time lock
    first rose after t_from or None, 1 when it rose, stayed high to t_to and lol never rose after t_from, else 0)."""
    t, lock, lol = (np.asarray(x, float) for x in (t, lock, lol))
    if not (len(t) == len(lock) == len(lol)) or len(t) < 2:
        raise MeasureError("lock pin: waveforms of different lengths or empty")
    sel = (t >= t_from) & (t <= t_to)
    if not np.any(sel):
        raise MeasureError(f"lock pin: no samples between {t_from:.4e} and {t_to:.4e} s")
    hi = lock[sel] > vth
    if not np.any(hi):
        return None, 0
    i = int(np.argmax(hi))
    ts = t[sel]
    if i == 0:
        t_rise = float(ts[0])
    else:
        j = np.nonzero(sel)[0][i]
        t_rise = float(t[j - 1] + (vth - lock[j - 1]) * (t[j] - t[j - 1]) / (lock[j] - lock[j - 1]))
    held = bool(np.all(hi[i:]))
    no_lol = not bool(np.any(lol[sel] > vth))
    return t_rise, int(held and no_lol)


def read_states(path):
    """The controller's state changes written by benches/loop_ctrl.sv: [(time s, state number), ...]."""
    out = []
    try:
        for line in open(path):
            f = line.split()
            if len(f) == 2:
                out.append((float(f[0]) * 1e-9, int(f[1])))
    except OSError as e:
        raise MeasureError(f"controller states: {e}")
    return out


STATE_NAMES = ('RESET', 'BAND', 'TRIAL', 'ACQH', 'ACQ', 'CHECK', 'TRIM', 'LOCK', 'MON', 'FAIL')


def tap_check(rise_bits, fall_bits):
    """True when corrected taps 1..11 read 00000x11111 on tap0 rising and 11111x00000 on tap0 falling."""
    r, f = list(rise_bits), list(fall_bits)
    if len(r) != 11 or len(f) != 11:
        raise MeasureError(f"tap check: 11 corrected taps expected, got {len(r)} and {len(f)}")
    return (not any(r[0:5]) and all(r[6:11]) and all(f[0:5]) and not any(f[6:11]))


def line_errors(t0, t6, t12, T, name="line"):
    """(t, e): for each tap0 rising edge t that has its tap6 and tap12 edges, e = D - T. The same edge is
    followed through tap6 (about T/2 later) to tap12 (about T/2 after that), so D is unambiguous for
    0 < D < 2T and near T; a line at 2T pairs edges of different periods and reads a small error: the tap
    check, not this error, rejects it."""
    t0, t6, t12 = (np.asarray(x, float) for x in (t0, t6, t12))
    ts, es = [], []
    for ta in t0:
        nb = t6[t6 > ta]
        if not len(nb):
            break
        nc = t12[t12 > nb[0]]
        if not len(nc):
            break
        ts.append(ta)
        es.append(nc[0] - ta - T)
    if not ts:
        raise MeasureError(f"{name}: no tap0 edge followed through tap6 to tap12")
    return np.array(ts), np.array(es)


def error_sign(e):
    """+1 when the line is longer than T (tap12 after the next tap0), -1 when shorter."""
    return 1 if e >= 0 else -1


def judge(err, vctrl, rise_bits, fall_bits, v_lo, v_hi, n_settle=N_SETTLE, tol=TOL, margin=MARGIN):
    """Per reference period n: err[n] (s), vctrl[n] (V), rise_bits[n], fall_bits[n] (11 corrected taps each).
    Returns (index of the first period at which the loop counts as locked, or None; per-period list of
    (settled, vctrl_ok, taps_ok) for the window ending there)."""
    err = np.asarray(err, float)
    n = len(err)
    if not (len(vctrl) == len(rise_bits) == len(fall_bits) == n):
        raise MeasureError("lock: per-period inputs of different lengths")
    if v_hi - v_lo <= 2 * margin:
        raise MeasureError(f"lock: clamp levels {v_lo:.3f}, {v_hi:.3f} V leave no window")
    v_ok = [(v_lo + margin <= v <= v_hi - margin) for v in vctrl]
    t_ok = [tap_check(r, f) for r, f in zip(rise_bits, fall_bits)]
    states = []
    for i in range(n):
        if i + 1 < n_settle:
            states.append((False, v_ok[i], t_ok[i]))
            continue
        w = err[i + 1 - n_settle:i + 1]
        settled = bool(np.all(np.abs(w - w.mean()) <= tol))
        states.append((settled, all(v_ok[i + 1 - n_settle:i + 1]), all(t_ok[i + 1 - n_settle:i + 1])))
        if all(states[-1]):
            return i, states
    return None, states


def step_response(t, D, t_step, n_before=5, name="step"):
    """Delay change per period after a reference phase step: (dD for the periods from the first tap0 edge at
    or after t_step on, against the mean D of the n_before periods before it; the index of its peak)."""
    t, D = np.asarray(t, float), np.asarray(D, float)
    k = int(np.searchsorted(t, t_step))
    if k < n_before or k >= len(t) - 3:
        raise MeasureError(f"{name}: {k} periods before the step and {len(t) - k} after it; need "
                           f"{n_before} and 3")
    dD = D[k:] - D[k - n_before:k].mean()
    return dD, int(np.argmax(np.abs(dD)))


def beta_from_decay(dD, i_peak, floor=0.1, min_points=3, name="step"):
    """beta of D(n+1) - D_end = (1 - beta)(D(n) - D_end): a least-squares line through ln|dD| from the peak on,
    while |dD| stays above floor x the peak and keeps its sign."""
    dD = np.asarray(dD, float)
    pk = dD[i_peak]
    if pk == 0:
        raise MeasureError(f"{name}: no delay change")
    ys = []
    for x in dD[i_peak:]:
        if x * np.sign(pk) <= abs(pk) * floor:
            break
        ys.append(np.log(abs(x)))
    if len(ys) < min_points:
        raise MeasureError(f"{name}: only {len(ys)} periods of decay above {floor:.0%} of the peak")
    slope = np.polyfit(np.arange(len(ys)), ys, 1)[0]
    return 1.0 - float(np.exp(slope))


def phase_duty(rises, falls, T, name="phase"):
    """Mean high time over T of a phase: each rising edge to the next falling edge."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    hs = []
    for r in rises:
        nf = falls[falls > r]
        if len(nf):
            hs.append(nf[0] - r)
    if not hs:
        raise MeasureError(f"{name}: no complete high phase")
    return float(np.mean(hs)) / T
