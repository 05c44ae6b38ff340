"""Waveform input and edge times.

read_wrdata: an ngspice `wrdata` file into arrays by vector name.
crossings:   linearly interpolated times at which a sampled waveform crosses a level.

Every function raises MeasureError rather than return an empty result: a bench that
finds no edge must fail, never print a figure.
"""

import numpy as np


class MeasureError(ValueError):
    """A measurement cannot be made from the data given (missing vector, no edge, ...)."""


class MissingVector(MeasureError, KeyError):
    """A vector asked for is not in the file."""

    def __str__(self):  # KeyError would quote the whole message
        return self.args[0] if self.args else ""


class Waveforms(dict):
    """Vectors by name. A name not found is tried lower-case and as v(name);
    if still absent, MissingVector names the file and the vectors it holds."""

    def __init__(self, data, source="?"):
        super().__init__(data)
        self.source = source

    def _find(self, name):
        for key in (name, name.lower(), "v(%s)" % name.lower()):
            if dict.__contains__(self, key):
                return key
        return None

    def __missing__(self, name):
        key = self._find(name) if isinstance(name, str) else None
        if key is None:
            raise MissingVector("vector %r not in %s; it holds: %s"
                                % (name, self.source, ", ".join(self.keys())))
        return dict.__getitem__(self, key)

    def __contains__(self, name):
        return isinstance(name, str) and self._find(name) is not None


