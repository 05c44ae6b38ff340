#!/bin/bash
# xor3.sh: xor3 per-input delays and skew, xor3 and obuf output duty, obuf 20-80 % edge and power.
# Usage: benches/xor3.sh [corner ...]   (default: $SIGNOFF_CORNER, else tt ss ff)
# Needs the xor3 and obuf .subckt (default build/cells/{xor3,obuf}.spice, or $SIGNOFF_NETLIST).
# XOR_FREQS: reference frequencies in MHz (default 200 250: 600 and 750 MHz out); XOR_CLOAD (default 170f:
# the ADC's 150 fF clock input + 20 fF of wire). Prints name = value lines (ps, %, uW).
set -e
ROOT=${ROOT:-$(cd "$(dirname "$0")/.." && pwd)}
RUN=${SIGNOFF_DIR:?run through signoff sim, which sets SIGNOFF_DIR}; mkdir -p "$RUN"; RUN=$(realpath "$RUN")
if [ -n "$SIGNOFF_NETLIST" ]; then NL=".include $(realpath "$SIGNOFF_NETLIST")"
else NL=".include $ROOT/build/cells/xor3.spice
.include $ROOT/build/cells/obuf.spice"; fi
for c in ${*:-${SIGNOFF_CORNER:-tt ss ff}}; do
  HDR=$(realpath "${SIGNOFF_HEADER:?run through signoff sim, which writes the corner header}")
  for f in ${XOR_FREQS:-200 250}; do
    d=$RUN/xor3_${c}_$f; mkdir -p $d
    { echo "* xor3 bench $c $f MHz"; echo ".include $HDR"; echo "$NL"
      echo ".param tper=$(python3 -c "print(1/($f*1e6))") tedge=${XOR_TEDGE:-80p} cload=${XOR_CLOAD:-170f}"
      echo ".include $ROOT/benches/xor3.cir"; } > $d/run.cir
    (cd $d && ngspice -b run.cir > log 2>&1) || { echo "xor3.sh: ngspice failed, see $d/log" >&2; exit 1; }
    python3 - "$d/log" "$c" "$f" <<'PY'
import sys, re
log, c, f = sys.argv[1], sys.argv[2], float(sys.argv[3])
v = {}
for l in open(log):
    m = re.match(r'^(\w+)\s*=\s*([-+0-9.eE]+)', l.strip())
    if m: v[m.group(1)] = float(m.group(2))
ks = range(10, 16)
need = ['%s%s%d' % (n, e, k) for n in 'yo' for e in 'rf' for k in ks] + ['otr', 'otf', 'ytr', 'ytf', 'ix', 'io']
miss = [k for k in need if k not in v]
if miss: sys.exit('xor3.sh: measure failed: %s' % ' '.join(miss))
T = 1 / (f * 1e6); td = 1e-9; tramp = float(open(log.replace('log', 'run.cir')).read().split('tedge=')[1].split()[0].rstrip('p')) * 1e-12 / 0.6
vdd = {'tt': 1.8, 'ss': 1.71, 'ff': 1.89}[c]
tag = 'xor3_%s_%d' % (c, f)
# input crossings (ideal sources): rise of p_j at td + j T/3 + n T + tramp/2, fall half a period later
ins = []
for n in range(0, 7):
    for j, nm in enumerate(('a', 'b', 'c')):
        t0 = td + j * T / 3 + n * T + tramp / 2
        ins.append((t0, nm, 'r')); ins.append((t0 + T / 2, nm, 'f'))
ins.sort()
def after(t, lst):
    return min(x for x in lst if x > t)
yr = [v['yr%d' % k] for k in ks]; yf = [v['yf%d' % k] for k in ks]
orr = [v['or%d' % k] for k in ks]; of = [v['of%d' % k] for k in ks]
lo, hi = min(yr + yf), max(yr + yf) - T / 3
dl = {}
for t, nm, e in ins:
    if not (lo - T / 6 < t < hi - T / 6): continue
    # an input rising edge makes y fall (the other two inputs differ), a falling edge makes y rise
    ty = after(t, yf if e == 'r' else yr)
    dl.setdefault((nm, e), []).append(ty - t)
for (nm, e), x in sorted(dl.items()):
    print('%s_d_%s_%s = %.2f' % (tag, nm, 'rise' if e == 'r' else 'fall', sum(x) / len(x) * 1e12))
for e in 'rf':
    x = [sum(dl[(nm, e)]) / len(dl[(nm, e)]) for nm in 'abc']
    print('%s_skew_in_%s = %.2f' % (tag, 'rise' if e == 'r' else 'fall', (max(x) - min(x)) * 1e12))
def duty(r, fl):
    # high time of each output cycle: rise to the next fall, over the output period T/3
    out = []
    for t in r:
        nf = [x for x in fl if x > t]
        if nf: out.append((nf[0] - t) / (T / 3) * 100)
    return out
dy, do = duty(yr, yf), duty(orr, of)
print('%s_duty_y_pct_min = %.3f' % (tag, min(dy)))
print('%s_duty_y_pct_max = %.3f' % (tag, max(dy)))
print('%s_duty_out_pct_min = %.3f' % (tag, min(do)))
print('%s_duty_out_pct_max = %.3f' % (tag, max(do)))
print('%s_obuf_duty_err_pct = %.3f' % (tag, (sum(do) / len(do) - sum(dy) / len(dy))))
print('%s_out_edge_rise_2080 = %.1f' % (tag, v['otr'] * 1e12))
print('%s_out_edge_fall_2080 = %.1f' % (tag, v['otf'] * 1e12))
print('%s_y_edge_rise_2080 = %.1f' % (tag, v['ytr'] * 1e12))
print('%s_y_edge_fall_2080 = %.1f' % (tag, v['ytf'] * 1e12))
print('%s_power_xor3_uw = %.1f' % (tag, -v['ix'] * vdd * 1e6))
print('%s_power_obuf_uw = %.1f' % (tag, -v['io'] * vdd * 1e6))
PY
  done
done
