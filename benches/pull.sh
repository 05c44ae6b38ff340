#!/usr/bin/env bash
# pull bench (command bench): the PFD's pull on vctrl in acquisition from the V_hi clamp (review X3).
# The line with every tap's load (as benches/pump.sh), biasgen -> lctl -> vbn/vbp and the pump's copy of Is, the
# PFD on taps 0 and 12, cp, loopcap, vwin and the vctrl route's 18 fF on vctrl; band 7 (the slowest: the band the
# search keeps at ff, 160 MHz, whose line at V_hi is 0.565 T); the reference at PULL_MHZ (160) through 50 ohm with
# 100 ps edges, duty SIGNOFF_REF_DUTY (49 %). hold, en and arm each come from a kit inverter (inv_1) as the
# controller's gates drive them: hold high (cp clamps vctrl to V_hi) from the operating point; on the controller's
# ACQH -> ACQ edge, T_REL after the reference's first edge, hold falls and en rises (the PFD releases on the next
# tap0 rising edge); arm stays low, as the controller holds it until its check passes.
# Prints pull_mv = vctrl at the release minus vctrl N_PULL periods later (positive: toward lock, the line
# slowing), the line's tap0 -> tap12 delay at the release in T (d12_t), vctrl after each period as a comment, and
# `# cpu_s: N`. A plain PFD compares tap12(n) against tap0(n+1) and drives DN about 0.43 T a period; an arming
# that stalls (each flop set only while the other input has been high for less than t_w) leaves vctrl at V_hi.
set -euo pipefail
: "${SIGNOFF_HEADER:?run through signoff}" "${SIGNOFF_NETLIST:?run through signoff}" "${SIGNOFF_DIR:?run through signoff}"
mkdir -p "$SIGNOFF_DIR"
ROOT=$(cd "$(dirname "$0")/.." && pwd)
D=$(realpath "$SIGNOFF_DIR"); HDR=$(realpath "$SIGNOFF_HEADER"); NET=$(realpath "$SIGNOFF_NETLIST")
VDD=${SIGNOFF_VDD:-$(awk '/^.param vdd/{split($2,a,"="); print a[2]}' "$HDR")}
F_MHZ=${PULL_MHZ:-160}
DUTY=${SIGNOFF_REF_DUTY:-49}
N_PULL=3          # reference periods from the release to the reading (the pull peaks by the third: ff, 160 MHz)
N_PRE=3           # reference periods of the running line ahead of the release
t0=$(awk '{print $14+$15+$16+$17}' /proc/$$/stat)
read -r T TH TREL TEND TMAX < <(awk -v f="$F_MHZ" -v d="$DUTY" -v n="$N_PULL" -v p="$N_PRE" 'BEGIN{
  T = 1e-6 / f; printf "%.5e %.5e %.5e %.5e %.5e\n", T, d / 100 * T - 100e-12, 1e-9 + p * T + 0.3 * T,
  1e-9 + (p + n + 1.3) * T, T / 200 }')

