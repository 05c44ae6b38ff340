#!/usr/bin/env bash
# bands: stage delay of the line for all 8 bands with vctrl forced at points inside V_lo..V_hi only.
# Command bench: needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD; runs from the repo root.
# One ngspice session, one thread: the band sources and vctrl are altered in place (the kit's models load once).
# Prints: fout_low_mhz, fout_high_mhz, overlap_min_pct, vctrl_333ps_band0, vctrl_521ps_band7 and per band
# band<b>_dhi_ps (D at vctrl = V_hi, the band's shortest), band<b>_dlo_ps (D at V_lo, its longest),
# band<b>_range (D(V_lo)/D(V_hi)), band<b>_range_over_step (range / (D_{b+1}(V_hi)/D_b(V_hi)), b = 0..6),
# tap_duty_dev_pct (largest |duty - 50 %| of tap0 over bands and points: the taps' common duty error).
set -euo pipefail
ROOT=$(pwd)
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
VDD=${SIGNOFF_VDD:-1.8}
V_LO=0.35
V_HI=1.35
VPTS="0.35 0.55 0.75 0.95 1.15 1.35"                   # V_lo .. V_hi in 6 points, never outside
TSTOP=24n                                               # second edge of tap12 up to D = 1.2 ns
VTH=$(python3 -c "print($VDD/2)")
mkdir -p "$SIGNOFF_DIR"
SIGNOFF_DIR=$(realpath "$SIGNOFF_DIR"); HDR=$(realpath "$SIGNOFF_HEADER"); NET=$(realpath "$SIGNOFF_NETLIST")   # decks run inside SIGNOFF_DIR
deck="$SIGNOFF_DIR/bands.cir"
sed -e "s|@HEADER@|$HDR|" -e "s|@NETLIST@|$NET|" -e "s|@ROOT@|$ROOT|" -e "s|@VDD@|$VDD|g" \
    -e "s|@VPTS@|$VPTS|" -e "s|@TSTOP@|$TSTOP|" -e "s|@VTH@|$VTH|g" benches/bands.cir > "$deck"
if ! (cd "$SIGNOFF_DIR" && ngspice -b "$deck") > "$SIGNOFF_DIR/bands.log" 2>&1; then
  echo "bands: ngspice failed (see $SIGNOFF_DIR/bands.log)" >&2; exit 1
fi
if grep -qiE '^(error|.*error:)' "$SIGNOFF_DIR/bands.log"; then
  echo "bands: ngspice reported an error (see $SIGNOFF_DIR/bands.log)" >&2; exit 1
fi
grep '^POINT' "$SIGNOFF_DIR/bands.log" | sed 's/^POINT //' > "$SIGNOFF_DIR/bands.dat" || true
python3 - "$SIGNOFF_DIR" "$V_LO" "$V_HI" "$VPTS" <<'PY'
import sys
d, vlo, vhi, vpts = sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), [float(v) for v in sys.argv[4].split()]
D, I, DU = {}, {}, {}
allrows = [l.split() for l in open(f"{d}/bands.dat")]
for b in range(8):
    rows = [r for r in allrows if r[0] == str(b)]       # b v D_ps Is_uA duty_pct
    if len(rows) != len(vpts):
        sys.exit(f"bands: band {b}: {len(rows)} of {len(vpts)} points measured")
    try:
        D[b] = [float(r[2]) for r in rows]
        I[b] = [float(r[3]) for r in rows]
        DU[b] = [float(r[4]) for r in rows]
    except ValueError:
        sys.exit(f"bands: band {b}: a delay measure failed")
    if min(D[b]) <= 0:
        sys.exit(f"bands: band {b}: non-positive delay")
f = lambda dps: 1e6 / (4 * dps)          # MHz: fout = 3 / (12 D) = 1 / (4 D)
dhi = {b: D[b][-1] for b in D}           # vctrl = V_hi: shortest
dlo = {b: D[b][0] for b in D}            # vctrl = V_lo: longest
dmax, dmin = max(max(D[b]) for b in D), min(min(D[b]) for b in D)
print("# D in ps at vctrl " + " ".join(str(v) for v in vpts))
for b in D:
    print(f"# band {b}: " + " ".join(f"{x:.1f}" for x in D[b]) + "   Is uA: " + " ".join(f"{x:.1f}" for x in I[b]))
print(f"fout_low_mhz = {f(dmax):.2f}")
print(f"fout_high_mhz = {f(dmin):.2f}")
ov = []
for b in range(7):                       # band b+1 (slower) top against band b bottom, % of the meeting point
    top, bot = f(dhi[b + 1]), f(dlo[b])
    ov.append(100 * (top - bot) / (0.5 * (top + bot)))
print(f"overlap_min_pct = {min(ov):.2f}")
def vat(b, target):                      # vctrl where band b gives target ps; 1/D (about linear in Is,
    x, y = vpts, [1.0 / q for q in D[b]] # so in vctrl) is interpolated
    target = 1.0 / target
    for i in range(len(x) - 1):
        if (y[i] - target) * (y[i + 1] - target) <= 0 and y[i] != y[i + 1]:
            return x[i] + (target - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])
    return None
for name, b, t in (("vctrl_333ps_band0", 0, 333.0), ("vctrl_521ps_band7", 7, 521.0)):
    v = vat(b, t)
    if v is None:
        print(f"# {name}: {t:.0f} ps not reached inside {vlo}..{vhi} V (band {b} spans {dhi[b]:.1f}..{dlo[b]:.1f} ps); -1 is a sentinel")
        v = -1
    print(f"{name} = {v:.4f}")
dev = max(abs(x - 50.0) for b in DU for x in DU[b])
print("# tap0 duty % at vctrl " + " ".join(str(v) for v in vpts))
for b in DU:
    print(f"# band {b}: " + " ".join(f"{x:.2f}" for x in DU[b]))
print(f"tap_duty_dev_pct = {dev:.3f}")
for b in range(8):
    print(f"band{b}_dhi_ps = {dhi[b]:.2f}")
    print(f"band{b}_dlo_ps = {dlo[b]:.2f}")
    print(f"band{b}_range = {dlo[b] / dhi[b]:.4f}")
    if b < 7:
        print(f"band{b}_range_over_step = {(dlo[b] / dhi[b]) / (dhi[b + 1] / dhi[b]):.4f}")
PY
