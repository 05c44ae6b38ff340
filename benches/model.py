#!/usr/bin/env python3
"""Bench `model`: the phase-domain model of the loop, fitted at the run's corner to its block benches, then run.

Decks (each includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST): line (benches/bands.cir's circuit: stage delay against
vctrl at V_lo, mid-window and V_hi, every band), pump (pfd + cp + lctl into loopcap: charge per ps of phase error,
the capacitance on vctrl), pi (benches/pi.cir: delay against code), spdet_avg and spdet_cmp (the spacing detector's
gain, poles and offsets), lag (the bias lines' two lags at the lock point). model/fit.py fits them; model/step.py runs
the model's reference phase step and model/start.py the cold start with the controller's RTL (d_cosim, Icarus).
Prints `name = number`: beta (12 dD/dv q / C at the lock point of the searched band, 200 MHz), bw_mhz (the -3 dB point
of the model's tracking transfer, the DTFT of its step response read as the impulse response), bw_first_order_mhz
(the same point with no lag), search_band_F and start_us_F at 160, 200 and 250 MHz, start_us (the worst), the
fitted parameters, and the CPU of each part. Exits non-zero when a deck or a measure fails. `benches/model.py kdl`
runs the line deck alone (bench kdl), `benches/model.py spdet` the detector's decks alone (bench spdetfit).
"""
import json
import os
import re
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches import top  # noqa: E402
from model import fit as mf  # noqa: E402
from model import start as mstart  # noqa: E402
from model import step as mstep  # noqa: E402
from benches import spdet_offset as so  # noqa: E402

T = 5e-9                      # 200 MHz: the bandwidth row's reference
VLO_F, VHI_F = 0.19, 0.739    # the pump's clamps hlo and hold, fractions of vdd (architecture: cp)
NPTS_PUMP = 3                 # vctrl points of the pump bench, V_lo .. V_hi
NPTS_LINE = 3                 # and of the line bench (1/D quadratic through V_lo, mid-window, V_hi)
SKEWS_PS = (-15.0, 15.0)      # tap12 against tap0 + T in the pump bench: both signs near lock
STEP_PS = 20.0                # the model's reference phase step
FREFS = (160e6, 200e6, 250e6) # cold start at these references
START_STOP = 24e-6            # the cold start's run (the row allows 20 us)
WAVE_FREF = 200e6             # the cold start whose waveforms are written (start_200/start.dat; doc/plot_start.py)
N_IMPULSE = 120               # periods of the step run read as the impulse response (64 kept at ss)
TAIL_MAX = 1e-3               # the bound on its cut tail, of |H(0)|
DECAY = 1e-4                  # less the level it ends on (3e-5 of its peak at tt, 3e-4 at ss: 1e-4 and 7e-4
                              # ps), it is cut once 8 periods stay under this fraction of its peak


def env(name):
    v = os.environ.get(name)
    if not v:
        sys.exit(f"model: the environment variable {name} is not set (run it through signoff)")
    return v


def ngspice(d, name, text):
    """Write d/name.cir, run ngspice in d, return the log; stop the bench when it fails."""
    code, txt, rest, path, log = top.ngspice(d, name, text)
    if code != 0 or re.search(r'^\s*error|error:', rest, re.I | re.M):
        sys.exit(f"model: ngspice failed on {path}; see {log}")
    return txt


def vpoints(vdd, n):
    return np.linspace(VLO_F * vdd, VHI_F * vdd, n)


# The line and lag decks' solver line (benches/bands.cir's, and the model's): an operating point that direct Newton
# misses goes to source stepping, not gmin stepping. At ff (-40 C) it misses at each of the line deck's 24 points: a
# band capacitor's plate behind its open switch floats, its leakage under abstol, so any value passes; gmin stepping
# took about 400 iterations a point, 54 of the deck's 174 CPU-s. Source stepping: 119 CPU-s, D within 0.32 ps (the
# 100 ps grid's own spread, model_line_grid; scratch runs of the ff deck, 2026-12-22). It leaves the open plates at
# another voltage (0.39 V in place of vdd/2), so the lag deck, whose lock point the line deck gives, takes the same
# line. tt and ss converge directly and never reach either. Below 0 C the direct Newton's 100 failed iterations a
# point are skipped (noopiter: source stepping at once; the bench's line part at ff 110 -> 75 CPU-s, every figure the
# same: run S against a design run of this change on 5f47307, 2026-12-22); at tt noopiter moved D by up to 0.1 ps.
# The pi and spdet decks, which converge directly at tt and ss, miss at ff too and go to gmin stepping: below 0 C they
# take noopiter as well (the same fallback at once); the pump deck misses at every corner and always takes it.
LINE_OPTIONS = ('.options method=trap klu\n', '.options method=trap klu gminsteps=-1\n')
COLD_C = 0.0                  # SIGNOFF_TEMP (C) below which the decks skip the direct Newton


def noopiter(line):
    """A deck's .options line (with or without its newline) with noopiter added below COLD_C."""
    if float(os.environ.get('SIGNOFF_TEMP', '27')) >= COLD_C:
        return line
    return line[:-1] + ' noopiter\n' if line.endswith('\n') else line + ' noopiter'


def bands_head(hdr, net):
    """benches/bands.cir's lines before .control, its includes filled in and its solver line the model's."""
    src = open(os.path.join(ROOT, 'benches', 'bands.cir')).read()
    head = src[:src.index('.control')]
    if head.count(LINE_OPTIONS[0]) != 1:
        sys.exit("model: benches/bands.cir has no single line '.options method=trap klu': the line and lag decks "
                 "cannot take their solver line")
    head = head.replace(LINE_OPTIONS[0], noopiter(LINE_OPTIONS[1]))
    return head.replace('@HEADER@', hdr).replace('@NETLIST@', net).replace('@ROOT@', ROOT)


# ---------------------------------------------------------------------------------------------- line
def line_deck(hdr, net, vdd, vpts):
    """benches/bands.cir's circuit (its lines before .control) with a control block of the model's points."""
    head = bands_head(hdr, net)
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
            # the run stops once tap12 has fallen (its first point past the crossing): nothing after the edge is needed
            ctl += [f"alter Vc dc = {v:.4f}", f"stop when v(t12) < {0.4 * vdd:.4f}", "tran 40p $tstop 0 100p",
                    f"meas tran ta when v(t0)={vth} fall=1",
                    f"meas tran tb when v(t12)={vth} fall=1",
                    "let dps = (tb - ta) / 12 * 1e12",
                    "let isua = i(Vis)[0] * 1e6",
                    f'echo "POINT {b} {v:.4f} $&dps $&isua"', "delete all"]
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


