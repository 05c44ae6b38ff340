"""The model's reference phase step: step(params, corner, t_step, size, tper=T) -> per-cycle tap0-to-tap12 delay
change.

params: the fitted model (model.fit.fit, as benches/model.py measures it at the corner); the loop sits at its lock
point in the band given (default: the band the search picks) at a reference of period tper (default 5 ns, 200 MHz). At t_step (rounded to a
reference cycle's start; default cycle 20) the reference period grows by size ps for one cycle: the reference
phase steps by size (every edge from the next one on comes size later). Returned: dict with 'dline', the
tap0-to-tap12 delay (12 times the mean stage delay over its travel) of the edge launched in each cycle, from the
one launched before the long period's pump window on, less its value before the step (ps). Element 0 is that edge
(0: the PFD has not seen the step yet), element 1 the next edge; without the bias lag (taua = taub = 0) element 1
is size beta and then size beta (1 - beta)^(k - 1). Also 'size', 'band', 'vlock'.
The deck (model/step.cir around model/loop.cir) runs in workdir (default $SIGNOFF_DIR); the Verilog-A is
compiled there by openvaf.
"""
import os
import re
import subprocess

import numpy as np

from model import fit as mf

HERE = os.path.dirname(os.path.abspath(__file__))
T = 5e-9                           # the default reference period (200 MHz)
N_AFTER = 24                       # cycles simulated after the step
TSMP, WSMP = 0.60, 0.09            # error tracked from 0.60 T, held from 0.69 T of each cycle
TCHG, WCHG = 0.7, 0.04             # pump window from 0.7 T, 0.04 T wide (200 ps at 200 MHz)
TLCH, WLCH = 0.745, 0.005          # the next edge's launch: the travel's accumulator cleared
TREAD = 0.685                      # an edge's mean stage delay is read at 0.685 T of the cycle after its launch


def compile_va(workdir):
    """openvaf model/line.va and model/filter.va (and any other model/*.va) into workdir; returns the paths."""
    out = []
    for name in sorted(f for f in os.listdir(HERE) if f.endswith('.va')):
        osdi = os.path.join(workdir, name[:-3] + '.osdi')
        r = subprocess.run(['openvaf', os.path.join(HERE, name), '-o', osdi], capture_output=True, text=True)
        if r.returncode != 0 or not os.path.exists(osdi):
            raise RuntimeError(f"openvaf failed on model/{name}: {r.stdout[-400:]} {r.stderr[-400:]}")
        out.append(osdi)
    return out


def loop_text(p, tper):
    """model/loop.cir with the parameters and the strobes of a reference period tper (s)."""
    lp = " ".join(f"a{b}={p['a'][b]:.8e} g{b}={p['g'][b]:.8e} c{b}={p['c'][b]:.8e}" for b in range(8))
    rep = {'@VDD@': f"{p['vdd']}", '@VLO@': f"{p['vlo']:.6f}", '@VHI@': f"{p['vhi']:.6f}", '@LINEPARAMS@': lp,
           '@CAP@': f"{p['cap']:.6e}", '@Q0@': f"{p['q0']:.6e}", '@Q1@': f"{p['q1']:.6e}", '@Q2@': f"{p.get('q2', 0.0):.6e}",
           '@TW@': f"{(WCHG * tper + 1e-12):.6e}", '@EMAX@': f"{0.9 * tper * 1e12:.1f}", '@E0@': f"{p.get('e0', 0.0):.4f}", '@T@': f"{tper:.6e}",
           '@TSMP@': f"{TSMP * tper:.6e}", '@WSMP@': f"{WSMP * tper:.6e}", '@TCHG@': f"{TCHG * tper:.6e}",
           '@WCHG@': f"{WCHG * tper:.6e}", '@TLCH@': f"{TLCH * tper:.6e}", '@WLCH@': f"{WLCH * tper:.6e}",
           '@WTRAV@': f"{(1 + TSMP + WSMP - TLCH - WLCH) * tper:.6e}", '@DREF@': f"{tper * 1e12 / 12:.6f}",
           '@TAUA@': f"{p.get('taua', 0.0):.4e}", '@TAUB@': f"{p.get('taub', 0.0):.4e}"}
    s = open(os.path.join(HERE, 'loop.cir')).read()
    for k, v in rep.items():
        s = s.replace(k, v)
    return s


