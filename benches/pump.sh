#!/usr/bin/env bash
# pump bench (command bench): pfd + cp + lctl + loopcap on two ideal 200 MHz edge trains.
#
# Static phase error: at each vctrl point of the window (0.35, 0.60, 0.85, 1.10, 1.35 V) the loop capacitor is
# held at that point by an ideal switch until 3 ns, the PFD is enabled on a tap0 edge and vctrl is sampled once a cycle, mid-cycle, over 8
# cycles after 6 settling cycles, at two skews of tap12 against tap0 + T (s = -20 ps and +20 ps; s > 0 is a slow
# line, D > T, which gives UP). The drift per cycle is linear in s (no dead zone), so the static error is the
# skew at which the drift is zero: s0 = s1 - d1 (s2 - s1) / (d2 - d1). Everything on vctrl is in it: pump
# mismatch, charge injection and sharing, PFD input skew and the leakage of cp, loopcap and lctl at the
# corner's temperature. The loop is held open (no VCDL) so each point is measured where it is, not where a
# stand-in delay line would settle it.
# Pump mismatch: at each point vctrl is forced and cp gets ideal up/dn pulses: A both 1 ns, B both 2 ns,
# C up 2 ns / dn 1 ns (1 ns lets the pump's source nodes settle, so this is the current, not the edges). (Q_B - Q_A) = (I_up - I_dn) 1 ns with the switching charge removed, (Q_C - Q_A) =
# I_up 1 ns; cp_mismatch_pct = 100 (Q_B - Q_A) / (Q_C - Q_A), worst magnitude over the points.
# lctl/biasgen: the real cells, from $SIGNOFF_NETLIST; the bench stops if the netlist lacks one of its cells.
# Prints: static_error_ps, static_error_ps_at_<mV>, static_error_signed_ps_at_<mV>, cp_mismatch_pct,
# cp_mismatch_pct_at_<mV>, cp_iup_ua_at_<mV>, cp_idn_ua_at_<mV>. Exits non-zero if a run or a measure fails.
set -euo pipefail
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
mkdir -p "$SIGNOFF_DIR"
D=$(realpath "$SIGNOFF_DIR"); HDR=$(realpath "$SIGNOFF_HEADER"); NET=$(realpath "$SIGNOFF_NETLIST")
POINTS="${PUMP_POINTS:-350 600 850 1100 1350}"
SKEWS="-20 20"
T=5e-9

# lctl and biasgen must be in the netlist that signoff gives: the bench never measures a stand-in
defines() {
  local f
  for f in "$NET" $(sed -n 's/^\.include[[:space:]]\+"\{0,1\}\([^"]*\)"\{0,1\}.*/\1/Ip' "$NET"); do
    [ -f "$f" ] && grep -qi "^\.subckt[[:space:]]\+$1[[:space:]]" "$f" && return 0
  done
  return 1
}
for c in pfd cp loopcap lctl biasgen; do
  defines $c || { echo "pump: the netlist $NET does not define $c" >&2; exit 1; }
done

# the current source of one pump: $1 = vctrl node, $2 = is node. Real cells: one biasgen feeds four lctl (its four
# equal outputs ib1..ib4 are the floor currents), so every pump gets its own lctl and the deck stays small.
NL=0
lctl() {
  local b=$((NL / 4)) o=$((NL % 4 + 1))
  if [ $o = 1 ]; then
    echo "xbias$b vdd ib${b}_1 ib${b}_2 ib${b}_3 ib${b}_4 vdd 0 biasgen"
    for k in 1 2 3 4; do echo "rib${b}_$k ib${b}_$k vdd 1e9"; done   # 1.8 nA: defines an output no lctl uses
  fi
  echo "xlctl$NL $1 ib${b}_$o vbn$NL vbp$NL $2 vdd 0 lctl"
  NL=$((NL + 1))
}

# ---- deck 1: static phase error ----
{
  echo "* pump bench, static phase error (written by benches/pump.sh)"
  echo ".include $HDR"
  echo ".include $NET"
  echo ".param T=$T tr=120p"
  echo "vdd vdd 0 {vdd}"
  echo "* tap0: rising at 1 ns + m T; edges 120 ps (0-100 %), like the line's taps"
  echo "vt0 tap0 0 pulse(0 {vdd} 1n {tr} {tr} {T/2-tr} {T})"
  j=0; for s in $SKEWS; do j=$((j+1))
    echo "vt12_$j t12_$j 0 pulse(0 {vdd} {1n+T+(${s}p)} {tr} {tr} {T/2-tr} {T})"; done
  echo "* en rises at 3.5 ns: the PFD is released by the tap0 edge at 6 ns"
  echo "ven en 0 pwl(0 0 3.4n 0 3.5n {vdd})"
  echo "* the loop capacitor is held at its point by an ideal switch until 3 ns (the DC operating point is found"
  echo "* with it closed), then left to the pump; off it passes 1e-14 S (10 fA at 1 V)"
  echo "vswc swc 0 pwl(0 1 2.9n 1 3n 0)"
  echo ".model swpre sw vt=0.5 vh=0.1 ron=10 roff=1e14"
  for p in $POINTS; do j=0; for s in $SKEWS; do j=$((j+1)); t=${p}_$j
    echo "xpfd$t tap0 t12_$j en up$t upb$t dn$t dnb$t vdd 0 pfd"
    echo "xcp$t up$t upb$t dn$t dnb$t 0 0 is$t vc$t vdd 0 cp"
    echo "xcap$t vc$t 0 loopcap"
    lctl vc$t is$t
    echo "vp$t vp$t 0 $(awk "BEGIN{print $p/1000}")"
    echo "sp$t vp$t vc$t swc 0 swpre"
  done; done
  echo ".options method=trap"
  echo ".tran 10p 75n"
  echo ".control"
  echo "set num_threads=1"
  echo "run"
  for p in $POINTS; do j=0; for s in $SKEWS; do j=$((j+1)); t=${p}_$j
    echo "meas tran va$t find v(vc$t) at=33.5n"
    echo "meas tran vb$t find v(vc$t) at=73.5n"
  done; done
  echo ".endc"
  echo ".end"
} > "$D/pump_static.cir"

