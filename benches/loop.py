#!/usr/bin/env python3
"""Bench `loop`: the whole transistor tripler at 200 MHz and the corner of the run, trim off (codes 8).

Run by signoff as a command (env SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_REF_DUTY).
One ngspice session (the kit's subcircuits expand once, which costs minutes for the whole top):
1. Band search, standing in for the logic until it is built: vctrl held at V_hi, MSB first, keep the slowest
   band whose corrected taps 1..7 all read low on tap0 rising (architecture: Start-up, step 2), read from the
   transistor samplers a quarter period before the last tap0 rising edge (the third edge: the line, fed
   forward with vctrl held, has settled by the second). Three 20 ns transients; the band sources keep the
   band found so far (ngspice alter).
2. Lock run: hold for 25 ns (the operating point already has vctrl at V_hi), then hold released and the PFD
   enabled (on a tap0 rising edge, inside the PFD); the run ends at 0.35 us.
3. Figures from the waveforms: the tap check (corrected taps on tap0 rising: 1..5 low, 7..11 high; on tap0
   falling: the inverse) and vctrl inside V_lo..V_hi, judged at each rising edge of clk_div, the logic's
   clock; locked = 1 once it passes 8 times in a row. duty_pct: the worst of the three output cycles of a
   reference period (R8), over the last 20 reference periods.
Prints `name = number` lines; exits non-zero when a simulation or a measurement fails.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import measure as ms  # noqa: E402
from benches.top import T, deck as top_deck, env, run  # noqa: E402

V_LO, V_HI = 0.35, 1.35          # the control window (architecture: Bands and the control window)
V_CLAMP = 0.75                   # cp's hold clamps vctrl to 0.75 vdd (its divider)
T_HOLD = 25e-9                   # vctrl clamped to V_hi, PFD off (the operating point starts it at V_hi)
T_STOP = 0.35e-6                 # the lock run (tt locked 0.18 us after release); the row allows 5 us
N_PASS = 8                       # the check passes this many clk_div edges in a row: locked
SEARCH_STOP = 20e-9              # one band trial: read from the third tap0 edge (the line is settled by the second)
TAPS = range(1, 12)


def search_lines(vdd):
    """ngspice control lines: the MSB-first band search on the samplers (sources vb2 vb1 vb0 hold the band)."""
    vth = vdd / 2
    out = ["let band = 0"]
    for bit, src in ((4, "vb2"), (2, "vb1"), (1, "vb0")):
        out += [f"alter {src} dc = {vdd}",
                f"tran 2p {SEARCH_STOP:.4e} 0 {T / 100:.4e}",
                f"meas tran tl when v(xtop.tap0)={vth} rise=LAST",
                f"let ts = tl - {T / 4:.4e}"]
        out += [f"meas tran s{k} find v(s_r{k}) at=$&ts" for k in TAPS]
        out += ["meas tran vcs find v(vctrl) at=$&ts"]
        out += ["let nhigh = " + " + ".join(f"(s{k} gt {vth})" for k in range(1, 8))]
        out += [f"echo \"search trial {bit}: " + " ".join(f"$&s{k}" for k in TAPS) + " vctrl $&vcs\""]
        out += ["if nhigh lt 0.5", f"  let band = band + {bit}", "else", f"  alter {src} dc = 0", "end"]
    out += ['echo "search band = $&band"']
    return "\n".join(out)


def deck(duty_frac, vdd, vectors, out):
    t1 = T_HOLD
    sources = f"""vhold hold 0 PWL(0 {vdd} {t1:.4e} {vdd} {t1 + 100e-12:.4e} 0)
ven en 0 PWL(0 0 {t1:.4e} 0 {t1 + 100e-12:.4e} {vdd})
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
* the operating point with hold on: vctrl at the clamp's V_hi = 0.75 vdd. A hint for the solver only: without
* it the KLU solver's operating point at ss had vctrl at 2.36 V, above vdd, and every trial searched there
.nodeset v(vctrl)={V_CLAMP * vdd:.4f}"""
    control = f"""{search_lines(vdd)}
