#!/usr/bin/env python3
"""Bench `model`: the phase-domain model of the tripler's loop, fitted to block benches at the corner of the run.

Run by signoff as a command (env SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_CORNER).
1. Block benches at the corner (each deck includes the header and the netlist):
   line  - benches/bands.cir's circuit (ibuf, 13 dcells, lctl and biasgen, every tap's real consumers): stage
           delay D against vctrl at 3 points from V_lo to V_hi (the clamp levels, 0.19 and 0.739 vdd), all 8 bands;
   pump  - benches/pump.sh's static method: pfd + cp (+ lctl and biasgen) into the loop capacitor at 3
           vctrl points, tap12 skewed -15 and +15 ps against tap0 + T: the drift of vctrl per cycle against the
           phase error; and the capacitance of the vctrl node (loopcap + cp + lctl, PFD off) from a 10 mV/ns ramp;
   pi    - benches/pi.cir: the pi's delay against code (16 codes) at 200 MHz.
2. Fit (numpy; model/fit.py): per band 1/D = a + g v + c v^2 (1/D is about linear in the starving current, so
   in vctrl); the pump's charge per ps of error q(v) = C dV/dps, quadratic in v through the 3 points; beta_b =
   12 dD/dv q / C at the lock point of each band that holds T/12 inside the window (beta_b<k>).
3. The model's own step response (model/step.py: model/loop.cir, the Verilog-A line and filter compiled by openvaf
   into SIGNOFF_DIR): a reference phase step of 20 ps from lock in the band the search picks; beta fitted to the
   tap0-to-tap12 delay change per cycle, and bw_mhz, the -3 dB point of the exact H(z) = beta z^-1 /
   (1 - (1 - beta) z^-1) at 200 MHz.
4. start_us (model/start.py): the model with its taps, pis and spacing detector and the controller's RTL
   (rtl/tripler_ctrl.sv) in d_cosim under Icarus, from an empty loop capacitor to lock, at 160, 200 and 250 MHz;
   the worst of the three. Not printed (the row stays pending) while the RTL does not exist.
`python3 benches/model.py kdl` (bench kdl) runs the line bench alone and prints its delay gain at each lock point.
Prints `name = number`; exits non-zero when a simulation or a measurement fails.
"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import fit as mf  # noqa: E402
from model import start as mstart  # noqa: E402
from model import step as mstep  # noqa: E402

T = 5e-9                      # 200 MHz: the bandwidth row's reference
VLO_F, VHI_F = 0.19, 0.739    # the pump's clamps hlo and hold, fractions of vdd (architecture: cp)
NPTS_PUMP = 3                 # vctrl points of the pump bench, V_lo .. V_hi
NPTS_LINE = 3                 # and of the line bench (1/D quadratic through V_lo, mid-window, V_hi)
SKEWS_PS = (-15.0, 15.0)      # tap12 against tap0 + T in the pump bench: both signs near lock
STEP_PS = 20.0                # the model's reference phase step
FREFS = (160e6, 200e6, 250e6) # cold start at these references
START_STOP = 24e-6            # the cold start's run (the row allows 20 us)


def env(name):
    v = os.environ.get(name)
    if not v:
        sys.exit(f"model: the environment variable {name} is not set (run it through signoff)")
    return v


def ngspice(d, name, text):
    """Write d/name.cir, run ngspice in d, return the log; stop the bench when it fails."""
    path = os.path.join(d, name + '.cir')
    with open(path, 'w') as f:
        f.write(text)
    log = os.path.join(d, name + '.log')
    with open(log, 'w') as f:
        r = subprocess.run(['ngspice', '-b', path], stdout=f, stderr=subprocess.STDOUT, cwd=d)
    txt = open(log).read()
    if r.returncode != 0 or re.search(r'^\s*error|error:', txt, re.I | re.M):
        sys.exit(f"model: ngspice failed on {path}; see {log}")
    return txt


def vpoints(vdd, n):
    return np.linspace(VLO_F * vdd, VHI_F * vdd, n)


# ---------------------------------------------------------------------------------------------- line
def line_deck(hdr, net, vdd, vpts):
    """benches/bands.cir's circuit (its lines before .control) with a control block of the model's points."""
    src = open(os.path.join(ROOT, 'benches', 'bands.cir')).read()
    head = src[:src.index('.control')]
    head = head.replace('@HEADER@', hdr).replace('@NETLIST@', net).replace('@ROOT@', ROOT)
    vth = vdd / 2
    ctl = [".control", "set num_threads=1", "set tstop = 9e-9"]
    for b in range(8):
        ctl += [f"alter Vb2 dc = {vdd * ((b >> 2) & 1)}", f"alter Vb1 dc = {vdd * ((b >> 1) & 1)}",
                f"alter Vb0 dc = {vdd * (b & 1)}"]
        for v in vpts[::-1]:
            # the reference's one rising edge (0.5 ns) makes tap0 fall (d0 inverts), tap12 ibuf + 13 D after it; D is
            # taken on that falling edge, as the bands bench takes it. From V_hi down, each
            # point runs to 3.5 ns + 13 x 1.9 x the previous point's D; a band's first point (V_hi) to 3.5 ns +
            # 13 x 1.4 x the previous band's D at V_hi (band 0: 9 ns, D <= 0.4 ns)
            ctl += [f"alter Vc dc = {v:.4f}", "tran 40p $tstop 0 100p",
                    f"meas tran ta when v(t0)={vth} fall=1",
                    f"meas tran tb when v(t12)={vth} fall=1",
                    "let dps = (tb - ta) / 12 * 1e12",
                    "let isua = i(Vis)[0] * 1e6",
                    f'echo "POINT {b} {v:.4f} $&dps $&isua"']
            if v == vpts[-1]:
                ctl += ["let tsb = 3.5e-9 + 13 * 1.4 * dps * 1e-12", 'set tstopb = "$&tsb"']
            ctl += ["let tsn = 3.5e-9 + 13 * 1.9 * dps * 1e-12", 'set tstop = "$&tsn"', "destroy all"]
        ctl += ['set tstop = "$tstopb"']
    ctl += [".endc", ".end"]
    return "* model: line delay against vctrl, every band (circuit of benches/bands.cir)\n" + head + "\n".join(ctl) + "\n"


def measure_line(d, hdr, net, vdd):
    vpts = vpoints(vdd, NPTS_LINE)
    log = ngspice(d, 'line', line_deck(hdr, net, vdd, vpts))
    D = np.full((8, len(vpts)), np.nan)
    IS = np.full((8, len(vpts)), np.nan)
    for m in re.finditer(r'^POINT (\d) (\S+) (\S+) (\S+)', log, re.M):
        b, v = int(m.group(1)), float(m.group(2))
        j = int(np.argmin(abs(vpts - v)))
        try:
            D[b, j], IS[b, j] = float(m.group(3)), float(m.group(4))
        except ValueError:
            pass
    if np.isnan(D).any() or (D <= 0).any():
        sys.exit("model: a line delay measure failed (see line.log)")
    return vpts, D, IS


# ---------------------------------------------------------------------------------------------- pump
def pump_deck(hdr, net, vdd, vpts):
    """pfd + cp + lctl + loopcap at each point and skew (benches/pump.sh, static deck): the loop capacitor is held at
    its point by a switch until 3 ns, the PFD is enabled for the tap0 edge at 6 ns, and vctrl is read at 13.5 and
    28.5 ns (three cycles). Plus one cp + lctl + loopcap with the PFD off (up = dn = 0) and vctrl ramped 20 mV in
    2 ns at mid-window: the capacitance on the vctrl node. One biasgen feeds four lctl (its four equal outputs)."""
    L = ["* model: pump charge per ps of phase error and the capacitance on vctrl (method of benches/pump.sh)",
         f".include {hdr}", f".include {net}", f".param T={T} tr=120p", "vdd vdd 0 {vdd}",
         "* tap0 rises at 1 ns + m T, edges 120 ps (0-100 %) like the line's taps; tap12 skewed by s",
         "vt0 tap0 0 pulse(0 {vdd} 1n {tr} {tr} {T/2-tr} {T})"]
    for j, s in enumerate(SKEWS_PS):
        L.append(f"vt12_{j} t12_{j} 0 pulse(0 {{vdd}} {{1n+T+({s}p)}} {{tr}} {{tr}} {{T/2-tr}} {{T}})")
    L += ["ven en 0 pwl(0 0 3.4n 0 3.5n {vdd})", "vswc swc 0 pwl(0 1 2.9n 1 3n 0)",
          ".model swpre sw vt=0.5 vh=0.1 ron=10 roff=1e14", "vzero zero 0 0"]
    nl = [0]

    def lctl(vc, isn):
        b, o = divmod(nl[0], 4)
        nl[0] += 1
        out = []
        if o == 0:
            out += [f"xbias{b} vdd ib{b}_1 ib{b}_2 ib{b}_3 ib{b}_4 vdd 0 biasgen"] + \
                   [f"rib{b}_{k} ib{b}_{k} vdd 1e9" for k in range(1, 5)]     # 1.8 nA: an output no lctl uses
        return out + [f"xlctl{nl[0]} {vc} ib{b}_{o + 1} vbn{nl[0]} vbp{nl[0]} {isn} vdd 0 lctl"]
    for i, v in enumerate(vpts):
        for j, _ in enumerate(SKEWS_PS):
            t = f"{i}_{j}"
            L += [f"xpfd{t} tap0 t12_{j} en up{t} upb{t} dn{t} dnb{t} vdd 0 pfd",
                  f"xcp{t} up{t} upb{t} dn{t} dnb{t} 0 0 is{t} vc{t} vdd 0 cp",
                  f"xcap{t} vc{t} 0 loopcap"] + lctl(f"vc{t}", f"is{t}") + \
                 [f"vp{t} vp{t} 0 {v:.4f}", f"sp{t} vp{t} vc{t} swc 0 swpre"]
    vm = vpts[len(vpts) // 2]
    L += ["xcpc zero vdd zero vdd 0 0 isc vcc vdd 0 cp", "xcapc vcc 0 loopcap"] + lctl("vcc", "isc") + \
         [f"vrc vrc 0 pwl(0 {vm:.4f} 20n {vm:.4f} 22n {vm + 0.02:.4f})", "vmc vrc vcc 0"]
    L += [".options method=trap", ".tran 10p 29n", ".control", "set num_threads=1", "run"]
    for i, _ in enumerate(vpts):
        for j, _ in enumerate(SKEWS_PS):
            t = f"{i}_{j}"
            L += [f"meas tran va{t} find v(vc{t}) at=13.5n", f"meas tran vb{t} find v(vc{t}) at=28.5n"]
    L += ["meas tran ibc avg i(vmc) from=16n to=19.5n", "meas tran irc avg i(vmc) from=20.5n to=22n"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def meas_values(log):
    m = {}
    for line in log.splitlines():
        r = re.match(r'^(\w+)\s*=\s*([-+0-9.eE]+)', line.strip())
        if r:
            m[r.group(1).lower()] = float(r.group(2))
    return m


def measure_pump(d, hdr, net, vdd):
    vpts = vpoints(vdd, NPTS_PUMP)
    mv = meas_values(ngspice(d, 'pump', pump_deck(hdr, net, vdd, vpts)))
    slope, err0 = [], []
    for i, _ in enumerate(vpts):
        dr = []
        for j, _ in enumerate(SKEWS_PS):
            t = f"{i}_{j}"
            if f"va{t}" not in mv or f"vb{t}" not in mv:
                sys.exit(f"model: pump measure at point {i} failed (see pump.log)")
            dr.append((mv[f"vb{t}"] - mv[f"va{t}"]) / 3.0)           # V a cycle
        s = (dr[1] - dr[0]) / (SKEWS_PS[1] - SKEWS_PS[0])               # V a cycle per ps of error (D > T: UP)
        if s <= 0:
            sys.exit(f"model: the pump's drift does not rise with the phase error at point {i}")
        slope.append(s)
        err0.append(SKEWS_PS[0] - dr[0] / s)
    if "ibc" not in mv or "irc" not in mv:
        sys.exit("model: the capacitance measure failed (see pump.log)")
    cap = abs(mv["irc"] - mv["ibc"]) / 0.01e9                            # I / (dV/dt), 10 mV/ns
    return vpts, np.array(slope), np.full(len(vpts), cap), np.array(err0)


# ---------------------------------------------------------------------------------------------- pi
def measure_pi(d, hdr, net, vdd):
    """benches/pi.cir at 200 MHz (as benches/pi.sh runs it: tap edges 300 ps 20-80 %, one xor3 input, 15 fF)."""
    txt = (f"* model: pi delay against code, 200 MHz (benches/pi.cir)\n.include {hdr}\n.include {net}\n"
           f".param tper={T} tedge=300e-12 cl=15f\n.include {ROOT}/benches/pi.cir\n")
    mv = meas_values(ngspice(d, 'pi', txt))
    need = [f"d{e}{k}" for e in 'rf' for k in range(16)]
    if any(n not in mv for n in need):
        sys.exit("model: a pi delay measure failed (see pi.log)")
    return np.array([0.5 * (mv[f"dr{k}"] + mv[f"df{k}"]) for k in range(16)]) * 1e12


# ---------------------------------------------------------------------------------------------- main
def measure(d, hdr, net, vdd):
    """The block benches at the corner and the fit: the model's parameters (for model.step in the loop bench too),
    and the measured data for the log."""
    vpts, D, IS = measure_line(d, hdr, net, vdd)
    pv, slope, cap, err0 = measure_pump(d, hdr, net, vdd)
    pid = measure_pi(d, hdr, net, vdd)
    p = mf.fit(vdd, vpts, D, pv, slope, cap, pid, err0)
    return p, {'D': D, 'IS': IS, 'slope': slope, 'cap': cap, 'err0': err0, 'pid': pid}


def main():
    hdr, net, d = (os.path.realpath(env(n)) for n in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR'))
    vdd = float(env('SIGNOFF_VDD'))
    corner = os.environ.get('SIGNOFF_CORNER', '')
    os.makedirs(d, exist_ok=True)

    p, m = measure(d, hdr, net, vdd)
    print(mf.describe(p, m['D'], m['IS'], m['slope'], m['cap'], m['err0'], m['pid']))
    # beta at the lock point of every band that holds T/12 at 200 MHz inside the window
    beta_lock = mf.beta_at_lock(p, T)
    for b in range(8):
        if b in beta_lock:
            v, be = beta_lock[b]
            print(f"beta_b{b} = {be:.4f}")
            print(f"vctrl_lock_b{b} = {v:.4f}")
        else:
            print(f"# band {b}: T/12 = {T / 12e-12:.1f} ps is outside its window "
                  f"({p['dhi'][b]:.1f}..{p['dlo'][b]:.1f} ps): no lock point")
    band = mf.search_band(p, T)
    print(f"band_search = {band}")
    if band not in beta_lock:
        sys.exit(f"model: the band the search picks ({band}) cannot hold T at 200 MHz")
    print(f"beta_fit = {beta_lock[band][1]:.4f}")

    # the model's own step response: beta and the bandwidth of the exact H(z)
    try:
        res = mstep.step(p, corner, t_step=None, size=STEP_PS, band=band, workdir=d)
    except RuntimeError as e:
        sys.exit(f"model: {e}")
    print(f"# model step ({corner}, band {band}): reference period +{STEP_PS:.0f} ps for one cycle from lock; "
          "tap0-to-tap12 delay change per edge (ps): " + " ".join(f"{x:.3f}" for x in res['dline'][:12]))
    beta = mf.beta_from_step(res['dline'], STEP_PS)
    print(f"beta = {beta:.4f}")
    print(f"bw_mhz = {mf.bw_mhz(beta, 1 / T):.3f}")

    # cold start with the controller's RTL: worst of 160, 200 and 250 MHz
    try:
        mstart.compile_rtl(d)
    except FileNotFoundError as e:
        print(f"# start_us not printed: {e}")
        report_cpu()
        return
    times = []
    for f in FREFS:
        try:
            r = mstart.start(p, corner, f, d, tstop=START_STOP)
        except RuntimeError as e:
            sys.exit(f"model: {e}")
        ph = lambda x: 'never' if x is None else f"{x:.3f} us"
        print(f"# start at {f / 1e6:.0f} MHz: PFD enabled {ph(r['acq_us'])}, trim from {ph(r['trim_us'])}, lock "
              f"{ph(r['start_us'])} after reset; at the end band {r['band']}, codes {r['codes']}, vctrl "
              f"{r['vctrl']:.3f} V, D {r['d_ps']:.1f} ps, lol {r['lol']}")
        if r['start_us'] is None:
            sys.exit(f"model: no lock within {START_STOP * 1e6:.0f} us at {f / 1e6:.0f} MHz "
                     f"(see {d}/start_{f / 1e6:.0f}/start.log)")
        print(f"start_us_{f / 1e6:.0f} = {r['start_us']:.3f}")
        times.append(r['start_us'])
    print(f"start_us = {max(times):.3f}")
    report_cpu()


def kdl_main():
    """Bench kdl (benches/kdl.sh): the line bench alone, and its delay gain at each band's lock point at 200 MHz."""
    hdr, net, d = (os.path.realpath(env(n)) for n in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR'))
    vdd = float(env('SIGNOFF_VDD'))
    os.makedirs(d, exist_ok=True)
    vpts, D, IS = measure_line(d, hdr, net, vdd)
    p = mf.fit_line(vdd, vpts, D)
    print(mf.describe(p, D, IS))
    print(f"# search threshold: 12 D(V_hi) < 6T/7, D < {6 / 7 * T / 12e-12:.1f} ps")
    band = mf.search_band(p, T)
    print(f"lock_band = {band}")
    for b in range(8):
        v = mf.lock_point(p, b, T)
        if v is None:
            print(f"# band {b}: {T / 12e-12:.1f} ps outside {p['dhi'][b]:.1f}..{p['dlo'][b]:.1f} ps")
            continue
        k = mf.ddv(p, b, v)
        isl = float(np.interp(v, vpts, IS[b]))
        g = float(np.polyval(np.polyder(np.polyfit(vpts, IS[b], 2)), v))
        print(f"vctrl_lock_v_b{b} = {v:.4f}")
        print(f"kdl_stage_ps_per_v_b{b} = {k:.2f}")
        print(f"kdl_line_ps_per_v_b{b} = {12 * k:.2f}")
        print(f"is_lock_ua_b{b} = {isl:.2f}")
        print(f"g_ua_per_v_b{b} = {g:.2f}")
        print(f"d_g_over_is_ps_per_v_b{b} = {-T / 12e-12 * g / isl:.2f}")
    report_cpu()


def report_cpu():
    t = os.times()
    print(f"# cpu_s: {t.user + t.system + t.children_user + t.children_system:.0f}")


if __name__ == '__main__':
    kdl_main() if sys.argv[1:] == ['kdl'] else main()
