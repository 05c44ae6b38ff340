#!/usr/bin/env bash
# bands: stage delay of the line for the 8 bands with vctrl inside the corner's own lock window only: 50 mV
# inside the clamp levels V_lo and V_hi of cp, taken at the corner's operating point (cp with hlo or hold on, its
# is diode fed 100 uA, as benches/loop.py finds them).
# Command bench: needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD; runs from the repo root.
# Two ngspice sessions, one thread each: the clamp levels (two idle pumps at the operating point), then the line,
# whose band sources and vctrl are altered in place (the kit's models load once).
# Only the points the rows take: every band at V_lo + 50 mV and V_hi - 50 mV (fout_low, fout_high, overlap, range
# over step), bands 0 and 7 at two points more (vctrl at 333 ps in band 0 and at 521 ps in band 7).
# Prints: v_lo_clamp_v, v_hi_clamp_v (the clamp levels used), fout_low_mhz, fout_high_mhz, overlap_min_pct,
# vctrl_333ps_band0, vctrl_521ps_band7 and per band band<b>_dhi_ps (D at V_hi - 50 mV, the band's shortest in the
# window), band<b>_dlo_ps (D at V_lo + 50 mV, its longest), band<b>_range (D(lo)/D(hi)), band<b>_range_over_step
# (range / (D_{b+1}(hi)/D_b(hi)), b = 0..6), and '# cpu_s: N'. The taps' duty at 200 MHz is bench phases'
# (benches/pi.sh phases).
# D is taken on one edge, the reference's rising edge into the settled line, with no edge behind it: at the slow
# end of the slow bands (ff, -40 C, high resistors) the next 200 MHz edge caught the first between tap 8 and 12.
set -euo pipefail
ROOT=$(pwd)
: "${SIGNOFF_HEADER:?run through signoff sim, which sets SIGNOFF_HEADER}" "${SIGNOFF_NETLIST:?run through signoff sim}"
: "${SIGNOFF_DIR:?run through signoff sim, which sets SIGNOFF_DIR}"
VDD=${SIGNOFF_VDD:-1.8}
MARGIN=0.05                                            # the lock window: 50 mV inside each clamp level
VMID="0.65 0.95"                                       # the two more points of bands 0 and 7
VTH=$(python3 -c "print($VDD/2)")
mkdir -p "$SIGNOFF_DIR"
SIGNOFF_DIR=$(realpath "$SIGNOFF_DIR"); HDR=$(realpath "$SIGNOFF_HEADER"); NET=$(realpath "$SIGNOFF_NETLIST")   # decks run inside SIGNOFF_DIR
deck="$SIGNOFF_DIR/bands.cir"
# the clamp levels: a deck of its own, two idle pumps (up, dn low), one with hold on and one with hlo on, each is
# diode fed 100 uA (the line's current in the window), at the operating point
{ echo "* bands: cp's clamp levels at the operating point (hold on: vclh = V_hi; hlo on: vcll = V_lo)"
  echo ".include $HDR"; echo ".include $NET"; echo "Vdd vdd 0 {vdd}"
  echo "xcph 0 vdd 0 vdd vdd 0 ish vclh vdd 0 cp"; echo "xcpl 0 vdd 0 vdd 0 vdd isl vcll vdd 0 cp"
  echo "iish ish 0 100u"; echo "iisl isl 0 100u"
  echo ".control"; echo "set num_threads=1"; echo "op"; echo 'echo "CLAMP $&v(vclh) $&v(vcll)"'
  echo ".endc"; echo ".end"; } > "$SIGNOFF_DIR/clamps.cir"
if ! (cd "$SIGNOFF_DIR" && /usr/bin/time -f "%U %S" -o "$SIGNOFF_DIR/clamps.time" ngspice -b clamps.cir) > "$SIGNOFF_DIR/clamps.log" 2>&1; then
  echo "bands: ngspice failed on the clamp deck (see $SIGNOFF_DIR/clamps.log)" >&2; exit 1