def step(params, corner='tt', t_step=None, size=20.0, band=None, workdir=None, tper=T):
    p = params
    T = tper
    workdir = workdir or os.environ.get('SIGNOFF_DIR')
    if not workdir:
        raise RuntimeError("model.step: no workdir and SIGNOFF_DIR unset")
    os.makedirs(workdir, exist_ok=True)
    if band is None:
        band = mf.search_band(p, T)
    vl = mf.lock_point(p, band, T)
    if vl is None:
        raise RuntimeError(f"model.step: band {band} cannot hold T = {T * 1e9:.1f} ns inside the window")
    k0 = 20 if t_step is None else max(2, int(round(t_step / T)))
    ts = k0 * T
    tend = (k0 + N_AFTER) * T
    tps = T * 1e12
    vdd = p['vdd']
    osdi = compile_va(workdir)
    bits = [vdd * ((band >> s) & 1) for s in (2, 1, 0)]
    deck = [f"* model step ({corner}): reference period {tps:.0f} ps + {size} ps for cycle {k0}, band {band}, from lock",
            ".control", *[f"pre_osdi {o}" for o in osdi], ".endc",
            loop_text(p, T),
            f"vb2 b2 0 {bits[0]}", f"vb1 b1 0 {bits[1]}", f"vb0 b0 0 {bits[2]}",
            # the PFD on from the first launch on (the first window holds no whole travel)
            f"vpen pen 0 pwl(0 0 {0.8 * T:.5e} 0 {0.8 * T + 1e-12:.5e} {vdd})", "vhold hold 0 0", "vhlo hlo 0 0",
            # T_n: the reference's period n, as the voltage on tper (ps); the step lengthens cycle k0 by size
            f"vtper tper 0 pwl(0 {tps} {ts:.6e} {tps} {ts + 1e-12:.6e} {tps + size} "
            f"{ts + T:.6e} {tps + size} {ts + T + 1e-12:.6e} {tps})",
            f".ic v(vctrl)={vl:.9f}",
            ".options method=trap reltol=1e-5 abstol=1e-15 vntol=1e-8",
            ".control", "set num_threads=1", f"tran {T / 100:.4e} {tend:.6e} 0 {T / 50:.4e}",
            f"wrdata {os.path.join(workdir, 'step.dat')} v(dbar) v(vctrl)", ".endc", ".end"]
    path = os.path.join(workdir, 'step.cir')
    open(path, 'w').write("\n".join(deck) + "\n")
    r = subprocess.run(['ngspice', '-b', path], capture_output=True, text=True, cwd=workdir)
    open(os.path.join(workdir, 'step.log'), 'w').write(r.stdout + r.stderr)
    if r.returncode != 0 or re.search(r'^\s*error|error:', r.stdout + r.stderr, re.I | re.M):
        raise RuntimeError(f"model.step: ngspice failed; see {workdir}/step.log")
    w = np.loadtxt(os.path.join(workdir, 'step.dat'))
    t, dd = w[:, 0], w[:, 1]
    # the line delay (12 dbar) of the edge launched in cycle j, read in cycle j + 1; element i the edge launched in
    # cycle k0 - 1 + i (element 1: the first launched after the pump saw the step)
    before = 12 * np.interp((k0 - 1 + TREAD) * T, t, dd)
    dline = np.array([12 * np.interp((k0 + i + TREAD) * T, t, dd) - before for i in range(N_AFTER)])
    return {'dline': dline, 'size': size, 'band': band, 'vlock': vl}
