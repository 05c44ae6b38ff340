#!/bin/bash
# benches/sampler.sh: design bench of the tap samplers (tbuf + sflop) and of div4.
#   tap0 (200 MHz, 250 ps 20-80 % edges) -> tbuf -> 11 sflop clocks on out, 11 on outb;
#   a polarity-true and an inverted data tap -> tbuf each -> 2 sflops (one per tap0 edge), outb loaded by a
#   dummy of two sflop input inverters. The data edge moves by a set step each cycle; the edge position at
#   which a flop's decision flips is its sampling offset against tap0 (both at 50 %): a coarse pass (10 ps)
#   then a fine pass (1 ps). Then div4 at 250 MHz: clk_div period, duty and reset.
# Usage: signoff sim signoff/tripler.toml sampler --corner CORNER (it sets SIGNOFF_HEADER and SIGNOFF_DIR)
# Prints: sample_offset_ps (worst of the four edge pairings, signed) and each pairing (rr = data rising sampled on
#   tap0 rising, ff, rf = data falling on tap0 rising (odd tap), fr), sample_ambiguity_ps (widest span between the
#   first and last flip of one flop: a non-monotonic decision zone), tbuf delays 50 %-50 % (ck/ckb = tap0's tbuf
#   out/outb, dt/di = data tbufs, _r/_f = output edge), power of tap0's tbuf + 22 sflops and of one data tbuf
#   at 200 MHz, and div4 period, duty, power and div4_ok.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
CORNER=${SIGNOFF_CORNER:-${1:-tt}}
HEADER=${SIGNOFF_HEADER:?run through signoff sim, which writes the corner header}
DIR=${SIGNOFF_DIR:?run through signoff sim, which sets the run folder}
mkdir -p "$DIR"
VDD=${SIGNOFF_VDD:-$(awk '/^.param vdd/{split($2,a,"="); print a[2]}' "$HEADER")}
if [ -n "${SIGNOFF_NETLIST:-}" ]; then NETLIST=$SIGNOFF_NETLIST; else
  NETLIST=$DIR/cells.spice
  for c in tbuf sflop div4; do echo ".include $ROOT/build/cells/$c.spice"; done > "$NETLIST"
fi

T=5000          # ps, 200 MHz
TR=417          # ps, 0-100 % ramp = 250 ps 20-80 %
T0=3000         # ps, first tap0 rising 50 % point

# data edge offsets (ps) for cycles 2.. ; cycles 0,1 settle with offset 0
pwl() {  # $1 = list of offsets, $2 = 0 true / 1 inverted; writes PWL points in units of 1 (scaled by vdd)
  awk -v T=$T -v TR=$TR -v T0=$T0 -v inv=$2 -v list="$1" 'BEGIN{
    n=split(list,o," "); lo=inv?1:0; hi=1-lo; printf "0 %d", lo;
    for(i=1;i<=n;i++){ c=T0+(i-1)*T+o[i];
      printf " %.1fp %d %.1fp %d", c-TR/2, lo, c+TR/2, hi;
      printf " %.1fp %d %.1fp %d", c+T/2-TR/2, hi, c+T/2+TR/2, lo }
    printf "\n" }'
}

