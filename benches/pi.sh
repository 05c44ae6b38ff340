#!/bin/bash
# pi.sh: delay of the pi (capacitor-DAC delay trim) against code (16 codes) at the corners and reference
# frequencies given (bench pitrim); with the argument phases, the duty of the phases p0, p4, p8 in the line
# (bench phases, below).
# Usage: benches/pi.sh [corner ...]   (default: $SIGNOFF_CORNER, else tt ss ff);  benches/pi.sh phases;
# benches/pi.sh duty_range (bench duty_range: the phases bench cut short at 160 and 250 MHz, below)
# (PHASE_FREQ: reference in MHz, default 200; PHASE_BAND: the band, default the search rule's; PHASE_DUTIES:
# reference duties in %, default "49 50 51"), e.g. PHASE_FREQ=250 signoff sim signoff/tripler.toml phases --corner ss
# Needs: SIGNOFF_NETLIST (a file with the pi .subckt; default build/cells/pi.spice) and SIGNOFF_HEADER, the
# corner header that signoff writes: run it as `signoff sim signoff/tripler.toml pitrim --corner tt`.
# PI_CL: load on y (default 15f: one xor3 input). PI_FREQS: tap frequencies in MHz (default 200 250).
# Prints name = value lines (ps, %, uW); exits non-zero if ngspice or a measure fails.
set -e
ROOT=${ROOT:-$(cd "$(dirname "$0")/.." && pwd)}
NETLIST=$(realpath "${SIGNOFF_NETLIST:-$ROOT/build/cells/pi.spice}")
RUN=${SIGNOFF_DIR:?run through signoff sim, which sets SIGNOFF_DIR}; mkdir -p "$RUN"; RUN=$(realpath "$RUN")
# ---- phases: the duty of p0, p4, p8 (bench phases: bash benches/pi.sh phases)
# The line (spice/line.spice) with every tap's real load as at the top (pi0, pi4, pi8 at code 8 on taps 0/2,
# 4/6, 8/10, the dpi replica on the other taps, a dpfd and a loaded tbuf on every tap), xor3 and the resting
# spacing detector (spice/spdet.spice) on p0, p4, p8 as at the top, and obuf into 170 fF. The reference
# (PHASE_FREQ MHz, default 200) reaches ibuf through 50 ohm with 100 ps edges at duty 49, 50 and 51 %. The band is PHASE_BAND, else the one the controller's search picks on this line
# (MSB first, a trial band kept when 12 D(V_hi) < 6T/7, V_hi = 0.739 vdd, the pump's hold clamp); vctrl is set
# to its lock point (D = T/12) by a secant search on short runs. Prints per reference duty R: the duty of
# ibuf's output, taps 0, 1, 4, 8 and p0, p4, p8 against the ideal (R for ibuf and tap 1, 100 - R for the
# inverted taps and phases), what d0, a line stage, pi 0 and each stage of pi 0 (I1A: tap 0 -> n1a, I2A: ->
# n2, I3: -> n3, I4: -> y) add to the duty (fall minus rise delay), the three output cycles' duty, and the
# largest phase error over R (phase_duty_err_max_pct), all in % of T.
# With the argument duty_range (bench duty_range, row duty_range): the same line at its lock point at 160 and 250 MHz
# (480 and 750 MHz out; DUTY_FREQS), reference duty 49 and 51 %, in one run: the band search and the lock point
# (within 0.1 ps a stage) on runs that stop at the edge they decide on, then one 8.75-period run a reference, 49 % for
# 5 periods and 51 % after, the output read in its 5th and 8th periods; prints the three output cycles per reference
# and duty (out_cycle{k}_pct_F_R) and the cycle farthest from 50 % (duty_range_worst_pct, with duty_range_min_pct
# and duty_range_max_pct). Every run of the bench goes through one ngspice process (pipe mode).
# With the argument duty_cross (bench duty_cross, row duty_crossings): the same cut form at 200 MHz (600 MHz out),
# for the crossings of supply and temperature that the row sets with its own vdd and temp (the secant's second
# point and the second read nearer, below); prints the figures with the suffix _200 and the cycle farthest from
# 50 % as duty_cross_worst_pct.
if [ "${1:-}" = phases ] || [ "${1:-}" = duty_range ] || [ "${1:-}" = duty_cross ]; then
  : "${SIGNOFF_HEADER:?run through signoff sim}" "${SIGNOFF_NETLIST:?run through signoff sim}"
  HDR=$(realpath "$SIGNOFF_HEADER"); NET=$(realpath "$SIGNOFF_NETLIST")
  VDD=${SIGNOFF_VDD:-1.8}; BAND=${PHASE_BAND:--1}
  if [ "$1" = phases ]; then F=${PHASE_FREQ:-200}; DUT=${PHASE_DUTIES:-49 50 51}
  elif [ "$1" = duty_cross ]; then F=200; DUT="49 51"
  else F=${DUTY_FREQS:-160 250}; DUT="49 51"; fi
  python3 - "$1" "$RUN" "$HDR" "$NET" "$ROOT" "$VDD" "$BAND" "$F" "$DUT" <<'PY'
