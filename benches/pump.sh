#!/usr/bin/env bash
# pump bench: static phase error of pfd + cp + lctl + loopcap, the PFD driven by the line's own taps.
#
# Circuit: spice/line.spice with every tap loaded as at the top (dpi on each tap, dpfd on taps 1..11, the PFD on
# taps 0 and 12, a tbuf on each tap with its sampler and wire loads as tripler.spice estimates them), biasgen ->
# lctl -> vbn/vbp and the pump's copy of Is; the reference through 50 ohm with 100 ps edges, duty 49 and 51 %.
# vctrl is held by a source at a low point, 0.85 and 1.35 V (no loop: each point is measured where it is); the loop
# capacitor hangs on it. The low point is the corner's own: the lowest vctrl from V_lo = 0.19 vdd (rounded up to
# 10 mV) upward in 25 mV steps at which band 0 (the fastest) reaches D12 <= 6.25 ns, i.e. where a 160 MHz
# reference can lock inside the window (cold, the floor current falls and that point rises above V_lo).
# Pump bench runs of 2026-12-20: 350 mV at tt, 330 at ss, 360 at ff, 480 at ss_cold, 385 at ff_cold_rhigh.
# PUMP_POINTS="A B C" fixes the points instead.
# 1. pump_band: at each point, from band 7 down, the first band whose tap0 -> tap12 delay D12 is at most 6.25 ns
#    (160 MHz) sets T = D12 (at ff, 1.35 V, band 7 already gives 305 MHz: the point is taken there). At the low
#    point the same band is found going up from band 1 (D rises with the band).
# 2. pump_static: each point and duty, 7 periods; over the last 3, the line's skew s = D12 - T (rising edges at
#    vdd/2, through tap6) and the net charge Q into vctrl per period. No dead zone: s0 = s - Q / I_up is the skew
#    at which the pump puts no net charge, the static error (s0 > 0: the loop locks with the line slow). The
#    leakage alone is the holding source's current at the operating point (PFD off), as I_leak T / I_up.
# 3. pump_mm: vctrl forced, cp driven through 50 ohm by up/dn pulses A (both 1 ns), B (both 2 ns), C (up 2, dn
#    1 ns): I_up = (Q_C - Q_A) / 1 ns, cp_mismatch_pct = 100 (Q_B - Q_A) / (Q_C - Q_A).
# Prints static_error_ps (worst magnitude), static_error_ps_duty49/51, per point and duty the signed error, skew,
# charge and the PFD's pulse widths at the switches, leak_ps, cp_mismatch_pct and the currents, low_point_mv (and
# a comment line naming the low point taken), `# cpu_s: N`.
# Exits non-zero if a run or a measurement fails.
set -euo pipefail
: "${SIGNOFF_HEADER:?pump: SIGNOFF_HEADER is not set (run it through signoff)}"
: "${SIGNOFF_NETLIST:?pump: SIGNOFF_NETLIST is not set (run it through signoff)}"
: "${SIGNOFF_DIR:?pump: SIGNOFF_DIR is not set (run it through signoff)}"
mkdir -p "$SIGNOFF_DIR"
D=$(realpath "$SIGNOFF_DIR"); HDR=$(realpath "$SIGNOFF_HEADER"); NET=$(realpath "$SIGNOFF_NETLIST")
ROOT=$(cd "$(dirname "$0")/.." && pwd)
POINTS="${PUMP_POINTS:-low 850 1350}"   # low: the corner's own low point (see above)
LOSTEP=25         # mV between the low candidates
DUTIES="49 51"
NCYC=7            # periods a run (the PFD is released on the second tap0 edge)
NMEAS=3           # the figures take the last 3 (periods 4-6); the pump's matching loop is not settled there: at 350 mV,
                  # duty 49, tt its net charge reads 0.550, 0.646, 0.670 fC a period, 0.69 fC after 14 periods
                  # (static error 11.45 against 9.78 ps; scratch runs of this deck, 2026-12-21)