# ---- deck 2: pump currents and mismatch at forced vctrl ----
{
  echo "* pump bench, up/dn currents and mismatch (written by benches/pump.sh)"
  echo ".include $HDR"
  echo ".include $NET"
  echo ".param T=$T tp=50p"
  echo "vdd vdd 0 {vdd}"
  for w in 1.0 2.0; do n=${w/./p}
    echo "vu$n u$n 0 pulse(0 {vdd} 1n {tp} {tp} ${w}n {T})"
    echo "vub$n ub$n 0 pulse({vdd} 0 1n {tp} {tp} ${w}n {T})"; done
  for p in $POINTS; do
    echo "vc$p vc$p 0 $(awk "BEGIN{print $p/1000}")"
    for x in A B C; do
      lctl vc$p is$x$p
      case $x in A) U=1p0; N=1p0;; B) U=2p0; N=2p0;; C) U=2p0; N=1p0;; esac
      echo "vm$x$p vc$p vc$x$p 0"
      echo "xcp$x$p u$U ub$U u$N ub$N 0 0 is$x$p vc$x$p vdd 0 cp"
    done
  done
  echo ".options method=trap"
  echo ".tran 5p 52n"
  echo ".control"
  echo "set num_threads=1"
  echo "run"
  for p in $POINTS; do for x in A B C; do
    echo "meas tran q$x$p avg i(vm$x$p) from=30.5n to=50.5n"
  done; done
  echo ".endc"
  echo ".end"
} > "$D/pump_mm.cir"

# ---- run (one thread each, one after the other) ----
for deck in pump_static pump_mm; do
  if ! (cd "$D" && ngspice -b "$deck.cir" > "$deck.log" 2>&1); then
    echo "pump: ngspice failed on $deck, see $D/$deck.log" >&2; exit 1; fi
done

# ---- figures ----
python3 - "$D" "$POINTS" "$SKEWS" "$T" <<'PYEOF'
import re, sys
d, points, skews, T = sys.argv[1], sys.argv[2].split(), [float(x) for x in sys.argv[3].split()], float(sys.argv[4])
def meas(log):
    m = {}
    for line in open('%s/%s.log' % (d, log)):
        r = re.match(r'^(\w+)\s*=\s*([-+0-9.eE]+)', line.strip())
        if r:
            m[r.group(1).lower()] = float(r.group(2))
    return m
ms, mm = meas('pump_static'), meas('pump_mm')
worst_e = worst_m = 0.0
out = []
for p in points:
    dr = []
    for j in (1, 2):
        k = '%s_%d' % (p, j)
        if 'va' + k not in ms or 'vb' + k not in ms:
            sys.exit('pump: measure va/vb%s failed' % k)
        dr.append((ms['vb' + k] - ms['va' + k]) / 8.0)
    s1, s2 = skews
    if dr[1] == dr[0]:
        sys.exit('pump: no drift change with skew at %s mV' % p)
    slope = (dr[1] - dr[0]) / (s2 - s1)          # V per cycle per ps; about I_cp / C
    if slope <= 0:
        sys.exit('pump: drift does not rise with skew at %s mV (%g, %g uV a cycle): no lock point' % (p, dr[0] * 1e6, dr[1] * 1e6))
    s0 = s1 - dr[0] / slope
    worst_e = max(worst_e, abs(s0))
    q = {}
    for x in 'ABC':
        if 'q%s%s' % (x.lower(), p) not in mm:
            sys.exit('pump: measure q%s%s failed' % (x, p))
        q[x] = -mm['q%s%s' % (x.lower(), p)] * T      # charge into vctrl per cycle, UP positive
    iup = (q['C'] - q['A']) / 1e-9
    idn = iup - (q['B'] - q['A']) / 1e-9
    mis = 100.0 * (q['B'] - q['A']) / (q['C'] - q['A'])
    worst_m = max(worst_m, abs(mis))
    out += ['static_error_ps_at_%s = %.3f' % (p, abs(s0)), 'static_error_signed_ps_at_%s = %.3f' % (p, s0),
            'cp_mismatch_pct_at_%s = %.3f' % (p, mis), 'cp_iup_ua_at_%s = %.3f' % (p, iup * 1e6),
            'cp_idn_ua_at_%s = %.3f' % (p, idn * 1e6),
            'drift_uv_per_cycle_at_%s_skew_%+g = %.3f' % (p, s1, dr[0] * 1e6),
            'drift_uv_per_cycle_at_%s_skew_%+g = %.3f' % (p, s2, dr[1] * 1e6)]
print('static_error_ps = %.3f' % worst_e)
print('cp_mismatch_pct = %.3f' % worst_m)
print('\n'.join(out))
PYEOF
