"""Output duty cycle per output cycle (R8: the three cycles of a reference period differ).

An output cycle runs from one rising edge of the output clock to the next; its duty is the
high time (rising edge to the falling edge inside it) over that cycle's own length. The
figure for the datasheet row is the worst of the three cycles of a reference period: the
cycle furthest from 50 %.

Closed form (duty_closed_form). Three phases p0, p4, p8 of one period T, each high for a
fraction d of T (d is the phases' own duty: the reference's after whatever the chain does
to it), rising at 0, T/3 + e4, 2T/3 + e8, 1/3 < d < 2/3, and the errors small enough that
no edge passes another. y = p0 ^ p4 ^ p8 toggles at each of the six phase edges; a phase's
rising edge makes y fall and its falling edge makes y rise. In time order after p0 rises:

  cycle  y rises at (phase edge)    y falls at      high time            cycle length
  A      dT - T/3 + e8  (p8 falls)  T/3 + e4        (2/3 - d)T + e4 - e8  T/3 - e8
  B      dT             (p0 falls)  2T/3 + e8       (2/3 - d)T + e8       T/3 + e4
  C      dT + T/3 + e4  (p4 falls)  T               (2/3 - d)T - e4       T/3 + e8 - e4

With e4 = e8 = 0 every cycle has duty 2 - 3d: the XOR of three polarity-true phases is
high for 2 - 3d of each cycle (47 % at d = 51 %). Counting the other level (an XNOR, or an
odd number of inversions after the XOR) every cycle has duty 3d - 1 (53 % at d = 51 %).
Either way the distance from 50 % is three times the phases' (d - 50 %).

A static phase error e of the loop (line delay D = T + e, tap0 to tap12) moves tap 4 by
e/3 and tap 8 by 2e/3: e4 = e/3, e8 = 2e/3. At d = 51 %, e = 80 ps, T = 5 ns the cycles
A, B, C are 46.90, 49.41, 44.69 % (XOR polarity) or 53.10, 50.59, 55.31 % (other level):
the worst cycle is 5.31 points from 50 %, as design-review R8 states. R8's list
"55.3, 50.6 and 44.7 %" takes two cycles of one polarity and one of the other; no single
waveform has those three, since the high times of the three cycles always sum to
(2 - 3d)T (or (3d - 1)T). Its worst-of-three figure (5.3 points off) stands.
"""

from collections import namedtuple

import numpy as np

from .edges import MeasureError, merge_edges

DutyResult = namedtuple("DutyResult", [
    "t_rise",       # rising edge time of each complete output cycle
    "duty",         # duty of each cycle (fraction of its own length)
    "period",       # length of each cycle
    "position",     # 0, 1, 2: which of the three cycles of a reference period
    "per_period",   # (n, 3) duties of the complete reference periods, by position
    "position_mean",  # (3,) mean duty of each position over the record
    "worst",        # the position mean furthest from 0.5: the row's figure
    "worst_cycle",  # the single cycle furthest from 0.5 anywhere in the record
])


def duty_cycles(rises, falls, name="output"):
    """(t_rise, duty, period) of every complete cycle rise -> fall -> next rise."""
    tt, ss = merge_edges(rises, falls, name)
    first = np.flatnonzero(ss > 0)
    if first.size == 0:
        raise MeasureError("%s: no rising edge" % name)
    tt = tt[first[0]:]
    ncyc = (tt.size - 1) // 2
    if ncyc < 1:
        raise MeasureError("%s: no complete output cycle (rise, fall, rise)" % name)
    r = tt[0:2 * ncyc + 1:2]
    f = tt[1:2 * ncyc:2]
    period = np.diff(r)
    return r[:-1], (f - r[:-1]) / period, period


