#!/usr/bin/env bash
# bands: stage delay of the line for the 8 bands with vctrl forced at points inside V_lo..V_hi only.
# Command bench: needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD; runs from the repo root.
# One ngspice session, one thread: the band sources and vctrl are altered in place (the kit's models load once).
# Only the points the rows take: every band at V_lo and V_hi (fout_low, fout_high, overlap, range over step),
# bands 0 and 7 at two points more (vctrl at 333 ps in band 0 and at 521 ps in band 7).
# Prints: fout_low_mhz, fout_high_mhz, overlap_min_pct, vctrl_333ps_band0, vctrl_521ps_band7 and per band
# band<b>_dhi_ps (D at vctrl = V_hi, the band's shortest), band<b>_dlo_ps (D at V_lo, its longest),
# band<b>_range (D(V_lo)/D(V_hi)), band<b>_range_over_step (range / (D_{b+1}(V_hi)/D_b(V_hi)), b = 0..6),
# and '# cpu_s: N'. The taps' duty at 200 MHz is bench phases' (benches/pi.sh phases).
# D is taken on one edge, the reference's rising edge into the settled line, with no edge behind it: at the slow
# end of the slow bands (ff, -40 C, high resistors) the next 200 MHz edge caught the first between tap 8 and 12.
set -euo pipefail
ROOT=$(pwd)
: "${SIGNOFF_HEADER:?run through signoff sim, which sets SIGNOFF_HEADER}" "${SIGNOFF_NETLIST:?run through signoff sim}"
: "${SIGNOFF_DIR:?run through signoff sim, which sets SIGNOFF_DIR}"
VDD=${SIGNOFF_VDD:-1.8}
V_LO=0.35
V_HI=1.35
VMID="0.65 0.95"                                       # the two more points of bands 0 and 7
VTH=$(python3 -c "print($VDD/2)")
mkdir -p "$SIGNOFF_DIR"
SIGNOFF_DIR=$(realpath "$SIGNOFF_DIR"); HDR=$(realpath "$SIGNOFF_HEADER"); NET=$(realpath "$SIGNOFF_NETLIST")   # decks run inside SIGNOFF_DIR
deck="$SIGNOFF_DIR/bands.cir"
# control block: per band, V_lo first, on a run as long as 1.35 x the band below's V_lo delay needs (band 0:
# 12 ns, D up to 0.9 ns); the band's other points run only as long as its V_lo delay needs: tstop = tap0's
# edge + 12 D + 0.5 ns. A run too short fails the bench.
python3 - "$VDD" "$V_LO" "$V_HI" "$VMID" "$VTH" > "$SIGNOFF_DIR/bands.control" <<'PY'
import sys
vdd, vlo, vhi, vmid, vth = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4].split(), sys.argv[5]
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
python3 - "$SIGNOFF_DIR" "$V_LO" "$V_HI" "$VMID" <<'PY'
import sys
d, vlo, vhi, vmid = sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), [float(v) for v in sys.argv[4].split()]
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
dhi = {b: D[b][-1] for b in D}           # vctrl = V_hi: shortest
dlo = {b: D[b][0] for b in D}            # vctrl = V_lo: longest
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
        print(f"# {name}: {t:.0f} ps not reached inside {vlo}..{vhi} V (band {b} spans {dhi[b]:.1f}..{dlo[b]:.1f} ps); -1 is a sentinel")
        v = -1
    print(f"{name} = {v:.4f}")
for b in range(8):
    print(f"band{b}_dhi_ps = {dhi[b]:.2f}")
    print(f"band{b}_dlo_ps = {dlo[b]:.2f}")
    print(f"band{b}_range = {dlo[b] / dhi[b]:.4f}")
    if b < 7:
        print(f"band{b}_range_over_step = {(dlo[b] / dhi[b]) / (dhi[b + 1] / dhi[b]):.4f}")
u, s = open(f"{d}/bands.time").read().split()[-2:]
print(f"# cpu_s: {float(u) + float(s):.0f}")
PY