# ---------------------------------------------------------------------------------------------- lag
LAG_DV = 0.01                 # vctrl step of the lag bench (V): small signal, the line's delay moves about 30 ps
LAG_PRE, LAG_POST = 2, 7      # reference periods before the step and after it
LAG_TAU_GRID = np.arange(0.0, 8.001e-9, 0.1e-9)


def lag_deck(hdr, net, vdd, band, v0, tper=T):
    """benches/bands.cir's circuit with a 200 MHz reference (50 ohm, 100 ps edges) in band `band`, vctrl at v0 and
    stepped by LAG_DV (20 ps edge) LAG_PRE periods in: the bias lines (lctl's diode nodes and vbn, vbp with the
    line's gates on them) follow vctrl with a lag, which every stage's delay shows."""
    head = bands_head(hdr, net)
    t_s = 1e-9 + (LAG_PRE + 0.4) * tper
    bits = [vdd * ((band >> k) & 1) for k in (2, 1, 0)]
    rep = {'Vc   vctrl 0 {vc}': f'Vc   vctrl 0 pwl(0 {v0:.5f} {t_s:.5e} {v0:.5f} {t_s + 20e-12:.5e} {v0 + LAG_DV:.5f})',
           'Vref refs 0 pulse(0 {vdd} 0.5n 100p 100p 100n 200n)':
               f'Vref refs 0 pulse(0 {{vdd}} 1n 100p 100p {tper / 2 - 100e-12:.5e} {tper:.5e})',
           'Vb2  b2 0 0': f'Vb2  b2 0 {bits[0]}', 'Vb1  b1 0 0': f'Vb1  b1 0 {bits[1]}',
           'Vb0  b0 0 0': f'Vb0  b0 0 {bits[2]}'}
    for a, b in rep.items():
        if a not in head:
            raise RuntimeError(f"benches/bands.cir has no line '{a}': the lag deck cannot be built")
        head = head.replace(a, b)
    tstop = 1e-9 + (LAG_PRE + LAG_POST + 1) * tper
    taps = " ".join(f"v(t{k})" for k in range(13))
    ctl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
           f"tran 20p {tstop:.5e} 0 40p", f"wrdata {{DAT}} {taps}", ".endc", ".end"]
    return ("* model: the line's delay after a vctrl step (the bias lag), circuit of benches/bands.cir\n"
            + head + "\n".join(ctl) + "\n"), t_s


def lag_response(tau_a, tau_b, x):
    """Step response at time x >= 0 of two cascaded first-order lags tau_a, tau_b (either may be 0)."""
    x = np.maximum(np.asarray(x, float), 0.0)
    if tau_a < tau_b:
        tau_a, tau_b = tau_b, tau_a
    if tau_a <= 0:
        return np.ones_like(x)
    if tau_b <= 0:
        return 1 - np.exp(-x / tau_a)
    if abs(tau_a - tau_b) < 1e-3 * tau_a:
        return 1 - (1 + x / tau_a) * np.exp(-x / tau_a)
    return 1 - (tau_a * np.exp(-x / tau_a) - tau_b * np.exp(-x / tau_b)) / (tau_a - tau_b)


def fit_lag(stages, t_s):
    """stages: per stage and edge direction, (times, delays) of its edges (the time an edge passes the stage's
    middle). Per (tau_a, tau_b) on the grid each series is D0 + dD r(t - t_s) with D0 and dD by least squares;
    returns tau_a, tau_b (tau_a >= tau_b) of the least summed square, its rms (s) and each series' dD (s).
    The least squares of a series on [1, r] in closed form: its sum of squares about its mean less
    (sum r (D - mean))^2 / sum (r - mean r)^2, all series at once per grid point (np.bincount by series)."""
    x = np.concatenate([tm - t_s for tm, _ in stages])
    grp = np.concatenate([np.full(len(tm), k) for k, (tm, _) in enumerate(stages)])
    dc = np.concatenate([dl - np.mean(dl) for _, dl in stages])    # each series about its own mean
    cnt = np.bincount(grp).astype(float)
    sdd = np.bincount(grp, dc * dc)
    n = len(x)
    best = None
    for i, ta in enumerate(LAG_TAU_GRID):
        for tb in LAG_TAU_GRID[:i + 1]:
            r = lag_response(ta, tb, x)
            sr = np.bincount(grp, r)
            srr = np.bincount(grp, r * r) - sr * sr / cnt
            srd = np.bincount(grp, r * dc)
            fit = np.divide(srd * srd, srr, out=np.zeros_like(srr), where=srr > 1e-12 * cnt)
            sse = float(np.sum(sdd - fit))
            if best is None or sse < best[0]:
                best = (sse, ta, tb)
    sse, ta, tb = best
    steps = []
    for tm, dl in stages:
        a = np.column_stack([np.ones_like(tm), lag_response(ta, tb, tm - t_s)])
        steps.append(float(np.linalg.lstsq(a, dl, rcond=None)[0][1]))
    return float(ta), float(tb), float(np.sqrt(max(sse, 0.0) / n)), steps


