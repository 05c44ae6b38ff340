#!/usr/bin/env bash
# vwin bench (command bench): the window comparators' thresholds against V_lo - 50 mV and V_hi + 50 mV.
# vwin (bias from biasgen ib3) on a vctrl driven through 10 kohm (the loop capacitor's node is driven by the
# pump; the comparators load it with gates only). vctrl ramps 0.15 -> 1.55 V and back over 2 x 20 us (70 mV
# a us: the comparators' delay of about 0.1-0.3 us moves a crossing by under 25 mV, and the up and down
# crossings, averaged, cancel it; their difference is printed as the apparent hysteresis). Targets from cp's
# clamps as built: V_lo = 0.19 vdd, V_hi = 0.739 vdd. vw_lo and vw_hi each drive a logic input (0.42/0.84).
# Prints: vwin_lo_v, vwin_hi_v (thresholds), vwin_lo_err_mv, vwin_hi_err_mv (against the targets, signed),
# vwin_err_mv (worst magnitude), vwin_lo_hyst_mv, vwin_hi_hyst_mv, vwin_power_uw, and # cpu_s.
set -euo pipefail
: "${SIGNOFF_HEADER:?run through signoff}" "${SIGNOFF_NETLIST:?run through signoff}" "${SIGNOFF_DIR:?run through signoff}"
mkdir -p "$SIGNOFF_DIR"
D=$(realpath "$SIGNOFF_DIR"); HDR=$(realpath "$SIGNOFF_HEADER"); NET=$(realpath "$SIGNOFF_NETLIST")
VDD=${SIGNOFF_VDD:-$(awk '/^.param vdd/{split($2,a,"="); print a[2]}' "$HDR")}
cat > "$D/vwin.cir" <<EOD
* vwin bench: thresholds of the window comparators (written by benches/vwin.sh)
.include $HDR
.include $NET
.subckt lin a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lin
Vdd vdd 0 $VDD
Vw vw 0 $VDD
xb vdd ib1 ib2 ib3 ib4 vdd 0 biasgen
rb1 ib1 vdd 1e5
rb2 ib2 vdd 1e5
rb4 ib4 vdd 1e5
Vc vs 0 PWL(0 0.15 1u 0.15 21u 1.55 41u 0.15)
Rc vs vctrl 10k
xw vctrl ib3 vw_lo vw_hi vw 0 vwin
xl1 vw_lo vdd 0 lin
xl2 vw_hi vdd 0 lin
.options method=trap
.tran 10n 41u 0 20n
.control
set num_threads=1
run
meas tran lo_dn find v(vctrl) when v(vw_lo)=$(awk "BEGIN{print $VDD/2}") rise=1
meas tran lo_up find v(vctrl) when v(vw_lo)=$(awk "BEGIN{print $VDD/2}") fall=1
meas tran hi_up find v(vctrl) when v(vw_hi)=$(awk "BEGIN{print $VDD/2}") rise=1
meas tran hi_dn find v(vctrl) when v(vw_hi)=$(awk "BEGIN{print $VDD/2}") fall=1
meas tran iw avg i(Vw) from=2u to=8u
.endc
.end
EOD
t0=$(awk '{print $14+$15+$16+$17}' /proc/$$/stat)
(cd "$D" && ngspice -b vwin.cir > vwin.log 2>&1) || { echo "vwin: ngspice failed, see $D/vwin.log" >&2; exit 1; }
awk -v v="$VDD" '
  $2 == "=" && !($1 in m) { m[$1] = $3 }
  END {
    split("lo_dn lo_up hi_up hi_dn iw", need, " ")
    for (i in need) if (!(need[i] in m)) { print "vwin: measure " need[i] " failed (a comparator did not switch)" > "/dev/stderr"; exit 1 }
    lo = (m["lo_dn"] + m["lo_up"]) / 2; hi = (m["hi_up"] + m["hi_dn"]) / 2
    tlo = 0.19 * v - 0.05; thi = 0.739 * v + 0.05
    elo = 1000 * (lo - tlo); ehi = 1000 * (hi - thi)
    printf "vwin_lo_v = %.4f\nvwin_hi_v = %.4f\nvwin_lo_target_v = %.4f\nvwin_hi_target_v = %.4f\n", lo, hi, tlo, thi
    printf "vwin_lo_err_mv = %.2f\nvwin_hi_err_mv = %.2f\n", elo, ehi
    alo = (elo < 0 ? -elo : elo); ahi = (ehi < 0 ? -ehi : ehi)
    printf "vwin_err_mv = %.2f\n", (alo > ahi ? alo : ahi)
    printf "vwin_lo_hyst_mv = %.2f\nvwin_hi_hyst_mv = %.2f\n", 1000 * (m["lo_up"] - m["lo_dn"]), 1000 * (m["hi_up"] - m["hi_dn"])
    printf "vwin_power_uw = %.2f\n", -m["iw"] * v * 1e6
  }' < <(grep -E "^(lo_dn|lo_up|hi_up|hi_dn|iw) += " "$D/vwin.log")
t1=$(awk '{print $14+$15+$16+$17}' /proc/$$/stat)
echo "# cpu_s: $(( (t1 - t0) / $(getconf CLK_TCK) ))"
