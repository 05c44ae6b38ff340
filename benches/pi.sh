#!/bin/bash
# pi.sh: delay of the pi against code (16 codes) at the corners and reference frequencies given.
# Usage: benches/pi.sh [corner ...]   (default: $SIGNOFF_CORNER, else tt ss ff)
# Needs: SIGNOFF_NETLIST (a file with the pi .subckt; default build/cells/pi.spice) and SIGNOFF_HEADER, the
# corner header that signoff writes: run it as `signoff sim signoff/tripler.toml pitrim --corner tt`.
# PI_CL: load on y (default 15f: one xor3 input). PI_FREQS: tap frequencies in MHz (default 200 250).
# Prints name = value lines (ps, %, uW); exits non-zero if ngspice or a measure fails.
set -e
ROOT=${ROOT:-$(cd "$(dirname "$0")/.." && pwd)}
NETLIST=$(realpath "${SIGNOFF_NETLIST:-$ROOT/build/cells/pi.spice}")
RUN=${SIGNOFF_DIR:-/tmp/pi_bench.$$}; mkdir -p "$RUN"; RUN=$(realpath "$RUN")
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
    print('pi_%s.delay_c%d = %.2f' % (tag, k, d[k] * 1e12))
for k in range(16):
    print('pi_%s.rf_c%d = %.2f' % (tag, k, (v['df%d' % k] - v['dr%d' % k]) * 1e12))
print('pi_%s.step_min = %.2f' % (tag, min(st) * 1e12))
print('pi_%s.step_max = %.2f' % (tag, max(st) * 1e12))
print('pi_%s.step_max_pct_stage = %.3f' % (tag, max(st) / (T / 12) * 100))
print('pi_%s.range_lo = %.2f' % (tag, (d[0] - d[8]) * 1e12))
print('pi_%s.range_hi = %.2f' % (tag, (d[15] - d[8]) * 1e12))
print('pi_%s.range_lo_pct_stage = %.2f' % (tag, (d[0] - d[8]) / (T / 12) * 100))
print('pi_%s.range_hi_pct_stage = %.2f' % (tag, (d[15] - d[8]) / (T / 12) * 100))
print('pi_%s.monotonic = %d' % (tag, int(min(st) > 0)))
dd = [abs(v['df%d' % k] - v['dr%d' % k]) / T * 100 for k in range(16)]
print('pi_%s.duty_dist_pct_T_max = %.3f' % (tag, max(dd)))
print('pi_%s.power_uw_code8 = %.1f' % (tag, -v['i8'] * 1e6 * (1.8 if c == 'tt' else (1.71 if c == 'ss' else 1.89))))
print('pi_%s.edge_2080_code8 = %.1f' % (tag, v['tr8'] * 1e12))
PY
  done
done