import sys, re, subprocess, resource
import numpy as np
mode, run, hdr, net, root, vdd, band0, freqs, duties = sys.argv[1:]
sys.path.insert(0, root)
from benches.top import KNOWN
duties = [int(x) for x in duties.split()]
vdd, band0, freqs = float(vdd), int(band0), [float(x) for x in freqs.split()]
short = mode in ('duty_range', 'duty_cross')
vth = vdd / 2
V_LO, V_HI = 0.19 * vdd, 0.739 * vdd     # the pump's clamps hlo and hold (architecture: cp)
# duty_range's cut runs: D from the reference's first (rising) edge, tap0's and tap12's first fall, as the loop
# bench's line deck reads it; the search reads tap12 up to 0.9 T after it (a kept band's 12 D is under 0.86 T; a
# later edge reads as too slow), the secant up to 2.6 T (the long end of a band reaches about 2 T at 250 MHz) and
# starts from the kept band's V_hi run; the output is read from the 5th period, as in bench phases (cycles read
# from the 4th period sat up to 0.09 % from the 5th's and the 5th 0.012 % from the 6th's: tt, 160 MHz, 49 %, a
# scratch run of this deck, 2026-12-22); its largest time step 15 ps against bench phases' 10 ps (every output
# cycle within 0.02 % of the 10 ps run's, 260 against 464 CPU-s; 25 ps moved them up to 0.19 %; tt, 2026-12-22)
T_SEARCH, T_SECANT, P_READ, P_RUN = (0.9, 2.6, 4, 5.75) if short else (None, None, 4, 7)
# duty_range runs both reference duties in one run a reference: the first duty for the first P_SWITCH periods, the
# second after them, read P_NEXT periods after the first's read (cycles 0.003-0.033 % from separate runs' at the
# same vctrl, and within 0.02 % from P_NEXT = 2: tt, 160 and 250 MHz, scratch runs of this deck, 2026-12-22); each
# delay run stops at tap12's first fall (ngspice's stop), its span the longest it may take
# duty_cross reads the second duty 2 periods after the first (its cycles within 0.02 % of P_NEXT = 3's and its CPU 15 %
# less with the secant start below: tt, 1.89 V, -40 C, 200 MHz, scratch runs of this deck, 2026-12-23)
P_SWITCH, P_NEXT = (5, 2) if mode == 'duty_cross' else (5, 3)
if short:
    P_RUN += P_NEXT
