#!/usr/bin/env python3
"""Bench `spacing` (R6): the spacing of the trimmed phases p0, p4, p8 at code 8, without mismatch.

The whole transistor top (so every tap carries its real load: next dcell, pi input, tbuf input, PFD input)
with the pump idle (hold, hlo and en low) and vctrl forced by a source. For each band that can hold one stage
at T/12 (200 MHz, 600 MHz out) with vctrl inside V_lo..V_hi:
1. a slow vctrl ramp over the window gives the line delay D(vctrl); D = T is read off it;
2. a run at that vctrl gives e4 = t(p4) - t(p0) - T/3 and e8 = t(p8) - t(p0) - 2T/3 (rising edges at vdd/2,
   mean over the last 8 reference periods), and the same at taps 0, 4, 8.
Prints band<b>_e4_ps, band<b>_e8_ps, band<b>_tap_e4_ps, band<b>_tap_e8_ps, band<b>_vctrl_v, and
spacing_worst_ps (the largest |e4| or |e8| at the pis over the bands run). Target (architecture): <= 10 ps.
Env: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD; SPACING_BANDS (default "0 3", the bands R6 names).
"""
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import measure as ms  # noqa: E402

V_LO, V_HI = 0.35, 1.35
T = 5e-9
T_RAMP = 240e-9


def env(name):
    v = os.environ.get(name)
    if v is None:
        sys.exit(f"spacing: the environment variable {name} is not set (run it through signoff)")
    return v


def deck(band, vctrl_src, t_stop, vdd, vectors, out):
    bits = [(band >> k) & 1 for k in (2, 1, 0)]
    return f"""* spacing bench: tripler with vctrl forced, band {band}
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/line.spice
.include {ROOT}/spice/tripler.spice
vvdd vdd 0 {vdd}
vvss vss 0 0
vref ref 0 PULSE(0 {vdd} 1n 60p 60p {T / 2 - 60e-12:.5e} {T:.5e})
vctl vctrl 0 {vctrl_src}
vhold hold 0 0
vhlo hlo 0 0
ven en 0 0
vrst rst_n 0 PWL(0 0 20n 0 20.1n {vdd})
vben bias_en 0 {vdd}
vb2 b2 0 {vdd * bits[0]}
vb1 b1 0 {vdd * bits[1]}
vb0 b0 0 {vdd * bits[2]}
vc3 chi 0 {vdd}
vc0 clo 0 0
cload clk_out 0 150f
xtop ref clk_out vctrl b2 b1 b0 hold hlo en rst_n bias_en chi clo clo clo chi clo clo clo chi clo clo clo
+ clk_div s_r1 s_r2 s_r3 s_r4 s_r5 s_r6 s_r7 s_r8 s_r9 s_r10 s_r11
+ s_f1 s_f2 s_f3 s_f4 s_f5 s_f6 s_f7 s_f8 s_f9 s_f10 s_f11 vdd vss tripler
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {t_stop:.4e} 0 {T / 100:.4e}
wrdata {out} {' '.join(vectors)}
.endc
.end
"""


def run(name, text):
    d = env('SIGNOFF_DIR')
    path = os.path.join(d, name + '.cir')
    open(path, 'w').write(text)
    log = os.path.join(d, name + '.log')
    with open(log, 'w') as f:
        r = subprocess.run(['ngspice', '-b', path], stdout=f, stderr=subprocess.STDOUT, cwd=d)
    txt = open(log).read()
    if r.returncode != 0 or 'Error' in txt:
        sys.exit(f"spacing: ngspice failed on {path}; see {log}")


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
    bands = [int(b) for b in os.environ.get('SPACING_BANDS', '0 3').split()]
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
        sp = ms.spacing_errors(sel('v(xtop.p0)'), sel('v(xtop.p4)'), sel('v(xtop.p8)'), T)
        st = ms.spacing_errors(sel('v(xtop.tap0)'), sel('v(xtop.tap4)'), sel('v(xtop.tap8)'), T)
        e4, e8 = sp.e4_mean * 1e12, sp.e8_mean * 1e12
        print(f"band{b}_vctrl_v = {v_lock:.4f}")
        print(f"band{b}_line_error_ps = {(np.mean(dl[:, 1]) - T) * 1e12:.2f}")
        print(f"band{b}_e4_ps = {e4:.2f}")
        print(f"band{b}_e8_ps = {e8:.2f}")
        print(f"band{b}_tap_e4_ps = {st.e4_mean * 1e12:.2f}")
        print(f"band{b}_tap_e8_ps = {st.e8_mean * 1e12:.2f}")
        m = max(abs(e4), abs(e8))
        worst = m if worst is None else max(worst, m)
    if worst is None:
        sys.exit("spacing: no band holds T/12 a stage inside the window")
    print(f"spacing_worst_ps = {worst:.2f}")


if __name__ == '__main__':
    main()
