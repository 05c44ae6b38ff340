#!/usr/bin/env python3
"""Bench `spacing` (R6): the spacing of the trimmed phases p0, p4, p8 at code 8, without mismatch.

The whole transistor top (so every tap carries its real load: next dcell, pi input, tbuf input, PFD input)
with the pump idle (hold, hlo and en low) and vctrl forced by a source. R6 names bands 0 and 3; at tt band 0
spans 147-321 ps a stage and cannot hold 417 ps, so the bench runs band 3 and band 7 (the band the search picks
at tt), each where it holds one stage at T/12 (200 MHz, 600 MHz out) with vctrl inside V_lo..V_hi:
1. a slow vctrl ramp over the window gives the line delay D(vctrl); D = T is read off it;
2. a run at that vctrl gives the line's own delay D (tap0 -> tap12) and e4 = t(p4) - t(p0) - D/3,
   e8 = t(p8) - t(p0) - 2D/3 (rising edges at vdd/2, mean over the last 8 reference periods), and the same at
   taps 0, 4, 8: the spacing error of unequal stages. D - T itself (the ramp leaves it at tens of ps; in the
   loop it is the static error) moves tap 4 by (D - T)/3 and tap 8 by 2(D - T)/3 and is printed apart.
Prints band<b>_e4_ps, band<b>_e8_ps, band<b>_tap_e4_ps, band<b>_tap_e8_ps, band<b>_vctrl_v, and
spacing_worst_ps (the largest |e4| or |e8| at the pis over the bands run). Target (architecture): <= 10 ps.
Env: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD; SPACING_BANDS (default "3 7").
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import measure as ms  # noqa: E402
from benches.top import T, deck as top_deck, env, ref_pwl, run  # noqa: E402

V_LO, V_HI = 0.35, 1.35
T_RAMP = 240e-9


def deck(band, vctrl_src, t_stop, vdd, vectors, out):
    bits = [(band >> k) & 1 for k in (2, 1, 0)]
    # the pump idle (hold, en low), band pins through their logic drivers; vctrl forced by the bench
    pins = dict(hold=[(0, 0)], en=[(0, 0)], b2=[(0, bits[0])], b1=[(0, bits[1])], b0=[(0, bits[2])])
    extra = f"vctl vctrl 0 {vctrl_src}"
    control = f"""tran 2p {t_stop:.4e} 0 {T / 100:.4e}
wrdata {out} {' '.join(vectors)}"""
    return top_deck(f"spacing bench: tripler with vctrl forced, band {band}", vdd,
                    ref_pwl(vdd, 0.5, t_stop), pins, extra, control)


def line_delay(t, w, vdd, t_from):
    """(time, D) of each tap0 rising edge after t_from: tap0 -> tap6 -> tap12, each about T/2."""
    t0 = ms.crossings(t, w['v(xtop.tap0)'], vdd / 2, 'rise')
    t6 = ms.crossings(t, w['v(xtop.tap6)'], vdd / 2, 'rise')
    t12 = ms.crossings(t, w['v(xtop.tap12)'], vdd / 2, 'rise')
    out = []
    for ta in t0[t0 > t_from]:
        nb = t6[t6 > ta]
        if not len(nb):
            break
        nc = t12[t12 > nb[0]]
        if not len(nc):
            break
        out.append((ta, nc[0] - ta))
    return np.array(out)


def main():
    vdd = float(env('SIGNOFF_VDD'))
    d = env('SIGNOFF_DIR')
    bands = [int(b) for b in os.environ.get('SPACING_BANDS', '3 7').split()]
    taps = ['v(xtop.tap0)', 'v(xtop.tap6)', 'v(xtop.tap12)']
    worst = None
    for b in bands:
        # 1. slow ramp from V_hi (short line) to V_lo (long line)
        t1 = 40e-9
        src = f"PWL(0 {V_HI} {t1:.3e} {V_HI} {t1 + T_RAMP:.3e} {V_LO})"
        out = os.path.join(d, f'ramp_b{b}.dat')
        run(f'ramp_b{b}', deck(b, src, t1 + T_RAMP, vdd, taps + ['v(vctrl)'], out))
        w = ms.read_wrdata(out)
        t = w['time']
        dl = line_delay(t, w, vdd, t1)
        if len(dl) < 4:
            sys.exit(f"spacing: band {b}: the line did not run during the ramp")
        vc = np.interp(dl[:, 0], t, w['v(vctrl)'])
        D = dl[:, 1]
        if not (D.min() < T < D.max()):
            print(f"# band {b}: D spans {D.min() * 1e12:.0f}..{D.max() * 1e12:.0f} ps over the window; "
                  f"T = {T * 1e12:.0f} ps is outside it, band not run")
            continue
        k = int(np.argmax(D > T))
        v_lock = float(np.interp(T, [D[k - 1], D[k]], [vc[k - 1], vc[k]]))
        # 2. at that vctrl
        out = os.path.join(d, f'at_b{b}.dat')
        vec = ['v(xtop.tap0)', 'v(xtop.tap4)', 'v(xtop.tap6)', 'v(xtop.tap8)', 'v(xtop.tap12)',
               'v(xtop.p0)', 'v(xtop.p4)', 'v(xtop.p8)']
        run(f'at_b{b}', deck(b, f"{v_lock:.5f}", 100e-9, vdd, vec, out))
        w = ms.read_wrdata(out)
        t = w['time']
        sel = lambda n: (lambda x: x[x > t[-1] - 9 * T])(ms.crossings(t, w[n], vdd / 2, 'rise'))
        dl = line_delay(t, w, vdd, t[-1] - 9 * T)
        # spacing against the line's own delay D (not T): e4 = t4 - t0 - D/3, e8 = t8 - t0 - 2D/3; what is
        # left of D - T (the static error's share, e/3 and 2e/3) belongs to the pump's row, not to the loads
        Dm = float(np.mean(dl[:, 1]))
        sp = ms.spacing_errors(sel('v(xtop.p0)'), sel('v(xtop.p4)'), sel('v(xtop.p8)'), T)
        st = ms.spacing_errors(sel('v(xtop.tap0)'), sel('v(xtop.tap4)'), sel('v(xtop.tap8)'), T)
        shift4, shift8 = (Dm - T) / 3, 2 * (Dm - T) / 3
        e4, e8 = (sp.e4_mean - shift4) * 1e12, (sp.e8_mean - shift8) * 1e12
        print(f"band{b}_vctrl_v = {v_lock:.4f}")
        print(f"band{b}_line_error_ps = {(np.mean(dl[:, 1]) - T) * 1e12:.2f}")
        print(f"band{b}_e4_ps = {e4:.2f}")
        print(f"band{b}_e8_ps = {e8:.2f}")
        print(f"band{b}_tap_e4_ps = {(st.e4_mean - shift4) * 1e12:.2f}")
        print(f"band{b}_tap_e8_ps = {(st.e8_mean - shift8) * 1e12:.2f}")
        m = max(abs(e4), abs(e8))
        worst = m if worst is None else max(worst, m)
    if worst is None:
        sys.exit("spacing: no band holds T/12 a stage inside the window")
    print(f"spacing_worst_ps = {worst:.2f}")


if __name__ == '__main__':
    main()