deck() {  # $1 = name, $2 = offsets list
  local n; n=$(echo $2 | wc -w)
  local zeros; zeros=$(for i in $(seq $n); do printf "0 "; done)
  cat > "$DIR/$1.cir" <<EOD
* sampler bench ($CORNER): tap0 -> tbuf -> 22 sflop clocks; data taps -> tbuf -> 2 sflops each
.include $HEADER
.include $NETLIST
Vdd vdd 0 {vdd}
Vsc vdds 0 {vdd}
V0 t01 0 PWL($(pwl "$zeros" 0))
* each tap leaves a starved dcell: 4.5 kohm (0.9 V over its 200 uA at most) and the tap's 5 fF of wire
B0 tap0s 0 V={vdd}*v(t01)
R0 tap0s tap0 4.5k
C0 tap0 0 5f
V1 d01 0 PWL($(pwl "$2" 0))
B1 dtaps 0 V={vdd}*v(d01)
R1 dtaps dtap 4.5k
C1 dtap 0 5f
V2 i01 0 PWL($(pwl "$2" 1))
B2 itaps 0 V={vdd}*v(i01)
R2 itaps itap 4.5k
C2 itap 0 5f
Vx x01 0 PULSE(0 1 4.0n 417p 417p 2.083n 5n)
B3 xtaps 0 V={vdd}*v(x01)
R3 xtaps xtap 4.5k
C3 xtap 0 5f
* clock tbuf, on its own supply for the power figure
Xck tap0 ck ckb vdds 0 tbuf
* data tbufs: out -> 2 sflop d, outb -> dummy (two sflop-size input inverters)
Xdt dtap dt dtb vdd 0 tbuf
Xdi itap di dib vdd 0 tbuf
.subckt dumload a vdd vss
XP1 y1 a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN1 y1 a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP2 y2 a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN2 y2 a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
Xl1 dtb vdd 0 dumload
Xl2 dib vdd 0 dumload
* measured flops: A on tap0 rising (ck), B on tap0 falling (ckb)
XAt dt ck qat qatb vdds 0 sflop
XBt dt ckb qbt qbtb vdds 0 sflop
XAi di ck qai qaib vdds 0 sflop
XBi di ckb qbi qbib vdds 0 sflop
* load flops: 9 more on each clock (one instance, m=9), their d from a tap-like source (a tap 1 ns after tap0)
XLa1 xtap ck qla1 qlab1 vdds 0 sflop m=9
XLb1 xtap ckb qlb1 qlbb1 vdds 0 sflop m=9
.options method=trap
.meas tran tck_r trig v(tap0) val={vdd/2} rise=2 targ v(ck) val={vdd/2} rise=2
.meas tran tck_f trig v(tap0) val={vdd/2} fall=2 targ v(ck) val={vdd/2} fall=2
.meas tran tckb_r trig v(tap0) val={vdd/2} fall=2 targ v(ckb) val={vdd/2} rise=2
.meas tran tckb_f trig v(tap0) val={vdd/2} rise=2 targ v(ckb) val={vdd/2} fall=2
.meas tran tdt_r trig v(dtap) val={vdd/2} rise=2 targ v(dt) val={vdd/2} rise=2
.meas tran tdt_f trig v(dtap) val={vdd/2} fall=2 targ v(dt) val={vdd/2} fall=2
.meas tran tdi_r trig v(itap) val={vdd/2} rise=2 targ v(di) val={vdd/2} rise=2
.meas tran tdi_f trig v(itap) val={vdd/2} fall=2 targ v(di) val={vdd/2} fall=2
.tran 10p $((T0 + n*T + 1000))p 0 ${MAXSTEP:-100}p
.control
set num_threads=1
run
meas tran i_sc avg i(Vsc) from=13n to=$((T0 + n*T))p
meas tran i_dd avg i(Vdd) from=13n to=$((T0 + n*T))p
print i_sc i_dd > $DIR/$1.isc
wrdata $DIR/$1.dat v(qat) v(qbt) v(qai) v(qbi)
.endc
.end
EOD
  ngspice -b "$DIR/$1.cir" > "$DIR/$1.log" 2>&1 || { echo "sampler: ngspice failed on $1 (see $DIR/$1.log)" >&2; exit 1; }
  [ "$(grep -E "^(tck|tdt|tdi)[a-z_]* += " "$DIR/$1.log" | awk '!s[$1]++' | wc -l)" = 8 ] || { echo "sampler: a delay measure failed in $1" >&2; exit 1; }
}

thresholds() {  # $1 = name, $2 = offsets list -> prints 4 thresholds (ps): At Bt Ai Bi
  awk -v T=$T -v T0=$T0 -v vh=$VDD -v list="$2" 'BEGIN{n=split(list,o," ")}
    { t=$1*1e12; for(k=0;k<4;k++) v[k]=$(2+2*k) ;
      for(i=3;i<=n;i++){ for(k=0;k<4;k++){ ts=T0+(i-1)*T+(k%2?T/2:0)+1500;
        if(!((k,i) in got) && t>=ts){ got[k,i]=1; s[k,i]=(v[k]>0.5*vh?1:0) } } } }
    END{ for(k=0;k<4;k++){ th="nan"; flips=0;
           for(i=4;i<=n;i++) if(s[k,i]!=s[k,i-1]){ flips++; x=(o[i]+o[i-1])/2; if(flips==1) f1=x; th=(f1+x)/2 }
           printf "%s %d %s ", th, flips, (flips? f1 " " x : "nan nan") } printf "\n" }' "$DIR/$1.dat"
}

COARSE=$(seq -120 10 120 | tr '\n' ' ')
deck coarse "0 0 $COARSE"
read -r a fa a1 a2 b fb b1 b2 c fc c1 c2 d fd d1 d2 < <(thresholds coarse "0 0 $COARSE")
for x in "$a" "$b" "$c" "$d"; do [ "$x" = nan ] && { echo "sampler: no flip in the coarse sweep" >&2; exit 1; }; done
lo=$(printf "%s\n" $a $b $c $d | sort -g | head -1); hi=$(printf "%s\n" $a $b $c $d | sort -g | tail -1)
FINE=$(seq $(( ${lo%.*} - 16 )) ${FSTEP:-2} $(( ${hi%.*} + 16 )) | tr '\n' ' ')
deck fine "0 0 $FINE"
read -r a fa a1 a2 b fb b1 b2 c fc c1 c2 d fd d1 d2 < <(thresholds fine "0 0 $FINE")
for f in $fa $fb $fc $fd; do [ "$f" -ge 1 ] || { echo "sampler: a flop did not flip in the fine sweep" >&2; exit 1; }
  [ "$f" = 1 ] || echo "sampler: a flop flipped $f times in the fine sweep; its offset is the middle of the first and last flips" >&2; done
