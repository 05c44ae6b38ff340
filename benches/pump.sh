#!/usr/bin/env bash
# pump bench (command bench): pfd + cp + lctl + loopcap on two ideal 200 MHz edge trains.
#
# Static phase error: at each vctrl point of the window (0.35, 0.60, 0.85, 1.10, 1.35 V) the loop capacitor starts
# at that point (.ic), the PFD is enabled on a tap0 edge and vctrl is sampled once a cycle, mid-cycle, over 8
# cycles after 6 settling cycles, at two skews of tap12 against tap0 + T (s = -20 ps and +20 ps; s > 0 is a slow
# line, D > T, which gives UP). The drift per cycle is linear in s (no dead zone), so the static error is the
# skew at which the drift is zero: s0 = s1 - d1 (s2 - s1) / (d2 - d1). Everything on vctrl is in it: pump
# mismatch, charge injection and sharing, PFD input skew and the leakage of cp, loopcap and lctl at the
# corner's temperature. The loop is held open (no VCDL) so each point is measured where it is, not where a
# stand-in delay line would settle it.
# Pump mismatch: at each point vctrl is forced and cp gets ideal up/dn pulses: A both 0.3 ns, B both 1.3 ns,
# C up 1.3 ns / dn 0.3 ns. (Q_B - Q_A) = (I_up - I_dn) 1 ns with the switching charge removed, (Q_C - Q_A) =
# I_up 1 ns; cp_mismatch_pct = 100 (Q_B - Q_A) / (Q_C - Q_A), worst magnitude over the points.
# lctl/biasgen: the real cells when $SIGNOFF_NETLIST defines both; otherwise a stand-in sink on the is port,
# Is = 65 uA + 107 uA/V (vctrl - 0.35 V) (the line's tt figures: 65 uA at V_lo, G = 107 uA/V), named on stderr.
# Prints: static_error_ps, static_error_ps_at_<mV>, static_error_signed_ps_at_<mV>, cp_mismatch_pct,
# cp_mismatch_pct_at_<mV>, cp_iup_ua_at_<mV>, cp_idn_ua_at_<mV>. Exits non-zero if a run or a measure fails.
set -euo pipefail
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
D="$SIGNOFF_DIR"; mkdir -p "$D"
POINTS="${PUMP_POINTS:-350 600 850 1100 1350}"
SKEWS="-20 20"
T=5e-9

# real lctl/biasgen if the netlist (or a file it includes) defines both
defines() {
  local f
  for f in "$SIGNOFF_NETLIST" $(sed -n 's/^\.include[[:space:]]\+"\{0,1\}\([^"]*\)"\{0,1\}.*/\1/Ip' "$SIGNOFF_NETLIST"); do
    [ -f "$f" ] && grep -qi "^\.subckt[[:space:]]\+$1[[:space:]]" "$f" && return 0
  done
  return 1
}
if defines lctl && defines biasgen; then REAL=1; echo "pump: real lctl and biasgen" >&2
else REAL=0; echo "pump: lctl stand-in (Is = 65 uA + 107 uA/V (vctrl - 0.35 V))" >&2; fi

# the current source of one pump: $1 = vctrl node, $2 = is node, $3 = tag
lctl() {
  if [ $REAL = 1 ]; then
    echo "xbias$3 vdd ib1$3 ib2$3 ib3$3 ib4$3 vdd 0 biasgen"
    echo "vib2$3 ib2$3 vdd 0"; echo "vib3$3 ib3$3 vdd 0"; echo "vib4$3 ib4$3 vdd 0"
    echo "xlctl$3 $1 ib1$3 vbn$3 vbp$3 $2 vdd 0 lctl"
  else
    echo "bis$3 $2 0 i = 65u + 107u*(v($1)-0.35)"
  fi
}

# ---- deck 1: static phase error ----
{
  echo "* pump bench, static phase error (written by benches/pump.sh)"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".param T=$T tr=120p"
  echo "vdd vdd 0 {vdd}"
  echo "* tap0: rising at 1 ns + m T; edges 120 ps (0-100 %), like the line's taps"
  echo "vt0 tap0 0 pulse(0 {vdd} 1n {tr} {tr} {T/2-tr} {T})"
  j=0; for s in $SKEWS; do j=$((j+1))
    echo "vt12_$j t12_$j 0 pulse(0 {vdd} {1n+T+(${s}p)} {tr} {tr} {T/2-tr} {T})"; done
  echo "* en rises at 3.5 ns: the PFD is released by the tap0 edge at 6 ns"
  echo "ven en 0 pwl(0 0 3.4n 0 3.5n {vdd})"
  for p in $POINTS; do j=0; for s in $SKEWS; do j=$((j+1)); t=${p}_$j
    echo "xpfd$t tap0 t12_$j en up$t upb$t dn$t dnb$t vdd 0 pfd"
    echo "xcp$t up$t upb$t dn$t dnb$t 0 0 is$t vc$t vdd 0 cp"
    echo "xcap$t vc$t 0 loopcap"
    lctl vc$t is$t $t
    echo ".ic v(vc$t)=$(awk "BEGIN{print $p/1000}")"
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
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".param T=$T tp=50p"
  echo "vdd vdd 0 {vdd}"
  for w in 0.3 1.3; do n=${w/./p}
    echo "vu$n u$n 0 pulse(0 {vdd} 1n {tp} {tp} ${w}n {T})"
    echo "vub$n ub$n 0 pulse({vdd} 0 1n {tp} {tp} ${w}n {T})"; done
  for p in $POINTS; do
    echo "vc$p vc$p 0 $(awk "BEGIN{print $p/1000}")"
    for x in A B C; do
      lctl vc$p is$x$p m$x$p
      case $x in A) U=0p3; N=0p3;; B) U=1p3; N=1p3;; C) U=1p3; N=0p3;; esac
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
  if ! ngspice -b "$D/$deck.cir" > "$D/$deck.log" 2>&1; then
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
    s0 = s1 - dr[0] * (s2 - s1) / (dr[1] - dr[0])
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