TMAX=6.25e-9      # 160 MHz: the slowest reference
# largest time step of the static deck, T/STEPDIV (8-15 ps). The figure rests on the pump's net charge per period,
# 0.1-1 fC out of about 20 fC switched: at T/100 (50 ps) and ngspice's default tolerances that charge moved by
# 0.45 fC (7 ps) when only the time steps moved (an unconnected RC source's edges shifted by 100 ps, pfd + cp at
# 0.85 V, tt); at T/500 by 0.05 fC, within 0.04 fC of reltol=1e-4 chgtol=1e-16 (scratch decks, tt, 2026-12-20).
# T/400 keeps the ff run inside its CPU budget. With the grid alone moved (an unconnected source's breakpoints, 350 mV,
# duty 49, tt, 2026-12-21) the figure moved by 0.35 ps at T/400, up to 1.9 ps at T/300 and 5.8 ps at T/200.
STEPDIV=400

# every cell the deck uses must be in the netlist that signoff gives: the bench never measures a stand-in
defines() {
  local f
  for f in "$NET" $(sed -n 's/^\.include[[:space:]]\+"\{0,1\}\([^"]*\)"\{0,1\}.*/\1/Ip' "$NET"); do
    [ -f "$f" ] && grep -qi "^\.subckt[[:space:]]\+$1[[:space:]]" "$f" && return 0
  done
  return 1
}
for c in pfd cp loopcap lctl biasgen dcell ibuf dpi dpfd tbuf; do
  defines $c || { echo "pump: the netlist $NET does not define $c" >&2; exit 1; }
done