# signs: data tap edge minus tap0 edge at 50 %, where the decision flips
awk -v a="$a1 $a2 $b1 $b2 $c1 $c2 $d1 $d2" 'BEGIN{ n=split(a,x," "); w=0; for(i=1;i<n;i+=2) if (x[i+1]-x[i] > w) w=x[i+1]-x[i]; print "sample_ambiguity_ps = " w }'
echo "sample_offset_rr_ps = $a"
echo "sample_offset_ff_ps = $b"
echo "sample_offset_rf_ps = $c"
echo "sample_offset_fr_ps = $d"
printf "%s\n" $a $b $c $d | awk '{ if (NR==1 || ($1<0?-$1:$1) > m) { m=($1<0?-$1:$1); w=$1 } } END{ print "sample_offset_ps = " w }'
awk '{ printf "%s = %.2f\n", "tbuf_" substr($1,2) "_ps", $2*1e12 }' < <(grep -E "^(tck|tdt|tdi|tcq)[a-z_]* += " "$DIR/coarse.log" | awk '!s[$1]++' | sed 's/=/ /')
awk -v v=$VDD '/^i_sc/{ printf "power_clock_tbuf_22_sflops_200mhz_uw = %.1f\n", -$3*v*1e6 } /^i_dd/{ printf "power_data_tbuf_200mhz_uw = %.1f\n", -$3*v*1e6/2 }' "$DIR/coarse.isc"

# ---- div4: 250 MHz reference (100 ps edges), reset released at 10.1 ns, asserted again 150-170 ns
cat > "$DIR/div4.cir" <<EOD
* div4 check ($CORNER): clk_div = ref/4 after reset, low in reset, 50 fF load
.include $HEADER
.include $NETLIST
Vdd vdd 0 {vdd}
* the reference through 50 ohms with 100 ps edges
Vref refs 0 PULSE(0 {vdd} 2n 100p 100p 1.9n 4n)
Rref refs ref 50
* rst_n from a logic gate: a kit inverter (sky130_fd_sc_hd inv_1 sizes) driven by the inverse
Vrsti rsti 0 PWL(0 {vdd} 10.1n {vdd} 10.2n 0 150n 0 150.1n {vdd} 170n {vdd} 170.1n 0)
XPr rst_n rsti vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNr rst_n rsti 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xd ref rst_n clk_div vdd 0 div4
Cl clk_div 0 50f
.options method=trap
.meas tran v_rst0 find v(clk_div) at=9n
.meas tran v_rst1 max v(clk_div) from=151n to=170n
.meas tran per trig v(clk_div) val={vdd/2} rise=2 targ v(clk_div) val={vdd/2} rise=3
.meas tran thi trig v(clk_div) val={vdd/2} rise=2 targ v(clk_div) val={vdd/2} fall=2
.meas tran per2 trig v(clk_div) val={vdd/2} rise=11 targ v(clk_div) val={vdd/2} rise=12
.meas tran idd avg i(Vdd) from=26n to=138n
.tran 10p 250n 0 80p
.control
set num_threads=1
run
.endc
.end
EOD
ngspice -b "$DIR/div4.cir" > "$DIR/div4.log" 2>&1 || { echo "sampler: ngspice failed on div4" >&2; exit 1; }
awk -v v=$VDD '
  $2=="=" { m[$1]=$3 }
  END{ if (!("per" in m) || !("per2" in m) || !("thi" in m) || !("v_rst1" in m)) { print "sampler: a div4 measure failed" > "/dev/stderr"; exit 1 }
       ok = (m["v_rst0"] < 0.1*v) && (m["v_rst1"] < 0.1*v) && (m["per"] > 15.9e-9) && (m["per"] < 16.1e-9) &&
            (m["per2"] > 15.9e-9) && (m["per2"] < 16.1e-9) && (m["thi"]/m["per"] > 0.45) && (m["thi"]/m["per"] < 0.55)
       printf "div4_period_ns = %.3f\ndiv4_duty_pct = %.2f\ndiv4_power_uw = %.2f\ndiv4_ok = %d\n",
              m["per"]*1e9, 100*m["thi"]/m["per"], -m["idd"]*v*1e6, ok }' < <(grep -E "^(v_rst0|v_rst1|per|per2|thi|idd) += " "$DIR/div4.log" | awk '!s[$1]++')