def _is_number(tok):
    try:
        float(tok)
        return True
    except ValueError:
        return False


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file of real vectors into Waveforms {name: array}.

    Layouts accepted:
      - `set wr_singlescale` + `set wr_vecnames`: header "time v(a) v(b) ...", then
        columns time, a, b, ... (the layout the benches use);
      - the default layout (no wr_singlescale): time repeated before each vector,
        "time v(a) time v(b)" with wr_vecnames, or no header at all.
    Without a header, `names` must list the vector names in file order (time excluded).
    The scale is returned under its header name and always also as 'time'.
    Precision is what the file holds: 9 significant digits by default (0.05 ps at
    5 us); `set numdgt=12` before wrdata gives more.
    """
    with open(path) as fh:
        lines = [ln.split() for ln in fh]
    # one data block only: a blank line inside the data means several plots
    while lines and not lines[-1]:
        lines.pop()
    while lines and not lines[0]:
        lines.pop(0)
    if not lines:
        raise MeasureError("%s: empty wrdata file" % path)
    header = None
    if not all(_is_number(tok) for tok in lines[0]):
        header = lines[0]
        lines = lines[1:]
    if not lines:
        raise MeasureError("%s: header but no data rows" % path)
    if any(not ln for ln in lines):
        raise MeasureError("%s: blank line inside the data (several plots in one file?)" % path)
    ncol = len(lines[0])
    if any(len(ln) != ncol for ln in lines):
        raise MeasureError("%s: rows of unequal length" % path)
    try:
        data = np.array(lines, dtype=float)
    except ValueError as exc:
        raise MeasureError("%s: non-numeric data: %s" % (path, exc)) from None

    # which layout: default (time before each vector) or single scale
    def repeated_scale():
        if ncol % 2:
            return False
        if header is not None and len(header) == ncol:
            return all(h == header[0] for h in header[0::2])
        return all(np.array_equal(data[:, k], data[:, 0]) for k in range(2, ncol, 2))

    if ncol >= 2 and repeated_scale() and not (header is not None and ncol == 2):
        vec_cols = list(range(1, ncol, 2))
        vec_names = header[1::2] if header is not None else None
        scale_name = header[0] if header is not None else "time"
    else:
        vec_cols = list(range(1, ncol))
        vec_names = header[1:] if header is not None else None
        scale_name = header[0] if header is not None else "time"
    if header is not None and len(header) != ncol:
        raise MeasureError("%s: %d header names for %d columns (complex vectors are not read)"
                           % (path, len(header), ncol))
    if vec_names is None:
        if names is None:
            raise MeasureError("%s: no header line; pass names= or `set wr_vecnames` in the deck"
                               % path)
        vec_names = list(names)
    elif names is not None and [n.lower() for n in names] != [n.lower() for n in vec_names]:
        raise MeasureError("%s: names %s differ from the header %s" % (path, list(names), vec_names))
    if len(vec_names) != len(vec_cols):
        raise MeasureError("%s: %d names for %d vectors" % (path, len(vec_names), len(vec_cols)))
    t = data[:, 0].copy()
    if np.any(np.diff(t) < 0):
        raise MeasureError("%s: the scale decreases (several runs in one file?)" % path)
    out = {scale_name: t, "time": t}
    for name, col in zip(vec_names, vec_cols):
        out[name] = data[:, col].copy()
    return Waveforms(out, source=str(path))


def crossings(t, v, level, edge="rise", hysteresis=0.0, min_count=1, name="waveform"):
    """Times at which v(t) crosses `level`, linearly interpolated between samples.

    edge: 'rise', 'fall' or 'both' ('both' returns all crossings in time order).
    hysteresis: a crossing counts only once v has gone from below level - h/2 to above
      level + h/2 (or back); the time reported is still the crossing of `level` itself,
      the last one before the far threshold is reached. 0 counts every crossing.
    min_count: fewer crossings than this raise MeasureError (default 1: no edge is an error).
    """
    if edge not in ("rise", "fall", "both"):
        raise ValueError("edge must be 'rise', 'fall' or 'both', not %r" % (edge,))
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("%s: time and value arrays differ in shape" % name)
    if t.size < 2:
        raise MeasureError("%s: fewer than two samples" % name)
    if not np.all(np.isfinite(v)):
        raise MeasureError("%s: non-finite samples" % name)
    lo, hi = v[:-1], v[1:]
    up = np.flatnonzero((lo < level) & (hi >= level))      # segment j: v[j] < level <= v[j+1]
    dn = np.flatnonzero((lo >= level) & (hi < level))      # v[j] >= level > v[j+1]
    if hysteresis > 0:
        h = hysteresis / 2.0
        state = np.where(v > level + h, 1, np.where(v < level - h, -1, 0))
        known = np.flatnonzero(state)
        if known.size:
            filled = state[known]
            change = np.flatnonzero(np.diff(filled))
            arrive = known[change + 1]          # first sample beyond the far threshold
            goes_up = filled[change + 1] > 0
            # last level crossing of the matching direction before that sample
            iu = np.searchsorted(up, arrive[goes_up], side="left") - 1
            idn = np.searchsorted(dn, arrive[~goes_up], side="left") - 1
            up = up[iu[iu >= 0]]
            dn = dn[idn[idn >= 0]]
        else:
            up = up[:0]
            dn = dn[:0]

    def interp(j):
        return t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])

    if edge == "rise":
        out = interp(up)
    elif edge == "fall":
        out = interp(dn)
    else:
        out = np.sort(np.concatenate([interp(up), interp(dn)]))
    if out.size < min_count:
        raise MeasureError("%s: %d %s crossing(s) of %g, at least %d expected (range %g .. %g)"
                           % (name, out.size, edge, level, min_count, v.min(), v.max()))
    return out


def edges(t, v, level, hysteresis=0.0, min_count=1, name="waveform"):
    """(rising, falling) crossing times of `level`; each must number at least min_count."""
    return (crossings(t, v, level, "rise", hysteresis, min_count, name),
            crossings(t, v, level, "fall", hysteresis, min_count, name))


def merge_edges(rises, falls, name="waveform"):
    """Rising and falling edge times merged in time order with +1 (rise) / -1 (fall);
    raises MeasureError unless they alternate (a missed or doubled edge)."""
    rises = np.asarray(rises, dtype=float).ravel()
    falls = np.asarray(falls, dtype=float).ravel()
    if rises.size == 0 or falls.size == 0:
        raise MeasureError("%s: %d rising and %d falling edges; both are needed"
                           % (name, rises.size, falls.size))
    tt = np.concatenate([rises, falls])
    ss = np.concatenate([np.ones(rises.size), -np.ones(falls.size)])
    order = np.argsort(tt, kind="stable")
    tt, ss = tt[order], ss[order]
    if np.any(np.diff(tt) <= 0):
        raise MeasureError("%s: two edges at the same time" % name)
    bad = np.flatnonzero(ss[1:] == ss[:-1])
    if bad.size:
        raise MeasureError("%s: rising and falling edges do not alternate near t = %g"
                           % (name, tt[bad[0]]))
    return tt, ss