TMAX = '15p' if short else '10p'
# One ngspice for the whole bench (pipe mode, the kit's models read once with ngspice's skywaterpdk shortcut: about
# 7 CPU-s a start against 12, and a start a run cost more than the cut runs themselves): the circuit is written once
# and each run sets vctrl, the band and the reference (period, duty) by alter, runs its transient and writes its
# nodes; the reference is a PWL set by alter (100 ps edges, each period's duty its own). Against a deck of its own a
# run a start: D the same to 1e-14 s, output cycles within 0.002 % (tt, 160 MHz, scratch runs, 2026-12-22)
NODES = ["ref", "xln.n_in", "t0", "t1", "t4", "t8", "xpi0.n1a", "xpi0.n2", "xpi0.n3", "p0", "p4", "p8", "out", "t12"]
ng = None
def circuit():
    L = ["* phases: line, pis, xor3, obuf; band, vctrl and the reference set by alter before each run",
         f".include {hdr}", f".include {net}", f".include {root}/spice/line.spice",
         "Vdd vdd 0 {vdd}", "Vc vctrl 0 0.9", "Vb2 b2 0 0", "Vb1 b1 0 0", "Vb0 b0 0 0",
         "Ven en 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
         # through 50 ohm; the PWL is set before each run (ref_pwl)
         "Vref refs 0 pwl(0 0 1n 0)", "Rref refs ref 50",
         "Vis vdd is 0", "xbg en ibf nb2 nb3 nb4 vdd 0 biasgen", "Vb234 vdd nb2 0", "Rnb3 nb3 nb2 1", "Rnb4 nb4 nb2 1",
         "xlc vctrl ibf vbn vbp is vdd 0 lctl",
         "xln ref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 vbn vbp b2 b1 b0 vdd 0 line",
         "xpi0 t0 t2 hi lo lo lo p0 vdd 0 pi", "xpi4 t4 t6 hi lo lo lo p4 vdd 0 pi", "xpi8 t8 t10 hi lo lo lo p8 vdd 0 pi",
         "* pi outputs to xor3, about 15 um each as at the top: 2 fF", "cwp0 p0 0 2f", "cwp4 p4 0 2f", "cwp8 p8 0 2f",
         "xx p0 p4 p8 x3 vdd 0 xor3", "cwx3 x3 0 1f", "xo x3 out vdd 0 obuf", "cout out 0 170f",
         # the spacing detector on p0, p4, p8 as the top wires it, resting (spdet_en, chop, cmp_sel, cmp_clk low):
         # two averager inputs and 12 fF of wire on each phase (spice/spdet.spice); its bias from biasgen's nb2
         f".include {root}/spice/spdet.spice", "xsd p0 p4 p8 lo lo lo lo nb2 cmp vdd 0 spdet"]
    for k in (1, 3, 5, 7, 9, 11, 12):
        L.append(f"xdpi{k} t{k} vdd 0 dpi")
    for k in range(13):
        L += [f"xdpfd{k} t{k} vdd 0 dpfd", f"xtb{k} t{k} tbo{k} tbb{k} vdd 0 tbuf", f"ctbo{k} tbo{k} 0 4f", f"ctbb{k} tbb{k} 0 4f"]
    L += [".options method=trap klu", ".end"]
    open(f"{run}/phases.cir", "w").write("\n".join(L) + "\n")
