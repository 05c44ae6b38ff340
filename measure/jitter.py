"""Jitter budget: device noise through impulse sensitivities and the DLL's transfer to the output's edges.

Form (cyclostationary, the effective-ISF form): a device's drain-source noise current at time t of the cycle has
the one-sided PSD S(f, t) = S_fl(f, t) + S_w(t) (flicker and white parts, from ngspice's .noise at the cycle's
bias points); an edge's timing moves by Gamma(t) (s/C) per charge injected from drain to source at t (charge
kicks: Gamma = Gamma_drain - Gamma_source). Then per edge, one-sided, in s^2/Hz:
  flicker (f << f_ref, coherent over the edge):  S_x(f) = (integral Gamma(t) sqrt(S_fl(f, t)) dt)^2
  white (independent edge to edge, folded flat over 0..f_ref/2):  S_x = integral Gamma(t)^2 S_w(t) dt / f_ref
summed over the devices of a source (independent devices add in power).
The DLL's transfer to tap k (H: the loop's tracking transfer, line delay over reference phase, per period):
  a line stage's own devices (12 stages d1..d12 and d0; stages 1..k before tap k):
      1 + k |1 - r H|^2 + (12 - k) |r H|^2,  r = (k + 1) / 12
  a source moving every stage's delay in phase (lctl, biasgen): (k + 1)^2 |1 - H|^2
  a source on vctrl (the pump, as a reference-phase error q / I_pump a period): ((k + 1) / 12)^2 |H|^2
  ibuf, the pi of tap k, xor3, obuf: 1 (the loop does not see them; ibuf moves tap 0 and tap 12 alike).
The reference's own jitter is excluded. rj: the rms over the output's edges of one direction (the worse
direction), integrated over 10 kHz..100 MHz; phase noise at f_out: L(f) = (2 pi f_out)^2 S_x(f) / 2.
"""
import math
import re

import numpy as np

F_LO, F_HI = 1e4, 1e8          # the row's integration band
N_STAGES = 12


class NoiseFileError(RuntimeError):
    """A .noise output that is missing, empty or does not parse."""


def read_raw(path):
    """An ngspice ASCII raw file (one plot): {vector name: np.array}. Raises NoiseFileError when the file is missing,
    has no header, or its values do not fill the declared variables and points."""
    try:
        txt = open(path).read()
    except OSError as e:
        raise NoiseFileError(f"{path}: {e}")
    m_n = re.search(r'^No\. Variables:\s*(\d+)', txt, re.M)
    m_p = re.search(r'^No\. Points:\s*(\d+)', txt, re.M)
    if not m_n or not m_p or 'Variables:' not in txt or 'Values:' not in txt:
        raise NoiseFileError(f"{path}: not an ngspice ASCII raw file")
    nv, npt = int(m_n.group(1)), int(m_p.group(1))
    head, vals = txt.split('Values:', 1)
    names = re.findall(r'^[ \t]*\d+[ \t]+(\S+)[ \t]+\S+', head.split('\nVariables:', 1)[1], re.M)
    if len(names) != nv:
        raise NoiseFileError(f"{path}: {len(names)} variables listed, {nv} declared")
    tok = vals.split()
    data = []
    i = 0
    try:
        for p in range(npt):
            if int(tok[i]) != p:
                raise ValueError(f"point {p} labelled {tok[i]}")
            data.append([float(x) for x in tok[i + 1:i + 1 + nv]])
            i += 1 + nv
    except (IndexError, ValueError) as e:
        raise NoiseFileError(f"{path}: values do not parse ({e})")
    if i != len(tok) or any(len(r) != nv for r in data) or npt == 0:
        raise NoiseFileError(f"{path}: {len(tok)} value fields for {npt} points of {nv} variables")
    a = np.array(data)
    if not np.all(np.isfinite(a[:, 0])):
        raise NoiseFileError(f"{path}: non-finite values of the scale {names[0]}")
    # a device's part may be nan (BSIM4's channel noise at Vds = 0 at -40 C): its total, the root sum of its
    # finite parts, is what device_psd reads and checks
    return {n: a[:, k] for k, n in enumerate(names)}


