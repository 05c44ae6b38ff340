#!/usr/bin/env bash
# vcap bench (command bench): the capacitance on vctrl with everything that hangs on it at the top
# (spice/tripler.spice): loopcap, cp's output (switches off: pfd idle with en low), lctl's input (biasgen ib1; vbn and
# vbp on the line's 13 dcells), vwin's inputs (ib3; outputs on logic inputs) and the vctrl route's 18 fF estimate.
# vctrl is held by a source at V_lo, mid-window and V_hi (0.19, 0.4645 and 0.739 vdd) and the small-signal
# capacitance read from an AC analysis at 10 MHz (about the loop's bandwidth): C = Im(I) / (2 pi f).
# Prints: vctrl_cap_pf (mid-window), vctrl_cap_lo_pf, vctrl_cap_hi_pf (at V_lo and V_hi), and # cpu_s.
set -euo pipefail
: "${SIGNOFF_HEADER:?run through signoff}" "${SIGNOFF_NETLIST:?run through signoff}" "${SIGNOFF_DIR:?run through signoff}"
mkdir -p "$SIGNOFF_DIR"
ROOT=$(cd "$(dirname "$0")/.." && pwd)
D=$(realpath "$SIGNOFF_DIR"); HDR=$(realpath "$SIGNOFF_HEADER"); NET=$(realpath "$SIGNOFF_NETLIST")
VDD=${SIGNOFF_VDD:-$(awk '/^.param vdd/{split($2,a,"="); print a[2]}' "$HDR")}
read -r VLO VMID VHI < <(awk -v v="$VDD" 'BEGIN{printf "%.4f %.4f %.4f\n", 0.19*v, 0.4645*v, 0.739*v}')
F=10e6
t0=$(awk '{print $14+$15+$16+$17}' /proc/$$/stat)
cat > "$D/vcap.cir" <<EOD
* vcap bench: the capacitance on vctrl (written by benches/vcap.sh)
.include $HDR
.include $NET
.include $ROOT/spice/line.spice
.subckt lin a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lin
Vdd vdd 0 $VDD
Vc vctrl 0 dc $VMID ac 1
* logic pins at the controller's idle levels: PFD off, no clamp, band 7, the line's reference low
Vlow lo 0 0
Vb bh 0 $VDD
xbias vdd ib1 ib2 ib3 ib4 vdd 0 biasgen
rb2 ib2 vdd 1e5
rb4 ib4 vdd 1e5
xlctl vctrl ib1 vbn vbp is vdd 0 lctl
xline lo t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 vbn vbp bh bh bh vdd 0 line
xpfd lo lo lo vdd up upb dn dnb vdd 0 pfd
xcp up upb dn dnb lo lo is vctrl vdd 0 cp
xcap vctrl 0 loopcap
xvwin vctrl ib3 vw_lo vw_hi vdd 0 vwin
xl1 vw_lo vdd 0 lin
xl2 vw_hi vdd 0 lin
* the vctrl route of spice/tripler.spice (cp -> loopcap -> lctl -> vwin, about 150 um)
cw_vctrl vctrl 0 18f
.control
set num_threads=1
alter Vc dc = $VLO
ac lin 1 $F $F
let c = abs(imag(i(Vc))) / (2 * 3.14159265358979 * $F) * 1e12
echo "CAP lo \$&c"
alter Vc dc = $VMID
ac lin 1 $F $F
let c = abs(imag(i(Vc))) / (2 * 3.14159265358979 * $F) * 1e12
echo "CAP mid \$&c"
alter Vc dc = $VHI
ac lin 1 $F $F
let c = abs(imag(i(Vc))) / (2 * 3.14159265358979 * $F) * 1e12
echo "CAP hi \$&c"
.endc
.end
EOD
(cd "$D" && ngspice -b vcap.cir > vcap.log 2>&1) || { echo "vcap: ngspice failed, see $D/vcap.log" >&2; exit 1; }
awk '
  $1 == "CAP" && $3 + 0 > 0 { c[$2] = $3 }
  END {
    split("lo mid hi", need, " ")
    for (i in need) if (!(need[i] in c)) { print "vcap: the capacitance at " need[i] " was not read (see vcap.log)" > "/dev/stderr"; exit 1 }
    printf "vctrl_cap_pf = %.4f\nvctrl_cap_lo_pf = %.4f\nvctrl_cap_hi_pf = %.4f\n", c["mid"], c["lo"], c["hi"]
  }' < "$D/vcap.log"
t1=$(awk '{print $14+$15+$16+$17}' /proc/$$/stat)
echo "# cpu_s: $(( (t1 - t0) / $(getconf CLK_TCK) ))"