def output_duty(rises, falls, T=None, ref_rises=None, name="output"):
    """Duty of every output cycle and the worst of the three cycles of a reference period.

    rises, falls: output clock edge times at vdd/2 (edges.crossings).
    T: reference period; or ref_rises: reference (or tap0) rising edge times, from which T
      is taken (median spacing) and which fix position 0 as the output cycle whose rising
      edge lies -T/12 .. +T/4 from a reference rising edge. Given p0's rising edges,
      positions 0, 1, 2 are the cycles A, B, C of duty_closed_form. Without ref_rises,
      position 0 is the first complete cycle in the record.
    Every cycle must last T/3 within +-T/6 (a missed or extra edge raises MeasureError).
    Duties are fractions (0.4469, not 44.69).
    """
    t_rise, duty, period = duty_cycles(rises, falls, name)
    if ref_rises is not None:
        ref = np.asarray(ref_rises, dtype=float).ravel()
        if ref.size < 2:
            raise MeasureError("%s: fewer than two reference rising edges" % name)
        if T is None:
            T = float(np.median(np.diff(ref)))
    if T is None or not T > 0:
        raise MeasureError("%s: the reference period T (or ref_rises) is needed" % name)
    bad = np.flatnonzero(np.abs(period - T / 3.0) > T / 6.0)
    if bad.size:
        raise MeasureError("%s: output cycle at t = %g lasts %g, not about T/3 = %g "
                           "(missed or extra edge, or not locked)"
                           % (name, t_rise[bad[0]], period[bad[0]], T / 3.0))
    n = t_rise.size
    shift = 0
    if ref_rises is not None:
        # phase of each output rise after its latest reference rise, in units of T/3
        k = np.searchsorted(ref, t_rise, side="right") - 1
        ok = k >= 0
        if not np.any(ok):
            raise MeasureError("%s: no output cycle starts after a reference rising edge" % name)
        phi = (t_rise[ok] - ref[k[ok]]) / (T / 3.0)
        # cycles sit at f0, f0 + 1, f0 + 2 (mod 3): circular mean of the fractional part,
        # taken in [-1/4, 3/4) so that position 0 starts within -T/12 .. +T/4 of the
        # reference edge (XOR polarity: about +T/6; the other level: about 0)
        f0 = (np.angle(np.mean(np.exp(2j * np.pi * phi))) / (2 * np.pi) + 0.25) % 1.0 - 0.25
        pos_first = int(np.floor(phi[0] - f0 + 0.5)) % 3
        shift = (pos_first - np.flatnonzero(ok)[0]) % 3
    position = (np.arange(n) + shift) % 3
    start = int(np.flatnonzero(position == 0)[0]) if np.any(position == 0) else n
    nper = (n - start) // 3
    per_period = duty[start:start + 3 * nper].reshape(nper, 3)
    position_mean = np.array([duty[position == p].mean() if np.any(position == p) else np.nan
                              for p in range(3)])
    if np.any(np.isnan(position_mean)):
        raise MeasureError("%s: fewer than three complete output cycles" % name)
    worst = float(position_mean[np.argmax(np.abs(position_mean - 0.5))])
    worst_cycle = float(duty[np.argmax(np.abs(duty - 0.5))])
    return DutyResult(t_rise, duty, period, position, per_period, position_mean,
                      worst, worst_cycle)


def duty_closed_form(d, T, e4=0.0, e8=0.0, e0=0.0, invert=False):
    """Duties of the three output cycles A, B, C (table in the module text) of
    p0 ^ p4 ^ p8, phases of duty d rising at e0, T/3 + e4, 2T/3 + e8; invert=True counts
    the other level (cycles then start at the phases' rising edges: p0, p4, p8).
    Valid for 1/3 < d < 2/3 with no edge passing another; exact there."""
    a4, a8 = e4 - e0, e8 - e0
    h = (2.0 / 3.0 - d) * T
    if not invert:
        high = np.array([h + a4 - a8, h + a8, h - a4])
        length = np.array([T / 3 - a8, T / 3 + a4, T / 3 + a8 - a4])
    else:
        lo = (d - 1.0 / 3.0) * T
        high = np.array([lo + a8, lo - a4, lo + a4 - a8])
        length = np.array([T / 3 + a4, T / 3 + a8 - a4, T / 3 - a8])
    return high / length


def static_error_spacing(e):
    """(e4, e8) from a static phase error e of the loop: tap 4 lags by e/3, tap 8 by 2e/3."""
    return e / 3.0, 2.0 * e / 3.0