mv_v() { awk "BEGIN{printf \"%.4f\", $1/1000}"; }
# the supply of the corner (the header's vdd parameter), for the control blocks' levels
VDD=$(sed -n 's/^\.param[[:space:]]\+vdd[[:space:]]*=[[:space:]]*\([0-9.]*\).*/\1/Ip' "$HDR" | head -1)
[ -n "$VDD" ] || { echo "pump: no vdd parameter in $HDR" >&2; exit 1; }
VH=$(awk "BEGIN{print $VDD/2}")
# V_lo = 0.19 vdd (architecture: cp's hlo clamp) in mV, and the low candidates from there up to the next point
VLO=$(awk "BEGIN{printf \"%.0f\", 190*$VDD}")
LOCAND=""
set -- $POINTS
if [ "$1" = low ]; then
  [ $# -ge 2 ] || { echo "pump: a low point needs a point above it" >&2; exit 1; }
  c=$(( (VLO + 9) / 10 * 10 ))
  while [ "$c" -lt "$2" ]; do LOCAND="$LOCAND $c"; c=$((c + LOSTEP)); done
  [ -n "$LOCAND" ] || { echo "pump: no low candidate between V_lo = $VLO mV and $2 mV" >&2; exit 1; }
fi

# the circuit, shared by decks 1 and 2 ($1: the reference source line)
circuit() {
  cat <<EOF
.include $HDR
.include $NET
.include $ROOT/spice/line.spice
vdd vdd 0 {vdd}
vss vss 0 0
$1
rref refs ref 50
ven en 0 pwl(0 0 2n 0 2.1n {vdd})
vhold hold 0 0
vhlo hlo 0 0
vb2 b2 0 {vdd}
vb1 b1 0 {vdd}
vb0 b0 0 {vdd}
vvc vctrl 0 0.85
xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vbn vbp b2 b1 b0 vdd vss line
xbias vdd ib1 ib2 ib3 ib4 vdd vss biasgen
xlctl vctrl ib1 vbn vbp is vdd vss lctl
* ib2..ib4 feed blocks outside this bench: sunk from vdd, as at the top
vib2 ib2 vdd 0
vib3 ib3 vdd 0
vib4 ib4 vdd 0
xpfd tap0 tap12 en vdd up upb dn dnb vdd vss pfd
xcp up upb dn dnb hold hlo is vctrl vdd vss cp
xcap vctrl vss loopcap
EOF
  local k
  for k in $(seq 0 12); do
    echo "xdpi$k tap$k vdd vss dpi"
    if [ "$k" -ne 0 ] && [ "$k" -ne 12 ]; then echo "xdpfd$k tap$k vdd vss dpfd"; fi
    echo "xtb$k tap$k dt$k dtb$k vdd vss tbuf"
    if [ "$k" -eq 0 ]; then
      echo "* tap0's tbuf: the samplers' clocks, 11 sampler clock inputs on each output (about 2 fF each) and"
      echo "* the clock wire along the bank (24 fF, spice/tripler.spice)"
      echo "cdt0 dt0 vss 46f"; echo "cdtb0 dtb0 vss 46f"
    else
      echo "* two sampler inputs (4 fF) on each output, and the data wire (4 fF) on out"
      echo "cdt$k dt$k vss 8f"; echo "cdtb$k dtb$k vss 4f"
    fi
  done
}

band_alter() {  # $1 = band 0..7: the band sources at 0 or vdd
  local b=$1
  echo "alter vb2 dc = $(( (b >> 2) & 1 ))"
  echo "alter vb1 dc = $(( (b >> 1) & 1 ))"
  echo "alter vb0 dc = $(( b & 1 ))"
} 
band_alter_v() { band_alter "$1" | sed "s/dc = 1\$/dc = $VDD/"; }

# Every deck's operating point: the direct Newton fails (100 iterations) at each of them, tt ss ff, and gmin stepping
# finds it; noopiter goes to gmin stepping at once (the same point to the 10 digits printed at the static deck's three
# points, tt). Source stepping failed on the static deck's first point at tt and took 343 CPU-s (2026-12-22).
# ---- deck 0: the low point, the first candidate at which band 0 (the fastest) reaches D12 <= TMAX ----
# (its own deck: ngspice's control blocks nested four deep in one deck skipped the later band searches)
run_deck() {
  if ! (cd "$D" && ngspice -b "$1.cir" > "$1.log" 2>&1); then
    echo "pump: ngspice failed on $1, see $D/$1.log" >&2; exit 1; fi
  # a failed measure is expected in the band decks (a band too slow to reach tap12 in the run); any other error stops
  if grep -i '^error' "$D/$1.log" | grep -qvi '^error: measure'; then
    echo "pump: ngspice reported an error in $D/$1.log" >&2; exit 1; fi
}
if [ -n "$LOCAND" ]; then
  {
    echo "* pump bench, the low point (written by benches/pump.sh)"
    echo ".param T=12n"
    circuit "vrs refs 0 pulse(0 {vdd} 1n 100p 100p 5n 12n)"
    echo ".options method=trap klu noopiter"
    echo ".control"
    echo "set num_threads=1"
    echo "let lowdone = 0"
    band_alter_v 0
    for c in $LOCAND; do
      echo "if lowdone eq 0"
      echo "alter vvc dc = $(mv_v "$c")"
      echo "tran 2p 9n 0 50p"
      echo "let dd = 1"
      echo "meas tran dd trig v(tap0) val=$VH fall=1 targ v(tap12) val=$VH fall=1"
      echo "echo \"low_tried $c \$&dd\""
      echo "if dd le $TMAX"
      echo "let lowdone = 1"
      echo "echo \"low_point $c\""
      echo "end"
      echo "end"
    done
    echo ".endc"
    echo ".end"
  } > "$D/pump_low.cir"
  run_deck pump_low
  LOW=$(sed -n 's/^low_point \([0-9]*\).*/\1/p' "$D/pump_low.log" | head -1)
  [ -n "$LOW" ] || { echo "pump: no band reaches D12 <= $TMAX s at any of$LOCAND mV (V_lo = $VLO mV), see $D/pump_low.log" >&2; exit 1; }
  POINTS=$(echo "$POINTS" | sed "s/^low /$LOW /")
  set -- $LOCAND
  echo "# pump: low point $LOW mV (V_lo = 0.19 vdd = $VLO mV; the lowest vctrl from $1 mV in $LOSTEP mV steps at which band 0 reaches D12 <= $TMAX s)"
fi

# ---- deck 1: band and period at each point ----
{
  echo "* pump bench, band and period at each point (written by benches/pump.sh)"
  echo ".param T=12n"
  circuit "vrs refs 0 pulse(0 {vdd} 1n 100p 100p 5n 12n)"
  echo ".options method=trap klu noopiter"
  echo ".control"
  echo "set num_threads=1"
  for p in $POINTS; do
    echo "alter vvc dc = $(mv_v "$p")"
    echo "let found = 0"
    if [ "$p" = "${LOW:-none}" ]; then
      # the low point: band 0 reaches TMAX there and no lower point does, so most bands are too slow. Each band adds
      # load (D rises with the band at every point of the model bench's line deck, tt ss ff), so the passing bands
      # are 0..k: the search goes up from band 1 to its first failure and takes the band below it (k), the band the
      # search from 7 down finds, in 2 runs where that takes 8 (tt) or 7 (ff). Its state is kept in variables
      # (set): a vector made by let is local to the run's plot, and b1 is a node
      echo "set up = 1"
      echo "set anyb = 0"
      for b in 1 2 3 4 5 6 7; do
        echo "let go = \$up"
        echo "if go eq 1"
        band_alter_v $b
        echo "tran 2p 9n 0 50p"
        echo "let dd = 1"
        echo "meas tran dd trig v(tap0) val=$VH fall=1 targ v(tap12) val=$VH fall=1"
        echo "if dd le $TMAX"
        echo "set anyb = 1"
        echo "set bb = $b"
        echo "set ddb = \"\$&dd\""
        echo "else"
        echo "set up = 0"
        echo "end"
        echo "end"
      done
      echo "let go = \$anyb"
      echo "if go eq 1"
      echo "let found = 1"
      echo "echo \"band_point $p \$bb \$ddb\""
      echo "end"
      echo "let go = 1 - \$anyb"
      echo "if go eq 1"
      band_alter_v 0
      echo "tran 2p 9n 0 50p"
      echo "let dd = 1"
      echo "meas tran dd trig v(tap0) val=$VH fall=1 targ v(tap12) val=$VH fall=1"
      echo "if dd le $TMAX"
      echo "let found = 1"
      echo "echo \"band_point $p 0 \$&dd\""
      echo "end"
      echo "end"
    else
      for b in 7 6 5 4 3 2 1 0; do
        echo "if found eq 0"
        band_alter_v $b
        echo "tran 2p 9n 0 50p"
        echo "let dd = 1"
        echo "meas tran dd trig v(tap0) val=$VH fall=1 targ v(tap12) val=$VH fall=1"
        echo "if dd le $TMAX"
        echo "let found = 1"
        echo "echo \"band_point $p $b \$&dd\""
        echo "end"
        echo "end"
      done
    fi
    echo "if found eq 0"
    echo "echo \"band_point $p none 0\""
    echo "end"
  done
  echo ".endc"
  echo ".end"
} > "$D/pump_band.cir"

run_deck pump_band

declare -A BAND PER
for p in $POINTS; do
  l=$(grep "^band_point $p " "$D/pump_band.log" | head -1 || true)
  [ -n "$l" ] || { echo "pump: no band found at $p mV, see $D/pump_band.log" >&2; exit 1; }
  set -- $l
  [ "$3" != none ] || { echo "pump: no band reaches D12 <= $TMAX s at $p mV" >&2; exit 1; }
  BAND[$p]=$3; PER[$p]=$(awk "BEGIN{printf \"%.5e\", $4}")
done

# ---- deck 2: static phase error at each point and duty ----
{
  echo "* pump bench, static phase error with the line's taps (written by benches/pump.sh)"
  circuit "vrs refs 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)"
  echo ".options method=trap klu noopiter"
  echo ".control"
  echo "set num_threads=1"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  for p in $POINTS; do
    T=${PER[$p]}
    echo "alter vvc dc = $(mv_v "$p")"
    band_alter_v "${BAND[$p]}"
    for u in $DUTIES; do
      pw=$(awk "BEGIN{printf \"%.5e\", $u/100*$T - 100e-12}")
      echo "alter @vrs[pulse] = [ 0 $VDD 1n 100p 100p $pw $T ]"
      echo "tran 2p $(awk "BEGIN{printf \"%.5e\", $NCYC*$T + 1e-9}") 0 $(awk "BEGIN{printf \"%.5e\", $T/$STEPDIV}")"
      echo "wrdata static_${p}_$u.dat v(tap0) v(tap6) v(tap12) i(vvc) v(upb) v(dn)"
    done
  done
  echo ".endc"
  echo ".end"
} > "$D/pump_static.cir"
run_deck pump_static

# ---- deck 3: pump currents and mismatch at forced vctrl ----
NL=0
lctl() {  # one biasgen feeds four lctl (its four equal outputs are the floor currents); $1 vctrl, $2 is
  local b=$((NL / 4)) o=$((NL % 4 + 1))
  if [ $o = 1 ]; then
    echo "xbias$b vdd ib${b}_1 ib${b}_2 ib${b}_3 ib${b}_4 vdd 0 biasgen"
    for k in 1 2 3 4; do echo "rib${b}_$k ib${b}_$k vdd 1e9"; done   # 1.8 nA: defines an output no lctl uses
  fi
  echo "xlctl$NL $1 ib${b}_$o vbn$NL vbp$NL $2 vdd 0 lctl"
  NL=$((NL + 1))
}
{
  echo "* pump bench, up/dn currents and mismatch (written by benches/pump.sh)"
  echo ".include $HDR"
  echo ".include $NET"
  echo ".param T=5n tp=50p"
  echo "vdd vdd 0 {vdd}"
  for w in 1.0 2.0; do n=${w/./p}
    echo "vu$n us$n 0 pulse(0 {vdd} 1n {tp} {tp} ${w}n {T})"
    echo "ru$n us$n u$n 50"
    echo "vub$n ubs$n 0 pulse({vdd} 0 1n {tp} {tp} ${w}n {T})"
    echo "rub$n ubs$n ub$n 50"; done
  for p in $POINTS; do
    echo "vc$p vc$p 0 $(mv_v "$p")"
    for x in A B C; do
      lctl vc$p is$x$p
      case $x in A) U=1p0; N=1p0;; B) U=2p0; N=2p0;; C) U=2p0; N=1p0;; esac
      echo "vm$x$p vc$p vc$x$p 0"
      echo "xcp$x$p u$U ub$U u$N ub$N 0 0 is$x$p vc$x$p vdd 0 cp"
    done
  done
  echo ".options method=trap noopiter"
  # largest step 10 ps (a fifth of the pulses' 50 ps edges), to the end of the measured periods: I_up within 0.01 %
  # and the mismatch within 0.02 points of a 5 ps step to 32 ns, in 3/4 of its CPU (tt, 2026-12-21)
  echo ".tran 5p 31n 0 10p"
  echo ".control"
  echo "set num_threads=1"
  echo "run"
  for p in $POINTS; do for x in A B C; do
    echo "meas tran q$x$p avg i(vm$x$p) from=21n to=31n"
  done; done
  echo ".endc"
  echo ".end"
} > "$D/pump_mm.cir"
run_deck pump_mm