def measure_lag(d, hdr, net, vdd, band, v0):
    """The lag of the line's delay behind vctrl at v0 in `band`: (tau_a, tau_b, rms of the fit, the settled
    change of the line's delay tap0 -> tap12 (s))."""
    text, t_s = lag_deck(hdr, net, vdd, band, v0)
    dat = os.path.join(d, 'lag.dat')
    ngspice(d, 'lag', text.replace('{DAT}', dat))
    w = np.loadtxt(dat, skiprows=1)
    t = w[:, 0]
    vth = vdd / 2
    cr = []
    for k in range(13):
        y = w[:, 1 + k] - vth
        i = np.nonzero(np.sign(y[:-1]) != np.sign(y[1:]))[0]
        i = i[y[i] != y[i + 1]]
        tc = t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
        cr.append((tc, np.sign(y[i + 1] - y[i])))
    stages = []
    for k in range(1, 13):
        ta_, da = cr[k - 1]
        tb_, db = cr[k]
        for sgn in (1, -1):
            a = ta_[da == sgn]
            b = tb_[db == -sgn]                 # each stage inverts
            tm, dl = [], []
            for x in a[a > 1e-9 + 0.5 * T]:
                nxt = b[b > x]
                if nxt.size and nxt[0] - x < 0.5 * T:
                    tm.append(0.5 * (x + nxt[0]))
                    dl.append(nxt[0] - x)
            if len(dl) >= LAG_PRE + LAG_POST - 1:
                stages.append((np.array(tm), np.array(dl)))
    if len(stages) < 20:
        sys.exit(f"model: the lag deck gave edges for {len(stages)} stage series, not 24 (see {d}/lag.log)")
    ta, tb, rms, steps = fit_lag(stages, t_s)
    # the line's delay step: the stages' fitted settled changes, both directions, over two
    return ta, tb, rms, 0.5 * float(np.sum(steps))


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
            L += [f"xpfd{t} tap0 t12_{j} en vdd up{t} upb{t} dn{t} dnb{t} vdd 0 pfd",
                  f"xcp{t} up{t} upb{t} dn{t} dnb{t} 0 0 is{t} vc{t} vdd 0 cp",
                  f"xcap{t} vc{t} 0 loopcap"] + lctl(f"vc{t}", f"is{t}") + \
                 [f"vp{t} vp{t} 0 {v:.4f}", f"sp{t} vp{t} vc{t} swc 0 swpre"]
    vm = vpts[len(vpts) // 2]
    L += ["xcpc zero vdd zero vdd 0 0 isc vcc vdd 0 cp", "xcapc vcc 0 loopcap"] + lctl("vcc", "isc") + \
         [f"vrc vrc 0 pwl(0 {vm:.4f} 20n {vm:.4f} 22n {vm + 0.02:.4f})", "vmc vrc vcc 0"]
    # noopiter: the direct Newton misses this deck's operating point at tt, ss and ff; gmin stepping finds it
    L += [".options method=trap noopiter", ".tran 10p 29n", ".control", "set num_threads=1", "run"]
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


def measure_pump(d, hdr, net, vdd, vpts=None, name='pump'):
    """The pump deck at vpts (default NPTS_PUMP points from V_lo to V_hi): (vpts, drift per cycle per ps of error
    (V), capacitance on vctrl (F) at each point, the skew of zero drift (ps) at each point)."""
    vpts = vpoints(vdd, NPTS_PUMP) if vpts is None else np.asarray(vpts, float)
    mv = meas_values(ngspice(d, name, pump_deck(hdr, net, vdd, vpts)))
    slope, err0 = [], []
    for i, _ in enumerate(vpts):
        dr = []
        for j, _ in enumerate(SKEWS_PS):
            t = f"{i}_{j}"
            if f"va{t}" not in mv or f"vb{t}" not in mv:
                sys.exit(f"model: pump measure at point {i} failed (see {name}.log)")
            dr.append((mv[f"vb{t}"] - mv[f"va{t}"]) / 3.0)           # V a cycle
        s = (dr[1] - dr[0]) / (SKEWS_PS[1] - SKEWS_PS[0])               # V a cycle per ps of error (D > T: UP)
        if s <= 0:
            sys.exit(f"model: the pump's drift does not rise with the phase error at point {i}")
        slope.append(s)
        err0.append(SKEWS_PS[0] - dr[0] / s)
    if "ibc" not in mv or "irc" not in mv:
        sys.exit(f"model: the capacitance measure failed (see {name}.log)")
    cap = abs(mv["irc"] - mv["ibc"]) / 0.01e9                            # I / (dV/dt), 10 mV/ns
    return vpts, np.array(slope), np.full(len(vpts), cap), np.array(err0)


# ---------------------------------------------------------------------------------------------- pi
# benches/pi.cir's run and solver line, and the model's: the run ends 1 ns after the reference tap's second falling
# crossing (td + 1.75 T), past the slowest code's (561 ps after it at ss), and the time step limit stays tper/100
# (tstop/50 is longer); KLU solves the 16 pis' matrix (10063 equations). The 32 delays read the same to the 7 digits
# ngspice prints (scratch run of the ff deck), and the bench's pi part took 22 in place of 38 CPU-s at ff, 17 in place
# of 24 at tt (model bench, 2026-12-21)
PI_TRAN = ('.tran {tper/100} {td+5*tper}', '.tran {tper/100} {td+1.75*tper+1n}')
PI_OPTIONS = ('.options method=trap\n', '.options method=trap klu\n')
# and its control block without run: ngspice ran the transient twice, once from that run and once more as the batch
# run of the netlist's .tran with its .meas lines (two 'Initial Transient Solution' in the log, the 32 delays the same
# from either; tt, 2026-12-22: 17 -> 9.4 CPU-s for the deck)
PI_CONTROL = ('.control\nset num_threads=1\nrun\n.endc\n', '.control\nset num_threads=1\n.endc\n')


def measure_pi(d, hdr, net, vdd):
    """benches/pi.cir at 200 MHz (as benches/pi.sh runs it: tap edges 300 ps 20-80 %, one xor3 input, 15 fF), its
    delays taken on the taps' second edges in place of the fourth and the run cut after them: the pi's delays on
    edges 2, 3 and 4 agreed to 1 fs at every code (ff, 2026-12-21), and the run's length is the deck's cost."""
    # its supply and edge-time measures (i8, tr8) are not the model's: left out
    src = "".join(x for x in open(os.path.join(ROOT, 'benches', 'pi.cir')).read().splitlines(keepends=True)
                  if not re.match(r'\.meas tran (i8|tr8) ', x))
    if (PI_TRAN[0] not in src or src.count(PI_OPTIONS[0]) != 1 or src.count('RISE=4') != 32
            or src.count('FALL=4') != 32 or src.count(PI_CONTROL[0]) != 1):
        sys.exit("model: benches/pi.cir has changed (its .tran, .options or control lines or its RISE=4 / FALL=4 "
                 "measures): the pi deck cannot be cut to two periods")
    src = src.replace(PI_TRAN[0], PI_TRAN[1]).replace(PI_OPTIONS[0], noopiter(PI_OPTIONS[1]))
    src = src.replace('RISE=4', 'RISE=2').replace('FALL=4', 'FALL=2').replace(PI_CONTROL[0], PI_CONTROL[1])
    txt = (f"* model: pi delay against code, 200 MHz (benches/pi.cir, on the second edges)\n.include {hdr}\n"
           f".include {net}\n.param tper={T} tedge=300e-12 cl=15f\n{src}\n")
    mv = meas_values(ngspice(d, 'pi', txt))
    need = [f"d{e}{k}" for e in 'rf' for k in range(16)]
    if any(n not in mv for n in need):
        sys.exit("model: a pi delay measure failed (see pi.log)")
    return np.array([0.5 * (mv[f"dr{k}"] + mv[f"df{k}"]) for k in range(16)]) * 1e12


# ---------------------------------------------------------------------------------------------- spdet
# The spacing detector (spice/spdet.spice) measured for the model's detector (model/spdet.va), in two decks.
#   avg - the whole detector with its comparator idle (no strobe): p0 p4 p8 at 200 MHz through the kit inverter
#         pairs of benches/spdet_offset.py, each phase also loaded by 20 fF for the edge combiner's input; the
#         averagers start near their level (.ic). Nominal spacing in chop 1, then chop 0, then e8 = +SD_E ps.
#         An averager is x (its XOR's output) -> R1 -> m (C1) -> R2 -> y (C2). Over any reference period k,
#         integrating the two node equations gives, exactly for linear R and C:
#           (m(t_k+1) - m(t_k)) / T = (<x> - <m>) / R1C1 - (<m> - <y>) / R2C1,
#           (y(t_k+1) - y(t_k)) / T = (<m> - <y>) / R2C2
#         (<.>: the period's mean), so R1C1, R2C1 and R2C2 follow by least squares over the periods of the three
#         averagers (one cell); and the XOR's output, through its on-resistance, is <x> = a + S <m>, with a per
#         averager and segment and S common. So the drive is u = a / (1 - S) through R1 / (1 - S): u is each
#         averager's settled level (no settling simulated), the gain G = du / de8 (V per ps of a phase
#         difference), the averagers' own offset D0 per chop state from the three u, and the two poles of the
#         ladder u -> y (no zero: two cascaded lags tau1, tau2, as model/spdet.va has them).
#   cmp - scmp alone, each input behind an averager's output stage (avg's R2 and C2 as kit devices and the 12 fF
#         of wire of spice/spdet.spice) driven by a slow ramp about the averagers' level; strobed every 7 ns
#         through a kit inverter pair, its output into the wire and a logic input. In each select and chop state
#         the input D (sel 0: 2 A80 - A04 - A48, sel 1: A04 - A48) just before each strobe against the decision
#         gives the threshold Vos (benches/spdet_offset.py's threshold()); a threshold outside the sweep runs
#         that state again alone, its sweep moved beyond the side it missed (at most SD_CMP_RERUNS times).
# Offset (ps): the true spacing error at which a decision flips, as benches/spdet_offset.py defines it:
#   off(s, c) = skew_s + (Vos(s, c) - D0(s, c)) / g_s, g_0 = -3 G (per ps of e8), g_1 = 2 G (per ps of e4);
#   skew_s, the drivers' own skew at p0 p4 p8 (about 0 at nominal devices), measured in the avg deck.
SD_E = 60.0                   # e8 step (ps): u of A48 and A80 moves about 42 mV, m about 20 mV in the segment
SD_T_CHOP = 40e-9             # chop 1 -> 0 (nominal spacing both sides)
SD_T_UP = 80e-9               # e8 -> +SD_E from the first p8 edge after it
SD_TEND = 160e-9
SD_SKIP = 1                   # reference periods left out at the start (the drivers' first edges)
SD_SKEW_EDGES = range(2, 8)   # the phases' edges 2..7 (before the e8 step) for the drivers' skew
# Both decks run at reltol 1e-4: at ngspice's default 1e-3 the comparator's decisions scattered over about +-5 mV of
# D (misordered runs of 1 to 5 decisions, thresholds -7 to -2 mV) and the averagers' gains split 0.66 / 0.77 mV/ps,
# against clean decisions about 0 mV and 0.728 / 0.729 at 1e-4 (tt, 2026-12-21)
SD_OPTIONS = ".options method=trap reltol=1e-4"
SD_RC2 = 30e-9                # avg's R2 C2 (15 kohm, 2 pF): the comparator deck's ramps run ahead of its inputs by it
SD_CMP_N = 24                 # strobes a state (the first unused): 0.43 mV steps of D over the sweep
SD_CMP_W = 5e-3               # half sweep of D (V): 2.3 ps of e8, 3.5 ps of e4 (a threshold outside moves it)
SD_CMP_T0 = 20e-9             # start: the inputs at the first state's start (.ic)
SD_CMP_GAP = 30e-9            # between the sel 0 and sel 1 states: the ramps move to the next start
SD_CMP_RERUNS = 2
SD_STATES = ((0, 0), (0, 1), (1, 0), (1, 1))
SD_AVG = ('a04', 'a48', 'a80')


def spdet_avg_deck(hdr, net, vdd, dat):
    def e8f(t):
        return SD_E if t >= SD_T_UP else 0.0
    text = so.deck(hdr, net, vdd, lambda t: 0.0, e8f, [(0.0, 0)], [(0.0, 1), (SD_T_CHOP, 0)], [(0.0, 1)], [],
                   SD_TEND, so.ic_nominal(vdd), loads=False)
    if '.options method=trap\n' not in text:
        sys.exit("model: benches/spdet_offset.py's deck has no line '.options method=trap' to set reltol in")
    text = text.replace('.options method=trap\n', noopiter(SD_OPTIONS) + '\n', 1)
    text = text.replace('* spacing detector deck (benches/spdet_offset.py)',
                        '* model: spdet averagers at nominal spacing in chop 1 and 0, then an e8 step; comparator idle '
                        '(deck of benches/spdet_offset.py)', 1)
    vecs = " ".join(f"v(xdet.x{k}.x) v(xdet.x{k}.m) v(xdet.{k})" for k in SD_AVG)
    meas = [f"meas tran dl{k}{e[0]}{n} trig v(s{k}) val={vdd / 2} {e}={n} targ v(p{k}) val={vdd / 2} {e}={n}"
            for k in (0, 4, 8) for e in ('rise', 'fall') for n in SD_SKEW_EDGES]
    ctl = [".control", "set num_threads=1", "run", *meas, f"wrdata {dat} {vecs}", ".endc", ".end"]
    return text + "\n".join(ctl) + "\n"


def spdet_skews(mv):
    """The drivers' own skew (ps) at p0 p4 p8, e8 and e4 as benches/spdet_offset.py defines them, from the median
    delay source -> phase over SD_SKEW_EDGES of each direction: one edge's measure was off by up to 0.8 ps, and not
    the same edge in two runs of one deck (tt, 2026-12-21)."""
    dl = {}
    for k in (0, 4, 8):
        try:
            dl[k] = 0.5 * sum(float(np.median([mv[f"dl{k}{e}{n}"] for n in SD_SKEW_EDGES])) for e in 'rf')
        except KeyError as x:
            sys.exit(f"model: the driver delay measure {x} of the spdet avg deck failed (see spdet_avg.log)")
    return (dl[8] - dl[0]) * 1e12, (dl[4] - 0.5 * (dl[0] + dl[8])) * 1e12


def first_edge_after(t0, base):
    """The first edge (rising at k T + base, falling T/2 later) of a phase at or after t0."""
    k = np.ceil((t0 - base) / (T / 2) - 1e-9)
    return base + k * T / 2


def period_stats(t, v, edges):
    """Means of the piecewise-linear v(t) over [edges[i], edges[i+1]] (exact trapezoid) and v at the edges."""
    cum = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    ci = np.interp(edges, t, cum)
    return np.diff(ci) / np.diff(edges), np.interp(edges, t, v)


def ladder_poles(k1, k12, k2):
    """Time constants (s, slow first) of dm/dt = k1 (u - m) - k12 (m - y), dy/dt = k2 (m - y)."""
    lam = np.linalg.eigvals(np.array([[-(k1 + k12), k12], [k2, -k2]]))
    tau = sorted((-1.0 / np.real(lam)).tolist(), reverse=True)
    return tau[0], tau[1]


def fit_spdet_avg(t, X, M, Y, segs):
    """t: times; X, M, Y: per averager the waveforms of x, m, y. segs: [(t_from, t_to)] of constant drive.
    Returns the ladder's rates (k1, k12, k2: 1 / (R1C1 / (1 - S)), 1 / R2C1, 1 / R2C2), S, u[averager][segment]
    (V) and the rms of the three regressions (V/s, V/s, V)."""
    edges = np.arange(SD_SKIP, int(round(SD_TEND / T)) + 1) * T
    rows_m, rhs_m, rows_y, rhs_y = [], [], [], []
    xr_rows, xr_rhs = [], []
    nseg = len(segs)
    for j in range(3):
        xm, _ = period_stats(t, X[j], edges)
        mm, me = period_stats(t, M[j], edges)
        ym, ye = period_stats(t, Y[j], edges)
        for i in range(len(edges) - 1):
            a, b = edges[i], edges[i + 1]
            seg = [s for s, (sa, sb) in enumerate(segs) if sa <= a and b <= sb]
            # a change of chop kicks the nodes (its switches' charge), so a period that holds one is left out
            if not seg:
                continue
            rows_m.append([xm[i] - mm[i], -(mm[i] - ym[i])])
            rhs_m.append((me[i + 1] - me[i]) / T)
            rows_y.append([mm[i] - ym[i]])
            rhs_y.append((ye[i + 1] - ye[i]) / T)
            r = np.zeros(3 * nseg + 1)
            r[j * nseg + seg[0]] = 1.0
            r[-1] = mm[i]
            xr_rows.append(r)
            xr_rhs.append(xm[i])
    am, bm_ = np.array(rows_m), np.array(rhs_m)
    (k1_0, k12), *_ = np.linalg.lstsq(am, bm_, rcond=None)
    ay, by = np.array(rows_y), np.array(rhs_y)
    (k2,), *_ = np.linalg.lstsq(ay, by, rcond=None)
    ax, bx = np.array(xr_rows), np.array(xr_rhs)
    cx, *_ = np.linalg.lstsq(ax, bx, rcond=None)
    S = float(cx[-1])
    u = (cx[:-1] / (1 - S)).reshape(3, nseg)
    rms = (float(np.sqrt(np.mean((am @ [k1_0, k12] - bm_) ** 2))), float(np.sqrt(np.mean((ay @ [k2] - by) ** 2))),
           float(np.sqrt(np.mean((ax @ cx - bx) ** 2))))
    return float(k1_0 * (1 - S)), float(k12), float(k2), S, u, rms


def measure_spdet_avg(d, hdr, net, vdd):
    dat = os.path.join(d, 'spdet_avg.dat')
    mv = meas_values(ngspice(d, 'spdet_avg', spdet_avg_deck(hdr, net, vdd, dat)))
    sk8, sk4 = spdet_skews(mv)
    w = np.loadtxt(dat)
    t = w[:, 0]
    X, M, Y = ([w[:, 1 + 2 * (3 * j + q)] for j in range(3)] for q in range(3))
    # segments of constant drive: chop 1 nominal, chop 0 nominal, chop 0 with e8 (p8's first moved edge on)
    t_up = first_edge_after(SD_T_UP, 2 * T / 3)
    segs = [(0.0, SD_T_CHOP), (SD_T_CHOP + T, t_up), (t_up + T, SD_TEND)]
    k1, k12, k2, S, u, rms = fit_spdet_avg(t, X, M, Y, segs)
    if not (k1 > 0 and k12 > 0 and k2 > 0 and 0 <= S < 0.5):
        sys.exit(f"model: the spdet averagers' fit is not physical (1/k1 {1e9 / k1:.1f} ns, 1/k12 {1e9 / k12:.1f} ns, "
                 f"1/k2 {1e9 / k2:.1f} ns, S {S:.3f}; see spdet_avg.log)")
    ta, tb = ladder_poles(k1, k12, k2)
    # u[averager][segment]: the e8 step raises A48 (p4^p8 longer) and lowers A80 (p8^p0 shorter)
    g48 = (u[1][2] - u[1][1]) / SD_E
    g80 = (u[2][1] - u[2][2]) / SD_E
    G = 0.5 * (g48 + g80)
    if not (g48 > 0 and g80 > 0):
        sys.exit(f"model: the spdet averagers' gain has the wrong sign (A48 {g48 * 1e3:.3f}, A80 {g80 * 1e3:.3f} "
                 "mV/ps; see spdet_avg.log)")
    d0 = {(s, c): so.d_of(s, *(u[j][1 - c] for j in range(3))) for s, c in SD_STATES}
    return {'tau_a': ta, 'tau_b': tb, 'k': (k1, k12, k2), 'S': S, 'u': u, 'rms': rms, 'G': G, 'g48': g48,
            'g80': g80, 'g04': (u[0][2] - u[0][1]) / SD_E, 'd0': d0, 'skew8': sk8, 'skew4': sk4}


def cmp_plan(states, level):
    """Targets of the comparator's inputs: a list of (t, x0, x1) corners (A04 = L + x1, A48 = L + x0 - x1,
    A80 = L - x0, so sel 0 sees D = -3 x0 and sel 1 D = 2 x1 - x0), and per state (s, c, t_from, t_to).
    states: (s, c, centre, half width) of D; the sweeps alternate in direction."""
    def x_of(s, dv):
        return (-dv / 3, 0.0) if s == 0 else (0.0, dv / 2)
    pts, spans, t, direction = [], [], SD_CMP_T0, 1
    prev_s = None
    for s, c, dc, w in states:
        a, b = (dc - w, dc + w) if direction > 0 else (dc + w, dc - w)
        x_a, x_b = x_of(s, a), x_of(s, b)
        if not pts:
            pts.append((0.0,) + x_a)
            pts.append((t,) + x_a)
        elif s != prev_s:
            t += SD_CMP_GAP
            pts.append((t,) + x_a)
        dur = SD_CMP_N * so.STROBE
        spans.append((s, c, t, t + dur))
        t += dur
        pts.append((t,) + x_b)
        direction, prev_s = -direction, s
    return pts, spans, level


def spdet_cmp_deck(hdr, net, vdd, states, level, dat):
    pts, spans, L = cmp_plan(states, level)
    tend = spans[-1][3] + 2e-9

    def src(f):
        # the source runs ahead of the comparator's input by SD_RC2 on each ramp (m = y + RC dy/dt), 100 ps corners
        out = [(0.0, f(pts[0]))]
        for (ta, *xa), (tb, *xb) in zip(pts[:-1], pts[1:]):
            ya, yb = f((ta, *xa)), f((tb, *xb))
            ahead = SD_RC2 * (yb - ya) / (tb - ta)
            out += [(ta + 100e-12, ya + ahead), (tb, yb + ahead)]
        out.append((tb + 100e-12, yb))
        out.append((tend, yb))
        return ' '.join(f'{tt:.5e} {v:.6f}' for tt, v in out)
    f04 = lambda p: L + p[2]
    f48 = lambda p: L + p[1] - p[2]
    f80 = lambda p: L - p[1]
    sel = [(0.0, spans[0][0])] + [(sp[2] - 3e-9, sp[0]) for sp in spans[1:]]
    chop = [(0.0, spans[0][1])] + [(sp[2] - 3e-9, sp[1]) for sp in spans[1:]]
    clk = [(0.0, 0)]
    for _, _, a, b in spans:
        tt = a
        while tt + so.STROBE <= b + 1e-12:
            clk += [(tt, 1), (tt + so.STROBE / 2, 0)]
            tt += so.STROBE
    ic = ' '.join(f'v(y{k})={f(pts[0]):.6f}' for k, f in (('04', f04), ('48', f48), ('80', f80)))
    L_ = ["* model: spdet's comparator (scmp) alone, its inputs behind an averager's output stage, slow ramps",
          f".include {hdr}", f".include {net}", so.DRIVERS, f"Vdd vdd 0 {vdd}", f"Vds vds 0 {vdd}"]
    for k, f in (('04', f04), ('48', f48), ('80', f80)):
        L_ += [f"vm{k} m{k} 0 PWL({src(f)})",
               f"* avg's R2 and C2 (cells/avg.sch) and 12 fF of wire to the comparator (spice/spdet.spice)",
               f"xr{k} y{k} m{k} 0 sky130_fd_pr__res_xhigh_po W=1 L=7.5 mult=1 m=1",
               f"xc{k} y{k} 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1",
               f"cw{k} y{k} 0 12f"]
    L_ += ["* bias: biasgen, ib2 to the comparator; the other outputs drawn from vdd",
           "xb vdd ib1 ib2 ib3 ib4 vdd 0 biasgen", "rb1 ib1 vdd 1e5", "rb3 ib3 vdd 1e5", "rb4 ib4 vdd 1e5",
           f"vclk sclk 0 PWL({so.step_pwl(vdd, clk, tend)})",
           f"vsel ssel 0 PWL({so.step_pwl(vdd, sel, tend)})",
           f"vchop schop 0 PWL({so.step_pwl(vdd, chop, tend)})",
           f"ven sen 0 {vdd}",
           "xdc sclk cclk vdd 0 drv", "xds ssel csel vdd 0 drv", "xdh schop cchop vdd 0 drv", "xde sen cen vdd 0 drv",
           "* wire loads of spice/spdet.spice: strobe, select, chop, enable 12 fF, cmp to the logic 24 fF",
           "cw_clk cclk 0 12f", "cw_sel csel 0 12f", "cw_chop cchop 0 12f", "cw_en cen 0 12f", "cw_cmp cmp 0 24f",
           "xcmp y04 y48 y80 csel cchop cclk cen ib2 cmp vds 0 scmp",
           "xl cmp vdd 0 lin",
           f".ic {ic}", noopiter(SD_OPTIONS), f".tran 1n {tend:.4e}",
           ".control", "set num_threads=1", "run", f"wrdata {dat} v(y04) v(y48) v(y80) v(cmp)", ".endc", ".end"]
    return "\n".join(L_) + "\n", spans


def measure_spdet_cmp(d, hdr, net, vdd, level):
    """Vos (V of D) per (sel, chop), the decisions out of order, and the reruns of each state."""
    def sweep(states, tag):
        dat = os.path.join(d, f'spdet_cmp{tag}.dat')
        text, spans = spdet_cmp_deck(hdr, net, vdd, states, level, dat)
        ngspice(d, f'spdet_cmp{tag}', text)
        w = np.loadtxt(dat)
        t, a04, a48, a80, q = w[:, 0], w[:, 1], w[:, 3], w[:, 5], w[:, 7] / vdd
        return [so.sweep_pts(t, so.d_of(s, a04, a48, a80), q, a, b) for s, c, a, b in spans]
    out = {}
    res = sweep([(s, c, 0.0, SD_CMP_W) for s, c in SD_STATES], '')
    for (s, c), pts in zip(SD_STATES, res):
        vos, errs, span, side = so.threshold(pts, c)
        tries = 0
        while vos is None:
            tries += 1
            if tries > SD_CMP_RERUNS:
                sys.exit(f"model: spdet comparator, sel {s} chop {c}: no threshold within {tries - 1} moved sweeps, "
                         f"the last over D = {span[0] * 1e3:.1f}..{span[1] * 1e3:.1f} mV")
            width = span[1] - span[0]
            centre = span[0] - 0.4 * width if side < 0 else span[1] + 0.4 * width
            pts = sweep([(s, c, centre, SD_CMP_W * 2)], f'_s{s}c{c}_{tries}')[0]
            vos, errs, span, side = so.threshold(pts, c)
        out[(s, c)] = (vos, errs, tries)
    return out


def measure_spdet(d, hdr, net, vdd):
    """The detector's model parameters at the corner: {'lvl': G over the ideal 2 vdd / T, 'tau1', 'tau2' (s),
    'off': {(sel, chop): ps}} and the measured data."""
    spdet_netlist_check(net)
    a = measure_spdet_avg(d, hdr, net, vdd)
    level = float(np.mean(a['u'][:, 1]))          # the averagers' level at nominal spacing, chop 0
    c = measure_spdet_cmp(d, hdr, net, vdd, level)
    G = a['G']
    off = spdet_offsets(G, a['d0'], {k: v[0] for k, v in c.items()}, a['skew8'], a['skew4'])
    ideal = 2 * vdd / (T * 1e12)
    return {'lvl': G / ideal, 'tau1': a['tau_a'], 'tau2': a['tau_b'], 'off': off}, {'avg': a, 'cmp': c, 'G': G}


def spdet_netlist_check(net):
    """Stop the bench when the netlist lacks the detector's cells (the bench's cell list in signoff/tripler.toml)."""
    have = set(re.findall(r'^\s*\.subckt\s+(\S+)', open(net).read(), re.I | re.M))
    missing = [c for c in ('avg', 'scmp', 'biasgen') if c not in have]
    if missing:
        sys.exit(f"model: the netlist has no {', '.join(missing)}: the bench's cell list in signoff/tripler.toml must "
                 "hold them for the spdet decks")


def spdet_offsets(G, d0, vos, skew8, skew4):
    """Offset (ps of true spacing error where the decision flips) per (sel, chop): skew_s + (Vos - D0) / g_s, with
    G the averagers' gain (V/ps), d0 and vos per (sel, chop) in V of D."""
    g = {0: -3 * G, 1: 2 * G}
    sk = {0: skew8, 1: skew4}
    return {(s, ch): sk[s] + (vos[(s, ch)] - d0[(s, ch)]) / g[s] for s, ch in SD_STATES}


def spdet_lines(sp, m):
    """The detector's fitted parameters as `name = number` lines, their source in comments."""
    a, c = m['avg'], m['cmp']
    k1, k12, k2 = a['k']
    L = [f"# spdet (block spdet: avg x3, scmp, biasgen; model bench, decks spdet_avg and spdet_cmp): R1C1/(1-S) "
         f"{1e9 / k1:.1f} ns, R2C1 {1e9 / k12:.1f} ns, R2C2 {1e9 / k2:.1f} ns, XOR on-resistance share S {a['S']:.4f} "
         f"(rms {a['rms'][0] * 1e-3:.3f}, {a['rms'][1] * 1e-3:.3f} mV/us, {a['rms'][2] * 1e6:.0f} uV): poles "
         f"{sp['tau1'] * 1e9:.2f} and {sp['tau2'] * 1e9:.2f} ns",
         "#   settled levels A04 A48 A80 (V): " + "; ".join(
             f"{name} " + " ".join(f"{x:.4f}" for x in a['u'][:, i])
             for i, name in enumerate(('nominal chop 1', 'nominal chop 0', f'e8 +{SD_E:.0f} ps chop 0'))),
         f"#   gain A48 {a['g48'] * 1e3:.4f}, A80 {a['g80'] * 1e3:.4f} mV/ps (A04 {a['g04'] * 1e3:+.4f} from e8), "
         f"ideal 2 vdd / T {m['G'] / sp['lvl'] * 1e3:.4f}; drivers' skew e8 {a['skew8']:.2f}, e4 {a['skew4']:.2f} ps",
         "#   averagers' own offset D0 (mV of D): " + ", ".join(
             f"sel {s} chop {ch} {a['d0'][(s, ch)] * 1e3:+.3f}" for s, ch in SD_STATES),
         "#   comparator threshold Vos (mV of D; decisions out of order, reruns): " + ", ".join(
             f"sel {s} chop {ch} {c[(s, ch)][0] * 1e3:+.3f} ({c[(s, ch)][1]}, {c[(s, ch)][2]})" for s, ch in SD_STATES),
         f"spdet_gain_mv_per_ps = {m['G'] * 1e3:.4f}",
         f"spdet_lvl = {sp['lvl']:.4f}",
         f"spdet_tau1_ns = {sp['tau1'] * 1e9:.2f}",
         f"spdet_tau2_ns = {sp['tau2'] * 1e9:.2f}"]
    for s, ch in SD_STATES:
        L.append(f"spdet_offset_sel{s}_chop{ch}_ps = {sp['off'][(s, ch)]:.3f}")
    for s in (0, 1):
        L.append(f"spdet_offset_sel{s}_ps = {0.5 * (sp['off'][(s, 0)] + sp['off'][(s, 1)]):.3f}")
    return "\n".join(L)


# ---------------------------------------------------------------------------------------------- main
def measure(d, hdr, net, vdd, cpu=None):
    """The block benches at the corner and the fit: the model's parameters, and the measured data for the log."""
    done = cpu.done if cpu else (lambda name: None)
    vpts, D, IS = measure_line(d, hdr, net, vdd)
    done('line')
    pv, slope, cap, err0 = measure_pump(d, hdr, net, vdd)
    done('pump')
    pid = measure_pi(d, hdr, net, vdd)
    done('pi')
    p = mf.fit(vdd, vpts, D, pv, slope, cap, pid, err0)
    return p, {'D': D, 'IS': IS, 'slope': slope, 'cap': cap, 'err0': err0, 'pid': pid}


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


class Decks:
    """CPU-seconds of the bench's decks (ngspice, openvaf and iverilog runs), by part, for the `# cpu_s` lines."""
    def __init__(self):
        self.parts, self.t = [], cpu_children()

    def done(self, name):
        t = cpu_children()
        self.parts.append((name, t - self.t))
        self.t = t

    def line(self):
        return "# CPU-s of the parts: " + ", ".join(f"{n} {c:.0f}" for n, c in self.parts)


def impulse(p, corner, band, d):
    """The model's tracking transfer's impulse response: model/step.py's per-period line delay change after a
    reference phase step of STEP_PS, over the step, run for N_IMPULSE periods."""
    n_after = mstep.N_AFTER
    mstep.N_AFTER = max(n_after, N_IMPULSE)
    try:
        res = mstep.step(p, corner, t_step=None, size=STEP_PS, band=band, workdir=d)
    except RuntimeError as e:
        sys.exit(f"model: {e}")
    finally:
        mstep.N_AFTER = n_after
    return res, np.asarray(res['dline'], float) / STEP_PS


def main():
    hdr, net, d = (os.path.realpath(env(n)) for n in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR'))
    vdd = float(env('SIGNOFF_VDD'))
    corner = os.environ.get('SIGNOFF_CORNER', '')
    os.makedirs(d, exist_ok=True)
    spdet_netlist_check(net)
    cpu = Decks()

    p, m = measure(d, hdr, net, vdd, cpu)
    # the spacing detector's gain, poles and offsets at the corner (spdet decks), for the cold start's detector
    sp, sm = measure_spdet(d, hdr, net, vdd)
    cpu.done('spdet')
    p['sd_lvl'], p['sd_tau1'], p['sd_tau2'] = sp['lvl'], sp['tau1'], sp['tau2']
    p['sd_off'] = [sp['off'][k] for k in SD_STATES]
    print(mf.describe(p, m['D'], m['IS'], m['slope'], m['cap'], m['err0'], m['pid']))
    print(spdet_lines(sp, sm))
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
    beta = beta_lock[band][1]
    # the loop's gain per cycle at the lock point, 12 dD/dv q / C, and the -3 dB point of the first-order loop on it
    print(f"beta = {beta:.4f}")
    print(f"bw_first_order_mhz = {mf.bw_mhz(beta, 1 / T):.3f}")

    # the bias lag at the lock point (lag bench), then the model's own step response with it
    ta, tb, rms, dstep = measure_lag(d, hdr, net, vdd, band, beta_lock[band][0])
    cpu.done('lag')
    p['taua'], p['taub'] = ta, tb
    print(f"# lag (bench lag: benches/bands.cir circuit, band {band}, vctrl {beta_lock[band][0]:.3f} V + "
          f"{LAG_DV * 1e3:.0f} mV): two lags {ta * 1e9:.2f} and {tb * 1e9:.2f} ns, fit rms {rms * 1e12:.2f} ps, "
          f"line delay step {dstep * 1e12:.2f} ps")
    print(f"lag_taua_ns = {ta * 1e9:.2f}")
    print(f"lag_taub_ns = {tb * 1e9:.2f}")
    # the fitted parameters, for reading the run (the bench itself reads nothing back)
    with open(os.path.join(d, 'params.json'), 'w') as f:
        json.dump(p, f, indent=1)
    res, h = impulse(p, corner, band, d)
    cpu.done('step')
    print(f"# model step ({corner}, band {band}): reference period +{STEP_PS:.0f} ps for one cycle from lock; "
          "tap0-to-tap12 delay change per edge (ps): " + " ".join(f"{x:.3f}" for x in res['dline'][:12]))
    print(f"step_peak_ps = {float(np.max(np.abs(res['dline']))):.3f}")
    # bw_mhz: the -3 dB point of the DTFT of that response read as the tracking transfer's impulse response
    try:
        bw, h0, tail, cut, resid = mf.bw_from_impulse(h, 1 / T, tail_max=TAIL_MAX, decay=DECAY)
    except ValueError as e:
        sys.exit(f"model: the step response gives no bandwidth: {e}")
    hk = h[:cut] - resid
    r, _ = mf.impulse_tail(hk)
    print(f"# tracking transfer: DTFT of the step's first {cut} of {len(h)} periods over {STEP_PS:.0f} ps, less the "
          f"level its last 16 end on ({resid * STEP_PS:.2e} ps, {resid / float(np.max(np.abs(h))):.1e} of the peak), "
          f"cut where 8 periods stay under {DECAY:.0e} of the peak; |H| at low frequency {h0:.5f}; the last periods "
          f"fall {r:.3f} a period and the tail dropped after them is at most {tail:.1e} of |H(0)|; the peak of |H| is "
          f"{float(np.max(np.abs(mf.h_impulse(hk, np.linspace(0, np.pi, 2001))))) / h0:.4f} of |H(0)|")
    print(f"bw_mhz = {bw:.3f}")

    # cold start with the controller's RTL: the band its search picks and the start time at 160, 200 and 250 MHz
    try:
        mstart.compile_rtl(d)
        # the Verilog-A models once for the three starts
        os.makedirs(os.path.join(d, 'start_va'), exist_ok=True)
        osdi = mstep.compile_va(os.path.join(d, 'start_va'))
    except (FileNotFoundError, RuntimeError) as e:
        sys.exit(f"model: {e}")
    times = []
    for f in FREFS:
        try:
            r = mstart.start(p, corner, f, d, tstop=START_STOP, wave=(f == WAVE_FREF), osdi=osdi)
        except RuntimeError as e:
            sys.exit(f"model: {e}")
        cpu.done(f'start_{f / 1e6:.0f}')
        ph = lambda x: 'never' if x is None else f"{x:.3f} us"
        print(f"# start at {f / 1e6:.0f} MHz: PFD enabled {ph(r['acq_us'])} in band {r['band_acq']} (the search's rule "
              f"on the fitted line: band {mf.search_band(p, 1 / f)}), trim from {ph(r['trim_us'])}, lock "
              f"{ph(r['start_us'])} after reset; at the end band {r['band']}, codes {r['codes']}, vctrl "
              f"{r['vctrl']:.3f} V, D {r['d_ps']:.1f} ps, lol {r['lol']}")
        if r['band_acq'] is None:
            sys.exit(f"model: the PFD was never enabled at {f / 1e6:.0f} MHz (see {d}/start_{f / 1e6:.0f}/start.log)")
        print(f"search_band_{f / 1e6:.0f} = {r['band_acq']}")
        if r['start_us'] is None:
            sys.exit(f"model: no lock within {START_STOP * 1e6:.0f} us at {f / 1e6:.0f} MHz "
                     f"(see {d}/start_{f / 1e6:.0f}/start.log)")
        print(f"start_us_{f / 1e6:.0f} = {r['start_us']:.3f}")
        times.append(r['start_us'])
    print(f"start_us = {max(times):.3f}")
    print(cpu.line())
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


def spdet_main():
    """Bench spdetfit: the detector's decks of the model bench alone, and the parameters they give the model."""
    hdr, net, d = (os.path.realpath(env(n)) for n in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR'))
    vdd = float(env('SIGNOFF_VDD'))
    os.makedirs(d, exist_ok=True)
    sp, m = measure_spdet(d, hdr, net, vdd)
    print(spdet_lines(sp, m))
    report_cpu()


def report_cpu():
    t = os.times()
    print(f"# cpu_s: {t.user + t.system + t.children_user + t.children_system:.0f}")


if __name__ == '__main__':
    {'kdl': kdl_main, 'spdet': spdet_main}.get(sys.argv[1] if len(sys.argv) > 1 else '', main)()