def send(cmds, name):
    """Sends cmds to the ngspice process; returns its output up to the marker; stops on an error or an end."""
    global ng
    if ng is None:
        circuit()
        ng = subprocess.Popen(["ngspice", "-D", "skywaterpdk", "-p", "phases.cir"], cwd=run, text=True, bufsize=1,
                              stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        cmds = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"] + cmds
    mark = f"@@end {name}"
    try:
        ng.stdin.write("\n".join(cmds + [f"echo {mark}"]) + "\n")
        ng.stdin.flush()
    except BrokenPipeError:
        sys.exit(f"pi.sh phases: ngspice ended before run {name}, see {run}/{name}.log")
    out = []
    for line in ng.stdout:
        if line.strip() == mark:
            break
        out.append(line)
    else:
        open(f"{run}/{name}.log", "w").write("".join(out))
        sys.exit(f"pi.sh phases: ngspice ended in run {name}, see {run}/{name}.log")
    txt = "".join(out)
    open(f"{run}/{name}.log", "w").write(txt)
    for m in KNOWN.finditer(txt):        # the averagers' resistor-body message on the operating point (benches/top.py)
        print("# ngspice: " + " ".join(m.group(0).split()))
    if re.search(r"(?im)^(error|.*error:)", KNOWN.sub("", txt)):
        sys.exit(f"pi.sh phases: ngspice failed, see {run}/{name}.log")
    return txt
def ref_pwl(duties, tstop):
    """The reference from 0.5 ns: 100 ps edges, mid-edge to mid-edge high time duties[k] % of T in period k (the last
    for the periods after), as pulse(0 vdd 0.5n 100p 100p rd T - 100p T) for one duty."""
    pts, k = ["0 0"], 0
    while 0.5e-9 + k * T < tstop:
        t0, hi = 0.5e-9 + k * T, duties[min(k, len(duties) - 1)] / 100 * T
        pts += [f"{t0:.5e} 0", f"{t0 + 100e-12:.5e} {vdd}", f"{t0 + hi:.5e} {vdd}", f"{t0 + hi + 100e-12:.5e} 0"]
        k += 1
    return " ".join(pts)
def deck(vc, duties, tstop, nodes, name, until_t12=False):
    """One run: vctrl vc, the band, the reference (ref_pwl) up to tstop, or up to tap12's first fall (until_t12)."""
    bits = [vdd * ((band >> k) & 1) for k in (2, 1, 0)]
    send([f"echo run {name}: band {band}, vctrl {vc:.5f}, reference duty {duties} %, {T * 1e9:.3f} ns period",
          f"alter vc dc = {vc:.6f}", f"alter vb2 dc = {bits[0]}", f"alter vb1 dc = {bits[1]}",
          f"alter vb0 dc = {bits[2]}", f"alter @vref[pwl] = [ {ref_pwl(duties, tstop)} ]", "delete all",
          "save " + " ".join(f"v({n})" for n in NODES)]
         + (["stop when v(t12) < {:.3f}".format(vth)] if until_t12 else [])
         + [f"tran 5p {tstop:.4e} 0 {TMAX}", f"wrdata {name}.dat " + " ".join(f"v({n})" for n in nodes), "destroy all"],
         name)
    rows = [l.split() for l in open(f"{run}/{name}.dat")]
    hdrs, data = rows[0], [[float(x) for x in r] for r in rows[1:]]
    return {n: [(r[0], r[i + 1]) for r in data] for i, n in enumerate(nodes)}
def cross(w, rising):
    out = []
    for (t0, v0), (t1, v1) in zip(w, w[1:]):
        if (v0 < vth <= v1) if rising else (v0 >= vth > v1):
            out.append(t0 + (vth - v0) * (t1 - t0) / (v1 - v0))
    return out
def delay(vc, name, span=None):
    """D from tap0's first rise to tap12's first rise; with span (duty_range) from their first falls, the run
    ending span T after 1 ns, inf when tap12 has not fallen by then"""
    w = deck(vc, [50], (1e-9 + span * T) if span else 1.5 * T + 16e-9, ["t0", "t12"], name, until_t12=bool(span))
    a, b = cross(w["t0"], not span), cross(w["t12"], not span)
    if not a:
        sys.exit(f"pi.sh phases: tap0 has no edge at vctrl {vc}")
    if not b:
        if span:
            return float('inf')
        sys.exit(f"pi.sh phases: no edge at vctrl {vc}")
    return (b[0] - a[0]) / 12
cycles = []                              # duty_range: (duty %, reference MHz, reference duty, cycle)
worst, worst_out = 0.0, 0.0
for f in freqs:
    T = 1e-6 / f
    band = band0
    sfx = f"_{f:.0f}" if short else ""    # duty_range names each figure after its reference
    d_hi = None                          # the kept band's D at V_hi: duty_range's first secant point
    if band < 0:                         # the controller's search: MSB first, 12 D(V_hi) < 6T/7 keeps a bit
        for bit in (4, 2, 1):
            band = max(band, 0) + bit
            d = delay(V_HI, f"band{band}{sfx}", T_SEARCH)
            keep = 12 * d < 6 * T / 7
            if keep:
                d_hi = d
            print(f"# search at {f:.0f} MHz: band {band} at V_hi {V_HI:.3f} V: 12 D = "
                  + (f"{12 * d / T:.3f} T" if d < float('inf') else f"> {T_SEARCH:.1f} T")
                  + f", {'kept' if keep else 'dropped'}")
            if not keep:
                band -= bit
    print(f"# reference {f:.0f} MHz, band {band}")
    print(f"band{sfx} = {band}")
    target = T / 12
    if short and d_hi is not None:
        # duty_cross's second point 0.35 V under V_hi, nearer the lock points (0.72-1.06 V at 200 MHz over the crossings)
        # than 0.55 V, whose run is the longest of the secant's
        v2 = max(V_LO, V_HI - 0.35) if mode == 'duty_cross' else 0.55
        pts = [(V_HI, d_hi), (v2, delay(v2, f"search0{sfx}", T_SECANT))]
    else:
        pts = [(v, delay(v, f"search{i}{sfx}", T_SECANT)) for i, v in enumerate((0.55, 1.15))]
    if not all(d < float('inf') for _, d in pts):
        sys.exit(f"pi.sh phases: tap12 has no edge within {T_SECANT} T at a secant start point ({f:.0f} MHz)")
    for it in range(3):                  # secant on 1/D (about linear in vctrl)
        (va, da), (vb, db) = pts[-2], pts[-1]
        v = va + (1 / target - 1 / da) * (vb - va) / (1 / db - 1 / da)
        if short and len(pts) >= 3:      # duty_range: a parabola in 1/D through the last three points, its root
            c = np.polyfit([x for x, _ in pts[-3:]], [1 / y for _, y in pts[-3:]], 2) - [0, 0, 1 / target]
            roots = [r.real for r in np.roots(c) if abs(r.imag) < 1e-9 and V_LO <= r.real <= V_HI]
            if roots:                    # nearest the secant's point
                v = min(roots, key=lambda r: abs(r - v))
        if not V_LO <= v <= V_HI:
            sys.exit(f"pi.sh phases: band {band} does not reach {target * 1e12:.1f} ps inside V_lo..V_hi "
                     f"{V_LO:.3f}..{V_HI:.3f} V (vctrl {v:.3f})")
        pts.append((v, delay(v, f"search{it + 2}{sfx}", T_SECANT)))
        if not pts[-1][1] < float('inf'):
            sys.exit(f"pi.sh phases: tap12 has no edge within {T_SECANT} T at vctrl {v:.4f} ({f:.0f} MHz)")
        if abs(pts[-1][1] - target) < (0.1e-12 if short else 0.5e-12):   # duty_range: 0.1 ps a stage, 1.2 ps of T
            break
    vc, dl = pts[-1]
    print(f"# band {band}: lock point vctrl = {vc:.4f} V, D = {dl * 1e12:.2f} ps (T/12 = {target * 1e12:.2f} ps)")
    print(f"lock_vctrl{sfx} = {vc:.4f}")
    nodes = ["ref", "xln.n_in", "t0", "t1", "t4", "t8", "xpi0.n1a", "xpi0.n2", "xpi0.n3", "p0", "p4", "p8", "out"]
    if short:                            # both duties in one run (P_SWITCH, P_NEXT)
        w = deck(vc, [duties[0]] * P_SWITCH + [duties[1]], P_RUN * T, nodes, f"duty{sfx}")
    for i, rd in enumerate(duties):
        p_read = P_READ + (P_NEXT * i if short else 0)
        if not short:
            w = deck(vc, [rd], P_RUN * T, nodes, f"duty{rd}{sfx}")
        res = {}
        for n in nodes[:-1]:
            r, fl = cross(w[n], True), cross(w[n], False)
            r = [x for x in r if x > p_read * T]   # a full period after tap 12 settles
            if not r:
                sys.exit(f"pi.sh phases: no rising edge on {n} at duty {rd}")
            nf = [x for x in fl if x > r[0]]
            if not nf:
                sys.exit(f"pi.sh phases: no falling edge on {n} at duty {rd}")
            res[n] = (nf[0] - r[0]) / T * 100
        ideal = {"ref": rd, "xln.n_in": rd, "t1": rd}
        for n in ("t0", "t4", "t8", "p0", "p4", "p8"):
            ideal[n] = 100 - rd
        names = {"ref": "ref", "xln.n_in": "ibuf", "t0": "tap0", "t1": "tap1", "t4": "tap4", "t8": "tap8", "p0": "p0",
                 "p4": "p4", "p8": "p8"}
        for n in names:
            e = res[n] - ideal[n]
            print(f"{names[n]}_duty_err_pct_{rd}{sfx} = {e:.3f}")
            if n in ("p0", "p4", "p8"):
                worst = max(worst, abs(e))
                print(f"{n}_duty_pct_{rd}{sfx} = {res[n]:.3f}")
        for k in (0, 4, 8):              # what the pi adds to its tap's duty
            print(f"pi{k}_duty_add_pct_{rd}{sfx} = {res[f'p{k}'] - res[f't{k}']:.3f}")
        chain = ["t0", "xpi0.n1a", "xpi0.n2", "xpi0.n3", "p0"]
        for st, (a, b) in zip(("i1", "i2", "i3", "i4"), zip(chain, chain[1:])):   # each inverter of pi 0
            print(f"pi0_{st}_duty_add_pct_{rd}{sfx} = {res[b] - (100 - res[a]):.3f}")
        # what d0 (on ibuf's sharp edge) and d1 (on a tap's edge) add to the duty (fall minus rise delay)
        print(f"d0_duty_add_pct_{rd}{sfx} = {res['t0'] - ideal['t0'] + res['xln.n_in'] - ideal['xln.n_in']:.3f}")
        print(f"stage_duty_add_pct_{rd}{sfx} = {res['t1'] - ideal['t1'] + res['t0'] - ideal['t0']:.3f}")
        r, fl = cross(w["out"], True), cross(w["out"], False)
        r = [x for x in r if x > p_read * T][:3]
        cyc = []
        for x in r:
            nf = [y for y in fl if y > x]
            if nf:
                cyc.append((nf[0] - x) / (T / 3) * 100)
        if len(cyc) != 3:
            sys.exit(f"pi.sh phases: {len(cyc)} of 3 output cycles at duty {rd}, {f:.0f} MHz")
        print(f"# reference {f:.0f} MHz, duty {rd} %: output cycles " + " ".join(f"{c:.2f}" for c in cyc) + " %")
        for k, c in enumerate(cyc):
            print(f"out_cycle{k}_pct_{rd}{sfx} = {c:.3f}")
            cycles.append((c, f, rd, k))
        wo = max(abs(c - 50) for c in cyc)
        print(f"out_duty_dev_pct_{rd}{sfx} = {wo:.3f}")
        worst_out = max(worst_out, wo)
print(f"phase_duty_err_max_pct = {worst:.3f}")
print(f"out_duty_dev_max_pct = {worst_out:.3f}")
if short:
    c, f, rd, k = max(cycles, key=lambda x: abs(x[0] - 50))
    print(f"# worst output cycle: {c:.3f} % (cycle {k}, {f:.0f} MHz reference, duty {rd} %)")
    print(f"{mode}_worst_pct = {c:.3f}")
    print(f"{mode}_min_pct = {min(x[0] for x in cycles):.3f}")
    print(f"{mode}_max_pct = {max(x[0] for x in cycles):.3f}")
if ng is not None:                       # the process's CPU counts once it has ended
    ng.stdin.write("quit\n")
    ng.stdin.close()
    if ng.wait(timeout=60) != 0:
        sys.exit(f"pi.sh phases: ngspice ended with {ng.returncode} at quit")
ru = resource.getrusage(resource.RUSAGE_CHILDREN)
print(f"# cpu_s: {ru.ru_utime + ru.ru_stime:.0f}")
PY
  exit $?
fi
CORNERS=${*:-${SIGNOFF_CORNER:-tt ss ff}}
FREQS=${PI_FREQS:-200 250}
for c in $CORNERS; do
  HDR=$(realpath "${SIGNOFF_HEADER:?run through signoff sim, which writes the corner header}")
  for f in $FREQS; do
    # tap edge 20-80 %: 300 ps at 200 MHz, scaled with the stage (the locked line's slope tracks T/12)
    ed=$(python3 -c "print(300e-12*200/$f)")
    d=$RUN/pi_${c}_$f; mkdir -p $d
    { echo "* pi bench $c $f MHz"; echo ".include $HDR"; echo ".include $NETLIST"
      echo ".param tper=$(python3 -c "print(1/($f*1e6))") tedge=$ed cl=${PI_CL:-15f}"
      echo ".include $ROOT/benches/pi.cir"; } > $d/run.cir
    (cd $d && ngspice -b run.cir > log 2>&1) || { echo "pi.sh: ngspice failed, see $d/log" >&2; exit 1; }
    python3 - "$d/log" "$c" "$f" <<'PY'
import sys, re
log, c, f = sys.argv[1], sys.argv[2], float(sys.argv[3])
v = {}
for l in open(log):
    m = re.match(r'^(\w+)\s*=\s*([-+0-9.eE]+)', l.strip())
    if m: v[m.group(1)] = float(m.group(2))
need = ['dr%d' % k for k in range(16)] + ['df%d' % k for k in range(16)] + ['i8', 'tr8']
miss = [k for k in need if k not in v]
if miss: sys.exit('pi.sh: measure failed: %s' % ' '.join(miss))
T = 1 / (f * 1e6); tag = '%s_%d' % (c, f)
d = [0.5 * (v['dr%d' % k] + v['df%d' % k]) for k in range(16)]
st = [d[k + 1] - d[k] for k in range(15)]
for k in range(16):
    print('pi_%s_delay_c%d = %.2f' % (tag, k, d[k] * 1e12))
for k in range(16):
    print('pi_%s_rf_c%d = %.2f' % (tag, k, (v['df%d' % k] - v['dr%d' % k]) * 1e12))
print('pi_%s_step_min = %.2f' % (tag, min(st) * 1e12))
print('pi_%s_step_max = %.2f' % (tag, max(st) * 1e12))
print('pi_%s_step_max_pct_stage = %.3f' % (tag, max(st) / (T / 12) * 100))
print('pi_%s_range_lo = %.2f' % (tag, (d[0] - d[8]) * 1e12))
print('pi_%s_range_hi = %.2f' % (tag, (d[15] - d[8]) * 1e12))
print('pi_%s_range_lo_pct_stage = %.2f' % (tag, (d[0] - d[8]) / (T / 12) * 100))
print('pi_%s_range_hi_pct_stage = %.2f' % (tag, (d[15] - d[8]) / (T / 12) * 100))
print('pi_%s_monotonic = %d' % (tag, int(min(st) > 0)))
dd = [abs(v['df%d' % k] - v['dr%d' % k]) / T * 100 for k in range(16)]
print('pi_%s_duty_dist_pct_T_max = %.3f' % (tag, max(dd)))
print('pi_%s_power_uw_code8 = %.1f' % (tag, -v['i8'] * 1e6 * (1.8 if c == 'tt' else (1.71 if c == 'ss' else 1.89))))
print('pi_%s_edge_2080_code8 = %.1f' % (tag, v['tr8'] * 1e12))
PY
  done
done
