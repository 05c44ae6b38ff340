#!/usr/bin/env python3
"""xorskew: the drawn three-input XOR's skew between its input paths (row xor3_skew) and its duty error.

Run by signoff on signoff/xor3.toml (cell xor3, extracted): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDD. The three inputs carry 200 MHz square waves a third of a period apart, as p0, p4 and p8 do at
lock (600 MHz out): each from a PULSE with 100 ps edges through 50 ohm and a kit inverter pair sized as the
pi's last two stages (0.75/1.8 then 1.68/4.0 um), over the pi-to-xor3 route (2 fF, about 15 um, as at the top);
the three inputs also carry a resting spacing detector (spice/spdet.spice) as p0, p4 and p8 do at the top.
The output drives its next stage: the xor3-to-obuf wire (1 fF), the obuf (its schematic, build/cells/obuf.spice) and the
route to the ADC (18 fF) with the ADC's 150 fF.
In this order each input's edge meets the other two in the same rotated state (the next input low and the
previous high on its rise, the reverse on its fall), so the three paths are compared under like conditions.
The delay of an input's edge is from its 50 % crossing at the xor3 pin to the next 50 % crossing of y; the
periods 3 to 5 are averaged. Prints delay_{a,b,c}_{rise,fall}_ps, skew_rise_ps and skew_fall_ps (largest minus
smallest delay over the three inputs), skew_max_ps (the larger), duty_err_pct (the xor3 output's largest
departure of an output cycle's high time from half the output period, in % of that period), out_duty_err_pct
(the same after obuf, for reference), each with the cycles' mean duty as a comment, and `# cpu_s: N`.
"""
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from top import env, ngspice  # noqa: E402
import measure as ms  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F = 200e6
T = 1 / F
TD = 1e-9
PERIODS = 5
FIRST = 2                       # periods 0..FIRST-1 settle; the rest are measured
# Largest time step 2 ps: the skews within 0.0002 ps and the duties within 0.0005 % of a 0.5 ps step, in a quarter
# of its CPU (tt, 2026-12-21); the row's limit is 2 ps.
TMAX = 2e-12


def deck(hdr, net, vdd):
    L = [f"* xorskew: xor3 input paths at {3 * F / 1e6:.0f} MHz out",
         f".include {hdr}", f".include {net}", f".include {ROOT}/build/cells/obuf.spice",
         f".include {ROOT}/build/cells/avg.spice", f".include {ROOT}/build/cells/scmp.spice",
         f".include {ROOT}/spice/spdet.spice",
         f".param vdd={vdd}",
         ".subckt drv src p vdd vss",
         "* as the pi's last two stages (0.75/1.8, then 1.68/4.0 um)",
         "xn1 s1 src vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.22 as=0.22 pd=2.08 ps=2.08",
         "xp1 s1 src vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.8 ad=0.52 as=0.52 pd=4.18 ps=4.18",
         "xn2 p s1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94",
         "xp2 p s1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58",
         "* the pi-to-xor3 route, about 15 um",
         "cw p vss 2f",
         ".ends drv",
         "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    for i, n in enumerate("abc"):
        t0 = TD + i * T / 3
        L += [f"V{n} s{n}s 0 pulse(0 {{vdd}} {t0:.5e} 100p 100p {T / 2 - 100e-12:.5e} {T:.5e})",
              f"R{n} s{n}s s{n} 50", f"xd{n} s{n} {n} vdd vss drv"]
    L += ["xsd a b c vss vss vss vss vdd cmp vdd vss spdet"]
    L += ["xdut a b c y vdd vss xor3", "cwy y vss 1f", "xo y out vdd vss obuf", "cwo out vss 18f", "cadc out vss 150f"]
    L += [".options method=trap", ".control", "set num_threads=1",
          f"tran 0.5p {TD + (PERIODS + 0.5) * T:.5e} 0 {TMAX:.1e}",
          "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "wrdata xorskew.dat v(a) v(b) v(c) v(y) v(out)", ".endc", ".end"]
    return "\n".join(L) + "\n"


def main():
    hdr, net, d = env('SIGNOFF_HEADER'), env('SIGNOFF_NETLIST'), env('SIGNOFF_DIR')
    os.makedirs(d, exist_ok=True)
    vdd = float(os.environ.get('SIGNOFF_VDD', '1.8'))
    code, txt, rest, path, log = ngspice(d, 'xorskew', deck(os.path.abspath(hdr), os.path.abspath(net), vdd))
    if code != 0 or 'Error' in rest or 'error:' in rest.lower():
        sys.exit(f"xorskew: ngspice failed on {path}; see {log}")
    dat = os.path.join(d, 'xorskew.dat')
    th = vdd / 2
    t_lo = TD + FIRST * T
    try:
        w = ms.read_wrdata(dat)
        t = w['time']
        edges = {n: [e[e >= t_lo] for e in ms.edges(t, w[f'v({n})'], th, name=n)] for n in ("a", "b", "c", "y", "out")}
    except (OSError, ms.MeasureError) as e:
        sys.exit(f"xorskew: {e}")
    ycr = np.sort(np.concatenate(edges["y"]))
    delays = {}
    for n in "abc":
        for e, name in zip(edges[n], ("rise", "fall")):
            j = np.searchsorted(ycr, e, side="right")          # the next crossing of y after each input edge
            ds = ycr[j[j < ycr.size]] - e[j < ycr.size]
            if ds.size < 2:
                sys.exit(f"xorskew: only {ds.size} measured {name} edges of input {n}")
            delays[(n, name)] = ds.mean()
            print(f"delay_{n}_{name}_ps = {delays[(n, name)] * 1e12:.3f}")
    sk = {}
    for name in ("rise", "fall"):
        ds = [delays[(n, name)] for n in "abc"]
        sk[name] = max(ds) - min(ds)
        print(f"skew_{name}_ps = {sk[name] * 1e12:.3f}")
    print(f"skew_max_ps = {max(sk.values()) * 1e12:.3f}")
    for node, name in (("y", ""), ("out", "out_")):
        try:
            ds = ms.duty_cycles(*edges[node], name=node)[1] * 100
        except ms.MeasureError as e:
            sys.exit(f"xorskew: {e}")
        if ds.size < 3:
            sys.exit(f"xorskew: only {ds.size} whole output cycles on {node}")
        print(f"# {node}: output cycles' duty {ds.min():.3f} to {ds.max():.3f} %, mean {ds.mean():.3f} %")
        print(f"{name}duty_err_pct = {np.abs(ds - 50).max():.3f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu_s: {ru.ru_utime + ru.ru_stime:.0f}")


if __name__ == '__main__':
    main()
