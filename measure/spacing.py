"""Spacing errors of the three phases p0, p4, p8 (or taps 0, 4, 8).

For every rising edge t0 of p0 (one per reference period), the p4 edge nearest to
t0 + T/3 and the p8 edge nearest to t0 + 2T/3 give
    e4 = t4 - t0 - T/3,    e8 = t8 - t0 - 2T/3.
Matching by nearest edge makes the result independent of which phase's edge comes first
in the record and of the sign of the errors; an error is unambiguous only within +-T/2,
and a p0 edge without a p4 and a p8 edge within T/2 of their targets (at the ends of the
record) is dropped. The same function serves falling edges (pass the falling edges of all
three). A positive error means the phase lags its ideal place.
"""

from collections import namedtuple

import numpy as np

from .edges import MeasureError

SpacingResult = namedtuple("SpacingResult", ["t0", "e4", "e8", "e4_mean", "e8_mean", "T"])


def _nearest(edges, target):
    """Edge nearest to each target (edges sorted)."""
    i = np.clip(np.searchsorted(edges, target), 1, edges.size - 1)
    left, right = edges[i - 1], edges[i]
    return np.where(np.abs(target - left) <= np.abs(right - target), left, right)


def spacing_errors(t0, t4, t8, T=None, name="phases"):
    """Per reference period spacing errors e4, e8 and their means (SpacingResult).

    t0, t4, t8: rising edge times of p0, p4, p8 (any order within each, any start).
    T: reference period; by default the median spacing of the t0 edges.
    """
    arrs = []
    for label, e in (("p0", t0), ("p4", t4), ("p8", t8)):
        e = np.sort(np.asarray(e, dtype=float).ravel())
        if e.size == 0:
            raise MeasureError("%s: no edge of %s" % (name, label))
        if e.size == 1 and label != "p0":
            e = np.concatenate([e, [np.inf]])
        arrs.append(e)
    t0, t4, t8 = arrs
    if T is None:
        if t0.size < 2:
            raise MeasureError("%s: one p0 edge and no T: the period is unknown" % name)
        T = float(np.median(np.diff(t0)))
    if not T > 0:
        raise MeasureError("%s: period T must be positive" % name)
    m4 = _nearest(t4, t0 + T / 3.0)
    m8 = _nearest(t8, t0 + 2.0 * T / 3.0)
    e4 = m4 - t0 - T / 3.0
    e8 = m8 - t0 - 2.0 * T / 3.0
    ok = (np.abs(e4) < T / 2.0) & (np.abs(e8) < T / 2.0)
    if not np.any(ok):
        raise MeasureError("%s: no p0 edge has p4 and p8 edges within T/2 of T/3 and 2T/3"
                           % name)
    e4, e8, tt = e4[ok], e8[ok], t0[ok]
    return SpacingResult(tt, e4, e8, float(e4.mean()), float(e8.mean()), T)
