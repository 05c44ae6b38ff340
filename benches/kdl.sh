#!/usr/bin/env bash
# kdl: the line's lock point and delay gain at 200 MHz (T = 5 ns, one stage = T/12 = 416.7 ps).
# 1) D(V_hi) of the 8 bands; the band search's rule picks the slowest band with 12 D(V_hi) < 0.857 T.
# 2) In that band, D and Is at vctrl = 0.35 .. 1.35 V (0.1 V steps): vctrl where D = T/12, K_DL = dD/dvctrl
#    (per stage and for the 12 stages tap0 -> tap12), the starving current Is (copy sunk at `is`) and
#    G = dIs/dvctrl there. Reuses benches/bands.cir's circuit. Env as for bands.sh (SIGNOFF_*).
set -euo pipefail
ROOT=$(pwd)
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
VDD=${SIGNOFF_VDD:-1.8}
VTH=$(python3 -c "print($VDD/2)")
mkdir -p "$SIGNOFF_DIR"
SIGNOFF_DIR=$(realpath "$SIGNOFF_DIR"); HDR=$(realpath "$SIGNOFF_HEADER"); NET=$(realpath "$SIGNOFF_NETLIST")   # decks run inside SIGNOFF_DIR
circuit() {   # the bands.cir circuit without its control block
  sed -e "s|@HEADER@|$HDR|" -e "s|@NETLIST@|$NET|" -e "s|@ROOT@|$ROOT|" \
      -e "s|@B2@|0|" -e "s|@B1@|0|" -e "s|@B0@|0|" -e '/^\.control/,$d' benches/bands.cir
}
point() {     # $1 = vctrl
  cat <<CTL
  alterparam vc = $1
  reset
  tran 40p 24n
  meas tran ta when v(t0)=$VTH rise=2
  meas tran tb when v(t12)=$VTH rise=2
  let dps = (tb - ta) / 12 * 1e12
  let isua = i(Vis)[0] * 1e6
CTL
}
deck="$SIGNOFF_DIR/kdl_hi.cir"
{ circuit; echo ".control"; echo "set num_threads=1"
  for b in 0 1 2 3 4 5 6 7; do
    echo "  alterparam bb2 = $(( (b >> 2) & 1 ))"; echo "  alterparam bb1 = $(( (b >> 1) & 1 ))"; echo "  alterparam bb0 = $(( b & 1 ))"
    point 1.35; echo "  echo \"HI $b \$&dps\""
  done; echo ".endc"; echo ".end"; } > "$deck"
(cd "$SIGNOFF_DIR" && ngspice -b "$deck") > "$SIGNOFF_DIR/kdl_hi.log" 2>&1 || { echo "kdl: ngspice failed (kdl_hi)" >&2; exit 1; }
band=$(python3 - "$SIGNOFF_DIR/kdl_hi.log" <<'PY'
import sys, re
d = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^HI (\d) (\S+)", open(sys.argv[1]).read(), re.M)}
if len(d) != 8: sys.exit("kdl: a D(V_hi) measure failed")
thr = 0.857 * 5000.0 / 12
ok = [b for b in d if d[b] < thr]
print(max(ok) if ok else 0)
PY
)
deck="$SIGNOFF_DIR/kdl_band.cir"
{ circuit; echo ".control"; echo "set num_threads=1"
  echo "  alterparam bb2 = $(( (band >> 2) & 1 ))"; echo "  alterparam bb1 = $(( (band >> 1) & 1 ))"; echo "  alterparam bb0 = $(( band & 1 ))"
  for v in 0.35 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25 1.35; do point $v; echo "  echo \"PT $v \$&dps \$&isua\""; done
  echo ".endc"; echo ".end"; } > "$deck"
(cd "$SIGNOFF_DIR" && ngspice -b "$deck") > "$SIGNOFF_DIR/kdl_band.log" 2>&1 || { echo "kdl: ngspice failed (kdl_band)" >&2; exit 1; }
python3 - "$SIGNOFF_DIR" "$band" <<'PY'
import sys, re
d, band = sys.argv[1], int(sys.argv[2])
hi = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^HI (\d) (\S+)", open(f"{d}/kdl_hi.log").read(), re.M)}
pts = [(float(a), float(b), float(c)) for a, b, c in re.findall(r"^PT (\S+) (\S+) (\S+)", open(f"{d}/kdl_band.log").read(), re.M)]
if len(pts) != 11: sys.exit("kdl: a band measure failed")
T12 = 5000.0 / 12
print("# D(V_hi) ps by band: " + " ".join(f"{hi[b]:.1f}" for b in range(8)) + f"; search threshold {0.857*5000/12:.1f} ps")
print("# band %d: vctrl D_ps Is_uA: " % band + "; ".join(f"{v:.2f} {x:.1f} {i:.1f}" for v, x, i in pts))
v, D, I = [p[0] for p in pts], [p[1] for p in pts], [p[2] for p in pts]
k = next((i for i in range(len(v) - 1) if (D[i] - T12) * (D[i + 1] - T12) <= 0), None)
if k is None: sys.exit(f"kdl: band {band} does not reach {T12:.1f} ps inside the window")
vl = v[k] + (T12 - D[k]) * (v[k + 1] - v[k]) / (D[k + 1] - D[k])
def slope(y):   # derivative at vl from the quadratic through the three nearest points
    j = min(max(min(range(len(v)), key=lambda i: abs(v[i] - vl)), 1), len(v) - 2)
    x0, x1, x2 = v[j - 1], v[j], v[j + 1]; y0, y1, y2 = y[j - 1], y[j], y[j + 1]
    return (y0 * (2 * vl - x1 - x2) / ((x0 - x1) * (x0 - x2)) + y1 * (2 * vl - x0 - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (2 * vl - x0 - x1) / ((x2 - x0) * (x2 - x1)))
is_l = I[k] + (vl - v[k]) * (I[k + 1] - I[k]) / (v[k + 1] - v[k])
kdl = slope(D); g = slope(I)
print(f"lock_band = {band}")
print(f"vctrl_lock_v = {vl:.4f}")
print(f"kdl_stage_ps_per_v = {kdl:.2f}")
print(f"kdl_line_ps_per_v = {12 * kdl:.2f}")
print(f"is_lock_ua = {is_l:.2f}")
print(f"g_ua_per_v = {g:.2f}")
print(f"d_g_over_is_ps_per_v = {-T12 * g / is_l:.2f}")
PY