{
cat <<EOD
* pull bench: vctrl's pull from the V_hi clamp with arm low (written by benches/pull.sh)
.include $HDR
.include $NET
.include $ROOT/spice/line.spice
* a logic gate's output stage, as the controller drives its pins (sky130_fd_sc_hd inv_1 sizes)
.subckt logic_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends logic_inv
* the logic's input gate on vwin's outputs (inv_1)
.subckt lin a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends lin
vdd vdd 0 $VDD
vss vss 0 0
* the reference: $F_MHZ MHz, duty $DUTY %, 50 ohm, 100 ps edges, first rising edge at 1 ns
vrs refs 0 pulse(0 $VDD 1n 100p 100p $TH $T)
rref refs ref 50
* the controller's pins through its output gates: hold high and en low until the release, arm low throughout
vin_hold in_hold 0 pwl(0 0 $TREL 0 $(awk -v t="$TREL" 'BEGIN{printf "%.5e", t + 100e-12}') $VDD)
vin_en in_en 0 pwl(0 $VDD $TREL $VDD $(awk -v t="$TREL" 'BEGIN{printf "%.5e", t + 100e-12}') 0)
vin_arm in_arm 0 $VDD
xdrv_hold in_hold hold vdd vss logic_inv
xdrv_en in_en en vdd vss logic_inv
xdrv_arm in_arm arm vdd vss logic_inv
vhlo hlo 0 0
* band 7
vb2 b2 0 $VDD
vb1 b1 0 $VDD
vb0 b0 0 $VDD
xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vbn vbp b2 b1 b0 vdd vss line
xbias vdd ib1 ib2 ib3 ib4 vdd vss biasgen
xlctl vctrl ib1 vbn vbp is vdd vss lctl
* ib2 and ib4 feed blocks outside this bench: sunk from vdd, as at the top
vib2 ib2 vdd 0
vib4 ib4 vdd 0
xpfd tap0 tap12 en arm up upb dn dnb vdd vss pfd
xcp up upb dn dnb hold hlo is vctrl vdd vss cp
xcap vctrl vss loopcap
xvwin vctrl ib3 vw_lo vw_hi vdd vss vwin
xl1 vw_lo vdd vss lin
xl2 vw_hi vdd vss lin
* the vctrl route of spice/tripler.spice (cp -> loopcap -> lctl -> vwin, about 150 um)
cw_vctrl vctrl vss 18f
EOD
for k in $(seq 0 12); do
  echo "xdpi$k tap$k vdd vss dpi"
  if [ "$k" -ne 0 ] && [ "$k" -ne 12 ]; then echo "xdpfd$k tap$k vdd vss dpfd"; fi
  echo "xtb$k tap$k dt$k dtb$k vdd vss tbuf"
  if [ "$k" -eq 0 ]; then
    echo "* tap0's tbuf: 11 sampler clock inputs on each output (about 2 fF each) and the clock wire (24 fF)"
    echo "cdt0 dt0 vss 46f"; echo "cdtb0 dtb0 vss 46f"
  else
    echo "* two sampler inputs (4 fF) on each output, and the data wire (4 fF) on out"
    echo "cdt$k dt$k vss 8f"; echo "cdtb$k dtb$k vss 4f"
  fi
done
cat <<EOD
.options method=trap klu
.control
set num_threads=1
tran 5p $TEND 0 $TMAX
meas tran v_rel find v(vctrl) at=$TREL
meas tran d12 trig v(tap0) val=$(awk -v v="$VDD" 'BEGIN{print v/2}') rise=$((N_PRE)) targ v(tap12) val=$(awk -v v="$VDD" 'BEGIN{print v/2}') rise=$((N_PRE))
EOD
for n in $(seq 1 "$N_PULL"); do
  echo "meas tran v_p$n find v(vctrl) at=$(awk -v r="$TREL" -v t="$T" -v n="$n" 'BEGIN{printf "%.5e", r + n * t}')"
  echo "echo \"PERIOD $n \$&v_p$n\""
done
cat <<EOD
echo "REL \$&v_rel"
echo "D12 \$&d12"
.endc
.end
EOD
} > "$D/pull.cir"

(cd "$D" && ngspice -b pull.cir > pull.log 2>&1) || { echo "pull: ngspice failed, see $D/pull.log" >&2; exit 1; }
if grep -qi '^error' "$D/pull.log"; then echo "pull: ngspice reported an error, see $D/pull.log" >&2; exit 1; fi
awk -v n="$N_PULL" -v T="$T" '
  $1 == "REL" { rel = $2 } $1 == "D12" { d12 = $2 } $1 == "PERIOD" { p[$2] = $3 }
  END {
    if (rel == "" || d12 == "" || !(n in p)) { print "pull: a reading is missing (see pull.log)" > "/dev/stderr"; exit 1 }
    printf "# vctrl at the release %.4f V; after each period:", rel
    for (i = 1; i <= n; i++) printf " %.4f", p[i]
    printf "\npull_mv = %.2f\nd12_t = %.4f\n", (rel - p[n]) * 1000, d12 / T
  }' < "$D/pull.log"
t1=$(awk '{print $14+$15+$16+$17}' /proc/$$/stat)
echo "# cpu_s: $(( (t1 - t0) / $(getconf CLK_TCK) ))"