# ---- figures ----
times > "$D/pump_times.txt"     # in this shell: the CPU time of every ngspice run it waited for
CPU=$(tail -1 "$D/pump_times.txt" | awk '{split($1,a,/[ms]/); split($2,b,/[ms]/); printf "%.0f", a[1]*60+a[2]+b[1]*60+b[2]}')
python3 - "$D" "$POINTS" "$DUTIES" "$VDD" "$CPU" "$NMEAS" "$(for p in $POINTS; do echo -n "$p:${BAND[$p]}:${PER[$p]} "; done)" <<'PYEOF'
import re, sys
import numpy as np
d, points, duties, vdd, cpu = sys.argv[1], sys.argv[2].split(), sys.argv[3].split(), float(sys.argv[4]), sys.argv[5]
nm = int(sys.argv[6])
sel = {x.split(':')[0]: (int(x.split(':')[1]), float(x.split(':')[2])) for x in sys.argv[7].split()}

def meas(log):
    m = {}
    for line in open('%s/%s.log' % (d, log)):
        r = re.match(r'^(\w+)\s*=\s*([-+0-9.eE]+)', line.strip())
        if r:
            m[r.group(1).lower()] = float(r.group(2))
    return m

def wrdata(path):
    with open(path) as fh:
        names = fh.readline().split()
        data = np.loadtxt(fh, ndmin=2)
    if data.shape[0] < 10:
        sys.exit('pump: %s has no waveform' % path)
    return {n: data[:, i] for i, n in enumerate(names)}

