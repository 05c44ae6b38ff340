#!/usr/bin/env bash
# logic: the controller's RTL in Icarus: the self-checking bench (benches/logic_tb.sv, behavioural plant) and
# the reset test (benches/reset_tb.sv). Command bench, no corners; runs from the project root.
# Prints scenarios = N (scenarios of the logic bench run), failures = N (failed checks of both benches),
# reset_checks, reset_failures, start_worst_us (the slowest start at 160 MHz over the bench's dies at reset values,
# the waits taken from the band) and settle_worst_ps (the averagers' largest distance from
# settled at a strobe, in ps of the decision's spacing, over every scenario); the scenario lines and start
# times go out as comments.
set -uo pipefail
: "${SIGNOFF_DIR:?logic: SIGNOFF_DIR is unset; run through signoff sim or signoff run}"
ROOT=$(pwd)
mkdir -p "$SIGNOFF_DIR"
D=$(realpath "$SIGNOFF_DIR")
die() { echo "logic: $*" >&2; exit 1; }

for tb in logic reset; do
  iverilog -g2012 -o "$D/$tb.vvp" "$ROOT/benches/${tb}_tb.sv" "$ROOT"/rtl/*.sv > "$D/$tb.compile.log" 2>&1 \
    || die "compile of ${tb}_tb failed (see $D/$tb.compile.log)"
  (cd "$D" && vvp -n "$D/$tb.vvp") > "$D/$tb.log" 2>&1 || die "vvp of ${tb}_tb failed (see $D/$tb.log)"
done

get() {   # get FILE NAME: the number of the line "NAME = number", or fail
  local v
  v=$(sed -n "s/^$2 = \([0-9][0-9]*\)$/\1/p" "$1" | tail -n 1)
  [ -n "$v" ] || die "$2 missing from $(basename "$1") (the bench did not finish)"
  echo "$v"
}
getf() {  # getf FILE NAME: the number (with a fraction) of the line "NAME = number", or fail
  local v
  v=$(sed -n "s/^$2 = \([0-9][0-9]*\.[0-9][0-9]*\)$/\1/p" "$1" | tail -n 1)
  [ -n "$v" ] || die "$2 missing from $(basename "$1") (the bench did not finish)"
  echo "$v"
}
scen=$(get "$D/logic.log" scenarios) || exit 1
sworst=$(getf "$D/logic.log" start_worst_us) || exit 1
settle=$(getf "$D/logic.log" settle_worst_ps) || exit 1
lfail=$(get "$D/logic.log" failures) || exit 1
rchk=$(get "$D/reset.log" reset_checks) || exit 1
rfail=$(get "$D/reset.log" reset_failures) || exit 1

grep -E '^(scenario |#)' "$D/logic.log" | sed 's/^scenario /# scenario /'
grep -E '^#' "$D/reset.log"
echo "scenarios = $scen"
echo "failures = $((lfail + rfail))"
echo "reset_checks = $rchk"
echo "reset_failures = $rfail"
echo "start_worst_us = $sworst"
echo "settle_worst_ps = $settle"
times > "$D/times.txt"      # the shell's own and its children's user and system time
tail -n 1 "$D/times.txt" | awk '{ split($1, u, /[ms]/); split($2, s, /[ms]/);
                           printf "# cpu_s: %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }'