tran 2p {T_STOP:.4e} 0 {T / 100:.4e}
wrdata {out} {' '.join(vectors)}"""
    return top_deck("loop bench: tripler at 200 MHz, band search then lock", vdd, duty_frac, sources, control)


def tbuf_skew(w, vdd, t_from):
    """Largest |(tap0 -> clkr) - (tap4 -> dt4)| of the mean delays, rising and falling taps: the clock tbuf
    against a data tbuf. Each delay pairs a tap edge with the first output crossing after it."""
    t = w['time']
    worst = 0.0
    for edge in ('rise', 'fall'):
        d = []
        for tap, out in (('v(xtop.tap0)', 'v(xtop.clkr)'), ('v(xtop.tap4)', 'v(xtop.dt4)')):
            ti = ms.crossings(t, w[tap], vdd / 2, edge)
            to = ms.crossings(t, w[out], vdd / 2, 'both')
            ti = ti[(ti > t_from) & (ti < to[-1])]
            d.append(np.mean([to[to > x][0] - x for x in ti]))
        worst = max(worst, abs(d[0] - d[1]))
    return worst


def bits_at(w, t, names, vdd):
    idx = min(np.searchsorted(w['time'], t), len(w['time']) - 1)
    return [int(w[n][idx] > vdd / 2) for n in names]


def main():
    vdd = float(env('SIGNOFF_VDD'))
    duty_pct = float(os.environ.get('SIGNOFF_REF_DUTY', '50'))
    dfrac = duty_pct / 100.0
    d = env('SIGNOFF_DIR')
    rise_names = [f'v(s_r{k})' for k in TAPS]
    fall_names = [f'v(s_f{k})' for k in TAPS]

    vec = ['v(vctrl)', 'v(xtop.tap0)', 'v(xtop.tap4)', 'v(xtop.tap6)', 'v(xtop.tap12)', 'v(clk_out)', 'v(ref)',
           'v(clk_div)', 'v(xtop.clkr)', 'v(xtop.dt4)'] + rise_names + fall_names
    out = os.path.join(d, 'lock.dat')
    log = run('loop', deck(dfrac, vdd, vec, out))
    analyse(log, out, vdd, duty_pct)


def analyse(log, out, vdd, duty_pct):
    rise_names = [f'v(s_r{k})' for k in TAPS]
    fall_names = [f'v(s_f{k})' for k in TAPS]
    # 1. the band search's trials, as ngspice echoed them
    band = None
    for line in log.splitlines():
        if line.startswith('search trial'):
            head, vals = line.split(':', 1)
            vals, vcs = vals.split('vctrl')
            vcs = float(vcs)
            if abs(vcs - V_CLAMP * vdd) > 0.05:
                sys.exit(f"loop: {head}: vctrl {vcs:.3f} V while held, not the clamp's {V_CLAMP * vdd:.3f} V")
            bits = [int(float(x) > vdd / 2) for x in vals.split()]
            ok = not any(bits[:7])
            print(f"# band {head.split()[-1]} tried: corrected taps 1..11 on tap0 rising "
                  f"{''.join(map(str, bits))} at vctrl {vcs:.3f} V -> {'kept' if ok else 'too slow'}")
        elif line.startswith('search band ='):
            band = int(float(line.split('=')[1]))
    if band is None:
        sys.exit("loop: the band search printed no band")
    print(f"band = {band}")
    w = ms.read_wrdata(out)
    t = w['time']

    # 3. the check at each clk_div rising edge after release
    tdiv = ms.crossings(t, w['v(clk_div)'], vdd / 2, 'rise')
    tdiv = tdiv[tdiv > T_HOLD]
    run_len, t_lock, bits_lock = 0, None, None
    for td in tdiv:
        ts = td + 0.1 * T
        if ts > t[-1]:
            break
        r = bits_at(w, ts, rise_names, vdd)
        f = bits_at(w, ts, fall_names, vdd)
        v = float(np.interp(ts, t, w['v(vctrl)']))
        ok = (not any(r[0:5]) and all(r[6:11]) and all(f[0:5]) and not any(f[6:11])
              and V_LO <= v <= V_HI)
        run_len = run_len + 1 if ok else 0
        if run_len == N_PASS and t_lock is None:
            t_lock, bits_lock = ts, (r, f)
    locked = int(t_lock is not None)
    print(f"locked = {locked}")
    if locked:
        print(f"lock_time_us = {(t_lock - T_HOLD) * 1e6:.4f}")
        r, f = bits_lock
        raw_r = [b ^ (k % 2) for k, b in zip(TAPS, r)]
        raw_f = [b ^ (k % 2) for k, b in zip(TAPS, f)]
        print(f"# taps 1..11 at lock, tap0 rising:  raw {''.join(map(str, raw_r))}  corrected {''.join(map(str, r))}")
        print(f"# taps 1..11 at lock, tap0 falling: raw {''.join(map(str, raw_f))}  corrected {''.join(map(str, f))}")

    # the end of the run: vctrl, line delay against T, output duty
    tend = t[-1]
    sel = t > tend - 20 * T
    print(f"vctrl_end_v = {float(np.mean(w['v(vctrl)'][sel])):.4f}")
    t0 = ms.crossings(t, w['v(xtop.tap0)'], vdd / 2, 'rise')
    t6 = ms.crossings(t, w['v(xtop.tap6)'], vdd / 2, 'rise')
    t12 = ms.crossings(t, w['v(xtop.tap12)'], vdd / 2, 'rise')
    errs = []
    for ta in t0[t0 > tend - 20 * T][:-2]:
        tb = t6[t6 > ta][0]          # tap6 lags tap0 by about T/2: unambiguous
        tc = t12[t12 > tb][0]        # and tap12 lags tap6 by about T/2
        errs.append(tc - ta - T)
    print(f"line_error_ps = {abs(np.mean(errs)) * 1e12:.2f}")
    # the samplers' clock and data pass through equal tbufs (second review, case 3): tap0 -> clkr against
    # tap4 -> dt4, rising and falling, at the end of the run
    print(f"tbuf_skew_ps = {tbuf_skew(w, vdd, tend - 20 * T) * 1e12:.2f}")
    win = t > tend - 20 * T          # the last 20 reference periods
    cr = ms.crossings(t[win], w['v(clk_out)'][win], vdd / 2, 'rise')
    cf = ms.crossings(t[win], w['v(clk_out)'][win], vdd / 2, 'fall')
    tref = ms.crossings(t[win], w['v(ref)'][win], vdd / 2, 'rise')
    res = ms.output_duty(cr, cf, ref_rises=tref)
    print(f"duty_pct = {res.worst * 100:.3f}")
    for k, m in enumerate(res.position_mean):
        print(f"duty_cycle{k}_pct = {m * 100:.3f}")
    print(f"duty_worst_single_pct = {res.worst_cycle * 100:.3f}")
    print(f"ref_duty_pct = {duty_pct:.1f}")


if __name__ == '__main__':
    main()