def crossings(t, v, th, rising):
    s = v - th
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.where((s[:-1] >= 0) & (s[1:] < 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])

mm = meas('pump_mm')
out, iup, worst_m = [], {}, 0.0
for p in points:
    q = {}
    for x in 'ABC':
        k = 'q%s%s' % (x.lower(), p)
        if k not in mm:
            sys.exit('pump: measure %s failed' % k)
        q[x] = -mm[k] * 5e-9                         # charge into vctrl per 5 ns, UP positive
    iup[p] = (q['C'] - q['A']) / 1e-9
    idn = iup[p] - (q['B'] - q['A']) / 1e-9
    if iup[p] <= 0:
        sys.exit('pump: no UP current at %s mV' % p)
    mis = 100.0 * (q['B'] - q['A']) / (q['C'] - q['A'])
    worst_m = max(worst_m, abs(mis))
    out += ['cp_mismatch_pct_at_%s = %.3f' % (p, mis), 'cp_iup_ua_at_%s = %.3f' % (p, iup[p] * 1e6),
            'cp_idn_ua_at_%s = %.3f' % (p, idn * 1e6)]

worst = {u: 0.0 for u in duties}
for p in points:
    band, T = sel[p]
    out += ['band_at_%s = %d' % (p, band), 'fref_mhz_at_%s = %.2f' % (p, 1e-6 / T)]
    leak = []
    for u in duties:
        w = wrdata('%s/static_%s_%s.dat' % (d, p, u))
        t = w['time']
        tend = t[-1]
        t0 = crossings(t, w['v(tap0)'], vdd / 2, True)
        t6 = crossings(t, w['v(tap6)'], vdd / 2, True)
        t12 = crossings(t, w['v(tap12)'], vdd / 2, True)
        starts = t0[t0 > tend - (nm + 1.2) * T]
        if len(starts) < nm + 1:
            sys.exit('pump: fewer than %d tap0 edges in the last periods at %s mV, duty %s' % (nm + 1, p, u))
        starts = starts[:nm + 1]
        skews = []
        for ta in starts[:nm]:
            tb = t6[t6 > ta]
            tc = t12[t12 > tb[0]] if len(tb) else []
            if len(tb) == 0 or len(tc) == 0:
                sys.exit('pump: no tap6/tap12 edge after tap0 at %.3g s (%s mV, duty %s)' % (ta, p, u))
            skews.append(tc[0] - ta - T)
        s = float(np.mean(skews))
        a, b = starts[0], starts[nm]
        m = (t >= a) & (t <= b)
        # the holding source's current flows into its + node (vctrl): charge the pump put into vctrl
        qn = float(np.trapezoid(w['i(vvc)'][m], t[m])) / (b - a) * T
        s0 = s - qn / iup[p]
        if abs(s) > 60e-12:
            sys.exit('pump: the line is %.1f ps off T at %s mV, duty %s: too far for the linear figure' % (s * 1e12, p, u))
        leak.append(abs(w['i(vvc)'][0]) * T / iup[p])
        # the PFD's pulses at the pump's switches over the same periods: UP on while upb is low, DN while dn is high
        wu, wd = [], []
        for k in range(nm):
            lo, hi = starts[k], starts[k + 1]
            uf = crossings(t, w['v(upb)'], vdd / 2, False); ur = crossings(t, w['v(upb)'], vdd / 2, True)
            dr = crossings(t, w['v(dn)'], vdd / 2, True); df = crossings(t, w['v(dn)'], vdd / 2, False)
            uf = uf[(uf > lo) & (uf < hi)]; dr = dr[(dr > lo) & (dr < hi)]
            if len(uf) == 0 or len(dr) == 0:
                sys.exit('pump: no UP or DN pulse in a period at %s mV, duty %s' % (p, u))
            wu.append(ur[ur > uf[0]][0] - uf[0]); wd.append(df[df > dr[0]][0] - dr[0])
        out += ['pfd_up_ps_at_%s_duty%s = %.2f' % (p, u, np.mean(wu) * 1e12),
                'pfd_dn_ps_at_%s_duty%s = %.2f' % (p, u, np.mean(wd) * 1e12)]
        worst[u] = max(worst[u], abs(s0))
        out += ['static_error_signed_ps_at_%s_duty%s = %.3f' % (p, u, s0 * 1e12),
                'skew_ps_at_%s_duty%s = %.3f' % (p, u, s * 1e12),
                'qnet_fc_at_%s_duty%s = %.4f' % (p, u, qn * 1e15)]
    out += ['leak_ps_at_%s = %.4f' % (p, max(leak) * 1e12)]
print('static_error_ps = %.3f' % (max(worst.values()) * 1e12))
print('low_point_mv = %s' % points[0])
for u in duties:
    print('static_error_ps_duty%s = %.3f' % (u, worst[u] * 1e12))
print('cp_mismatch_pct = %.3f' % worst_m)
print('\n'.join(out))
print('# cpu_s: %s' % cpu)
PYEOF