fi
CLAMP=$(sed -n 's/^CLAMP \([0-9.eE+-]*\) \([0-9.eE+-]*\)$/\1 \2/p' "$SIGNOFF_DIR/clamps.log" | head -1)
V_HIC=${CLAMP%% *}; V_LOC=${CLAMP##* }
[ -n "$CLAMP" ] && [ "$V_HIC" != "$V_LOC" ] || { echo "bands: no clamp levels in $SIGNOFF_DIR/clamps.log" >&2; exit 1; }
# control block: per band, the window's low end first, on a run as long as 1.35 x the band below's low-end delay
# needs (band 0: 12 ns, D up to 0.9 ns); the band's other points run only as long as its low-end delay needs:
# tstop = tap0's edge + 12 D + 0.5 ns. A run too short fails the bench.
python3 - "$VDD" "$MARGIN" "$VMID" "$VTH" "$V_LOC" "$V_HIC" > "$SIGNOFF_DIR/bands.control" <<'PY'
import sys
vdd, m, vmid, vth = sys.argv[1], float(sys.argv[2]), sys.argv[3].split(), sys.argv[4]
vlo, vhi = f"{float(sys.argv[5]) + m:.5f}", f"{float(sys.argv[6]) - m:.5f}"
out = []
for b in range(8):
    bits = [(b >> 2) & 1, (b >> 1) & 1, b & 1]
    out += [f"alter Vb2 dc = {bits[0] * float(vdd)}", f"alter Vb1 dc = {bits[1] * float(vdd)}",
            f"alter Vb0 dc = {bits[2] * float(vdd)}"]
    pts = [vlo] + (vmid if b in (0, 7) else []) + [vhi]
    for k, v in enumerate(pts):
        out += [f"alter Vc dc = {v}",
                ("tran 40p 12n 0 100p" if b == 0 else "tran 40p $tlo 0 100p") if k == 0 else "tran 40p $tsx 0 100p",
                f"meas tran ta when v(t0)={vth} fall=1",
                f"meas tran tb when v(t12)={vth} fall=1",
                "let dps = (tb - ta) / 12 * 1e12",
                "let isua = i(Vis)[0] * 1e6",
                f'echo "POINT {b} {v} $&dps $&isua"']
        if k == 0:
            out += ["let tsv = ta + (tb - ta) + 0.5e-9",
                    'set tsx = "$&tsv"',
                    "let tlv = ta + 1.35 * (tb - ta) + 0.6e-9",
                    'set tlo = "$&tlv"']
        out += ["destroy all"]
print("\n".join(out))
PY
python3 - "$SIGNOFF_DIR/bands.control" benches/bands.cir "$deck" "$HDR" "$NET" "$ROOT" "$VDD" <<'PY'
import sys
ctl, src, dst, hdr, net, root, vdd = sys.argv[1:]
s = open(src).read().replace("@HEADER@", hdr).replace("@NETLIST@", net).replace("@ROOT@", root).replace("@VDD@", vdd)
open(dst, "w").write(s.replace("@CONTROL@", open(ctl).read()))
PY
if ! (cd "$SIGNOFF_DIR" && /usr/bin/time -f "%U %S" -o "$SIGNOFF_DIR/bands.time" ngspice -b "$deck") > "$SIGNOFF_DIR/bands.log" 2>&1; then
  echo "bands: ngspice failed (see $SIGNOFF_DIR/bands.log)" >&2; exit 1
fi
if grep -qiE '^(error|.*error:)|no such vector' "$SIGNOFF_DIR/bands.log"; then
  echo "bands: ngspice reported an error or a failed measure (see $SIGNOFF_DIR/bands.log)" >&2; exit 1
fi
grep '^POINT' "$SIGNOFF_DIR/bands.log" | sed 's/^POINT //' > "$SIGNOFF_DIR/bands.dat" || true
python3 - "$SIGNOFF_DIR" "$MARGIN" "$VMID" "$V_LOC" "$V_HIC" <<'PY'
import sys
d, m, vmid = sys.argv[1], float(sys.argv[2]), [float(v) for v in sys.argv[3].split()]
vlc, vhc = float(sys.argv[4]), float(sys.argv[5])
print(f"v_hi_clamp_v = {vhc:.4f}")
print(f"v_lo_clamp_v = {vlc:.4f}")
vlo, vhi = vlc + m, vhc - m
print(f"# window: vctrl {vlo:.4f}..{vhi:.4f} V, 50 mV inside the clamp levels")
D, I, V = {}, {}, {}
allrows = [l.split() for l in open(f"{d}/bands.dat")]
for b in range(8):
    rows = [r for r in allrows if r[0] == str(b)]       # b v D_ps Is_uA
    want = 2 + (len(vmid) if b in (0, 7) else 0)
    if len(rows) != want:
        sys.exit(f"bands: band {b}: {len(rows)} of {want} points measured")
    try:
        rows.sort(key=lambda r: float(r[1]))
        V[b] = [float(r[1]) for r in rows]
        D[b] = [float(r[2]) for r in rows]
        I[b] = [float(r[3]) for r in rows]
    except ValueError:
        sys.exit(f"bands: band {b}: a delay measure failed")
    if min(D[b]) <= 0:
        sys.exit(f"bands: band {b}: non-positive delay")
f = lambda dps: 1e6 / (4 * dps)          # MHz: fout = 3 / (12 D) = 1 / (4 D)
dhi = {b: D[b][-1] for b in D}           # vctrl = V_hi - 50 mV: shortest
dlo = {b: D[b][0] for b in D}            # vctrl = V_lo + 50 mV: longest
dmax, dmin = max(max(D[b]) for b in D), min(min(D[b]) for b in D)
for b in D:
    print(f"# band {b}: vctrl " + " ".join(f"{x:.2f}" for x in V[b]) + "  D ps " + " ".join(f"{x:.1f}" for x in D[b])
          + "  Is uA " + " ".join(f"{x:.1f}" for x in I[b]))
print(f"fout_low_mhz = {f(dmax):.2f}")
print(f"fout_high_mhz = {f(dmin):.2f}")
ov = []
for b in range(7):                       # band b+1 (slower) top against band b bottom, % of the meeting point
    top, bot = f(dhi[b + 1]), f(dlo[b])
    ov.append(100 * (top - bot) / (0.5 * (top + bot)))
print("# overlap % of bands 0/1 .. 6/7: " + " ".join(f"{x:.1f}" for x in ov))
print(f"overlap_min_pct = {min(ov):.2f}")
def vat(b, target):                      # vctrl where band b gives target ps; 1/D (about linear in Is,
    x, y = V[b], [1.0 / q for q in D[b]] # so in vctrl) is interpolated between measured points
    target = 1.0 / target
    for i in range(len(x) - 1):
        if (y[i] - target) * (y[i + 1] - target) <= 0 and y[i] != y[i + 1]:
            return x[i] + (target - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])
    return None
for name, b, t in (("vctrl_333ps_band0", 0, 333.0), ("vctrl_521ps_band7", 7, 521.0)):
    v = vat(b, t)
    if v is None:
        print(f"# {name}: {t:.0f} ps not reached inside {vlo:.3f}..{vhi:.3f} V (band {b} spans {dhi[b]:.1f}..{dlo[b]:.1f} ps); -1 is a sentinel")
        v = -1
    print(f"{name} = {v:.4f}")
for b in range(8):
    print(f"band{b}_dhi_ps = {dhi[b]:.2f}")
    print(f"band{b}_dlo_ps = {dlo[b]:.2f}")
    print(f"band{b}_range = {dlo[b] / dhi[b]:.4f}")
    if b < 7:
        print(f"band{b}_range_over_step = {(dlo[b] / dhi[b]) / (dhi[b + 1] / dhi[b]):.4f}")
cpu = 0.0
for f in ("clamps.time", "bands.time"):
    u, s = open(f"{d}/{f}").read().split()[-2:]
    cpu += float(u) + float(s)
print(f"# cpu_s: {cpu:.0f}")
PY
