#!/usr/bin/env bash
# refdet bench (command bench): the reference-loss timer on clk_div, and the samplers' toggle flop.
# Deck 1: a 160 MHz reference (PULSE, 100 ps edges, through a kit inverter pair) -> div4 -> clk_div (40 MHz)
# -> refdet (bias from biasgen ib4); ref_lost drives a logic input (0.42/0.84). The reference runs 0-2 us
# (no trip allowed), stops high at 2 us (after a rising edge), returns at 2.6 us, stops low at 3.2 us (after
# a falling edge), returns at 3.8 us; the run ends at 4.2 us.
# Trip time: from the reference's last edge to ref_lost rising (vdd/2); release time: from the reference's
# first edge back to ref_lost falling (the first clk_div edge comes 1-4 reference periods later).
# Deck 2: tflop on the samplers' clock: a 200 MHz tap-like clock (250 ps edges) -> tbuf -> clkr, which also
# clocks 11 sflops (the samplers); tflop's tog must toggle once a clock rising edge.
# Prints: refdet_trip_high_ns, refdet_trip_low_ns, refdet_trip_ns (the shorter), refdet_trip_max_ns,
# refdet_release_ns (the longer of the two returns), refdet_false_trip (1 if ref_lost rose while the reference
# ran), refdet_vc_max_running_v (the timer's peak while running), refdet_power_uw, tflop_toggles,
# tflop_clocks, tflop_ok (1 if every clock edge toggled tog), and # cpu_s. Exits non-zero if a run or a
# measure fails.
set -euo pipefail
: "${SIGNOFF_HEADER:?run through signoff}" "${SIGNOFF_NETLIST:?run through signoff}" "${SIGNOFF_DIR:?run through signoff}"
mkdir -p "$SIGNOFF_DIR"
D=$(realpath "$SIGNOFF_DIR"); HDR=$(realpath "$SIGNOFF_HEADER"); NET=$(realpath "$SIGNOFF_NETLIST")
VDD=${SIGNOFF_VDD:-$(awk '/^.param vdd/{split($2,a,"="); print a[2]}' "$HDR")}
H=$(awk "BEGIN{print $VDD/2}")
DRV='* kit inverter pair (1/2 then 2/4) as a source impedance
.subckt drv a y vdd vss
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drv
.subckt lin a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lin'
# reference edges: period 6.25 ns, rising at 1 ns + n T; stop high after the rising edge at 2 us - ..., etc.
REF=$(python3 - "$VDD" <<'PY'
import sys
v = float(sys.argv[1]); T = 6.25e-9; tr = 100e-12
runs = [(0.0, 2.0e-6, 1), (2.6e-6, 3.2e-6, 0), (3.8e-6, 4.2e-6, None)]   # (from, to, level it stops at)
pts = [(0.0, 0.0)]
lvl = 0
last, first = [], []
for a, b, stop in runs:
    t = a + 1e-9
    first.append(t)
    while True:
        pts += [(t, lvl * v), (t + tr, (1 - lvl) * v)]
        lvl = 1 - lvl
        if t + T / 2 > b and (stop is None or lvl == stop):
            last.append(t)
            break
        t += T / 2
print(' '.join(f'{t:.6e} {x:.4g}' for t, x in pts), last[0], last[1], first[1], first[2])
PY
)
read -r -a R <<< "$REF"
n=${#R[@]}
LAST_H=${R[$((n-4))]}; LAST_L=${R[$((n-3))]}; RET1=${R[$((n-2))]}; RET2=${R[$((n-1))]}
PWL="${R[*]:0:$((n-4))}"
cat > "$D/refdet.cir" <<EOD
* refdet bench: reference stops and returns (written by benches/refdet.sh)
.include $HDR
.include $NET
$DRV
Vdd vdd 0 $VDD
Vr vr 0 $VDD
Vs sref 0 PWL($PWL)
xdr sref ref vdd 0 drv
xdiv ref vdd clk_div vdd 0 div4
xb vdd ib1 ib2 ib3 ib4 vdd 0 biasgen
rb1 ib1 vdd 1e5
rb2 ib2 vdd 1e5
rb3 ib3 vdd 1e5
xr clk_div ib4 ref_lost vr 0 refdet
xl ref_lost vdd 0 lin
.options method=trap
* largest step 250 ps: the trip times within 0.1 ns and the timer's peak within 2 % of a 100 ps step, in 2/3 of its CPU
* (tt, 2026-12-21)
.tran 50p 4.2u 0 250p
.control
set num_threads=1
run
meas tran vcmax max v(xr.vc) from=0.3u to=2u
meas tran rlmax max v(ref_lost) from=0.3u to=$LAST_H
meas tran trh when v(ref_lost)=$H rise=1 from=$LAST_H
meas tran rlh when v(ref_lost)=$H fall=1 from=$RET1
meas tran trl when v(ref_lost)=$H rise=1 from=$LAST_L
meas tran rll when v(ref_lost)=$H fall=1 from=$RET2
meas tran ir avg i(Vr) from=0.5u to=2u
.endc
.end
EOD
cat > "$D/tflop.cir" <<EOD
* tflop on the samplers' clock (written by benches/refdet.sh)
.include $HDR
.include $NET
Vdd vdd 0 $VDD
Vt tap0 0 PULSE(0 $VDD 1n 417p 417p 2.083n 5n)
xtb tap0 clkr clkf vdd 0 tbuf
xs dx clkr qs qsb vdd 0 sflop m=11
xsf dx clkf qf qfb vdd 0 sflop m=11
Vd dx 0 PULSE(0 $VDD 2n 417p 417p 2.083n 5n)
xt clkr tog vdd 0 tflop
ctog tog 0 5f
.options method=trap
* largest step 25 ps (a tenth of the clock's 250 ps edge): the same toggles and periods as a 10 ps step (tt, 2026-12-21)
.tran 10p 103n 0 25p
.control
set num_threads=1
run
meas tran ntog_r trig v(tog) val=$H rise=1 targ v(tog) val=$H rise=10
meas tran nclk trig v(clkr) val=$H rise=3 targ v(clkr) val=$H rise=21
.endc
.end
EOD
t0=$(awk '{print $14+$15+$16+$17}' /proc/$$/stat)
for deck in refdet tflop; do
  (cd "$D" && ngspice -b $deck.cir > $deck.log 2>&1) || { echo "refdet: ngspice failed on $deck, see $D/$deck.log" >&2; exit 1; }
done
awk -v lh="$LAST_H" -v ll="$LAST_L" -v r1="$RET1" -v r2="$RET2" -v v="$VDD" '
  $2 == "=" && !($1 in m) { m[$1] = $3 }
  END {
    split("vcmax rlmax trh rlh trl rll ir", need, " ")
    for (i in need) if (!(need[i] in m)) { print "refdet: measure " need[i] " failed" > "/dev/stderr"; exit 1 }
    th = (m["trh"] - lh) * 1e9; tl = (m["trl"] - ll) * 1e9
    printf "refdet_trip_high_ns = %.2f\nrefdet_trip_low_ns = %.2f\n", th, tl
    printf "refdet_trip_ns = %.2f\nrefdet_trip_max_ns = %.2f\n", (th < tl ? th : tl), (th > tl ? th : tl)
    a = (m["rlh"] - r1) * 1e9; b = (m["rll"] - r2) * 1e9
    printf "refdet_release_after_high_ns = %.2f\nrefdet_release_after_low_ns = %.2f\n", a, b
    printf "refdet_release_ns = %.2f\n", (a > b ? a : b)
    printf "refdet_false_trip = %d\nrefdet_vc_max_running_v = %.4f\n", (m["rlmax"] > v / 2), m["vcmax"]
    printf "refdet_power_uw = %.2f\n", -m["ir"] * v * 1e6
  }' < <(grep -E "^(vcmax|rlmax|trh|rlh|trl|rll|ir) += " "$D/refdet.log")
awk '
  $2 == "=" && !($1 in m) { m[$1] = $3 }
  END {
    if (!("ntog_r" in m) || !("nclk" in m)) { print "refdet: the tflop measure failed (tog did not toggle)" > "/dev/stderr"; exit 1 }
    # tog rises every second clock: 9 tog periods against 18 clock periods
    r = m["ntog_r"] / 9 / (m["nclk"] / 18)
    printf "tflop_period_ratio = %.4f\ntflop_ok = %d\n", r, (r > 1.99 && r < 2.01)
  }' < <(grep -E "^(ntog_r|nclk) += " "$D/tflop.log")
t1=$(awk '{print $14+$15+$16+$17}' /proc/$$/stat)
echo "# cpu_s: $(( (t1 - t0) / $(getconf CLK_TCK) ))"