def device_psd(raw, dev):
    """From a .noise raw file whose output is the devices' summed drain current through 1 ohm: the device's
    (flicker, white) current PSDs (A^2/Hz) against the raw's frequency. ngspice gives amplitude densities; a part
    that ngspice leaves nan is missing from its total (the number of such parts: nan_parts)."""
    key = next((n for n in raw if n.startswith(f'onoise.m.{dev}.') and n.count('.') == 3), None)
    if key is None:
        raise NoiseFileError(f"no noise of device {dev} in the .noise output")
    tot = raw[key] ** 2
    fl = raw.get(key + '.1overf')
    if fl is None:
        raise NoiseFileError(f"no flicker part of device {dev} in the .noise output")
    fl = fl ** 2
    if not (np.all(np.isfinite(tot)) and np.all(np.isfinite(fl))):
        raise NoiseFileError(f"device {dev}: non-finite noise in the .noise output")
    return fl, np.maximum(tot - fl, 0.0)


def nan_parts(raw):
    """The device parts that ngspice left nan in a .noise output."""
    return sorted(n for n, v in raw.items() if not np.all(np.isfinite(v)))


def trapz(y, x):
    y, x = np.asarray(y, float), np.asarray(x, float)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x))) if len(x) > 1 else 0.0


def device_terms(t, gamma, s_fl, s_w, f_ref):
    """One device at sample times t (s, sorted) of its window: gamma (s/C), s_fl[f, t] (A^2/Hz at each frequency of
    the grid), s_w[t] (A^2/Hz). Returns (flicker S_x(f) on the grid, white S_x), both s^2/Hz, one-sided."""
    t, g = np.asarray(t, float), np.asarray(gamma, float)
    s_fl = np.atleast_2d(np.asarray(s_fl, float))
    fl = np.array([trapz(g * np.sqrt(np.maximum(row, 0.0)), t) ** 2 for row in s_fl])
    w = trapz(g * g * np.maximum(np.asarray(s_w, float), 0.0), t) / f_ref
    return fl, w


def h_of_f(h, f, f_ref):
    """The tracking transfer H at offsets f from its impulse response per reference period h (H(0) = sum h)."""
    k = np.arange(len(h))
    return np.exp(-1j * np.outer(2 * np.pi * np.asarray(f, float) / f_ref, k)) @ np.asarray(h, float)


def factor_stage(k, H):
    """A line stage's own noise at tap k, the sum over the 13 stages d0..d12 (each with the same per-stage PSD)."""
    r = (k + 1) / N_STAGES
    return 1.0 + k * np.abs(1 - r * H) ** 2 + (N_STAGES - k) * np.abs(r * H) ** 2


def factor_common(k, H):
    """A per-stage delay moved in every stage at once (lctl's and biasgen's devices, on vbn and vbp)."""
    return (k + 1) ** 2 * np.abs(1 - H) ** 2


def factor_vctrl(k, H):
    """A reference-phase-equivalent error on vctrl (the pump's noise charge over its current)."""
    return ((k + 1) / N_STAGES) ** 2 * np.abs(H) ** 2


def rms(f, s, f_lo=F_LO, f_hi=F_HI):
    """sqrt(integral S df) over [f_lo, f_hi] on a log grid (S interpolated log-log from (f, s))."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    if f_lo < f[0] * (1 - 1e-9) or f_hi > f[-1] * (1 + 1e-9):
        raise ValueError(f"the grid {f[0]:.3g}..{f[-1]:.3g} Hz does not cover {f_lo:.3g}..{f_hi:.3g} Hz")
    g = np.logspace(math.log10(f_lo), math.log10(f_hi), 2001)
    sg = np.exp(np.interp(np.log(g), np.log(f), np.log(np.maximum(s, 1e-300))))
    return math.sqrt(trapz(sg, g))


def phase_noise_dbc(s_x, f_out):
    """L(f) in dBc/Hz of a clock at f_out whose edges' timing has the one-sided PSD s_x (s^2/Hz)."""
    return 10 * np.log10((2 * np.pi * f_out) ** 2 * np.maximum(np.asarray(s_x, float), 1e-300) / 2)
