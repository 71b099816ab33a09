#!/usr/bin/env bash
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
source tests/check.sh
work=$root/build/test/bench_scripts
rm -rf "$work"
mkdir -p "$work"

# refused NAME PATTERN MAKE_ARGUMENTS: make model stops with a message that matches PATTERN and
# never reaches the block tables
refused() {
  local name=$1 pattern=$2 log=$work/$1.log
  shift 2
  check "make model refuses $name" \
    "! make --no-print-directory model $* > '$log' 2>&1 && grep -qE '$pattern' '$log' && ! grep -q -- '--tables' '$log'"
}

# accepted PPM SEED: the arguments pass the check alone, which runs nothing
accepted() {
  check "PPM $1 and SEED $2 are accepted" "bash benches/model_run.sh --check tt short '$1' '$2' > '$work/accepted.log' 2>&1"
}

# REFUSALS
refused ppm_text "PPM must be a decimal number" CORNER=tt CHANNEL=short PPM=abc SEED=3
refused ppm_empty "PPM must be a decimal number" CORNER=tt CHANNEL=short PPM= SEED=3
refused ppm_exponent "PPM must be a decimal number" CORNER=tt CHANNEL=short PPM=2e2 SEED=3
refused ppm_high "PPM must be a decimal number" CORNER=tt CHANNEL=short PPM=1000.5 SEED=3
refused ppm_low "PPM must be a decimal number" CORNER=tt CHANNEL=short PPM=-1001 SEED=3
refused seed_zero "SEED must be a positive integer" CORNER=tt CHANNEL=short PPM=200 SEED=0
refused seed_negative "SEED must be a positive integer" CORNER=tt CHANNEL=short PPM=200 SEED=-3
refused seed_fraction "SEED must be a positive integer" CORNER=tt CHANNEL=short PPM=200 SEED=3.5
refused seed_text "SEED must be a positive integer" CORNER=tt CHANNEL=short PPM=200 SEED=three
refused corner "unknown corner .nokit." CORNER=nokit CHANNEL=short PPM=200 SEED=3
refused channel "unknown channel .board." CORNER=tt CHANNEL=board PPM=200 SEED=3
refused block_jobs "BLOCK_JOBS must be a positive integer" CORNER=tt CHANNEL=short PPM=200 SEED=3 BLOCK_JOBS=0

# ACCEPTED
accepted 200 3
accepted -200 1
accepted 1000 8
accepted -1000 8
accepted 12.5 1
accepted +0 1

# WIRE-LOAD FIGURES
# The case folder holds both halves of one invocation, with the eye falling from 108.8 to 92.48 mV
# and the margin from 0.36 to 0.28 UI when the wire loads double.
cases=$root/tests/cases/wireload_tt
report() { bash benches/wireload.sh --report "$1" > "$work/report.txt" 2> "$work/report.err"; }
printed() { awk -v k="$1" '$1 == k && $2 == "=" { print $3 }' "$work/report.txt"; }
copy() { rm -rf "$work/$1"; cp -r "$cases" "$work/$1"; }

check "the wire-load report reads both halves" "report '$cases'"
check "eye move, wl 2 against wl 1" '[[ $(printed eye_inner_move_mv) == -16.32 && $(printed eye_inner_move_pct) == -15.00 ]]'
check "margin move, wl 2 against wl 1" '[[ $(printed margin_move_ui) == -0.08 && $(printed margin_nominal_move_ui) == -0.07 ]]'
check "figures keep their half" '[[ $(printed errors_wl2) == 2 && $(printed code_data_wl1) == 111 && $(printed margin_early_ui_wl2) == 0.14 ]]'

copy swapped
for name in wl1.out wl1/acquire.txt; do
  mv "$work/swapped/$name" "$work/swapped/$name.keep"
  mv "$work/swapped/${name/wl1/wl2}" "$work/swapped/$name"
  mv "$work/swapped/$name.keep" "$work/swapped/${name/wl1/wl2}"
done
check "halves swapped move the other way" \
  "report '$work/swapped' && [[ \$(printed eye_inner_move_mv) == 16.32 && \$(printed eye_inner_move_pct) == 17.65 && \$(printed margin_move_ui) == 0.08 ]]"

copy no_margin
sed -i '/^margin_ui /d' "$work/no_margin/wl2/acquire.txt"
check "a missing margin fails" "! report '$work/no_margin'"
copy garbled
sed -i 's/^eye_inner_mv = .*/eye_inner_mv = open/' "$work/garbled/wl1.out"
check "a garbled eye fails" "! report '$work/garbled'"
copy closed
sed -i 's/^eye_inner_mv = .*/eye_inner_mv = 0/' "$work/closed/wl1.out"
check "a closed eye at wl 1 has no move in percent" "! report '$work/closed'"
copy one_half
rm -r "$work/one_half/wl2" "$work/one_half/wl2.out"
check "a missing half fails" "! report '$work/one_half'"

# FLOP TIMING POINTS
# Two pairs of copies: rising data 20 ps ahead (15 ps clock-to-q) and 1 ps ahead (missed), falling
# data 10 ps ahead (12 ps) and 1 ps late (30 ps). As a hold sweep the offsets change sign.
log=$root/tests/cases/flop_points.log
points() { bash benches/flop_timing.sh --points rank1 "$1" "$2" 2 0.7 "$3" > "$work/points.txt" 2> "$work/points.err"; }
check "setup points of rising data" "points setup rise '$log' && [[ \$(tr '\n' ' ' < '$work/points.txt') == '20.0000 15.0000 1.0000 none ' ]]"
check "setup points of falling data" "points setup fall '$log' && [[ \$(tr '\n' ' ' < '$work/points.txt') == '10.0000 12.0000 -1.0000 30.0000 ' ]]"
check "hold points take the offset after the edge" "points hold rise '$log' && [[ \$(head -n 1 '$work/points.txt') == '-20.0000 15.0000' ]]"
sed 's/^copy 1 2.0e-10 /copy 1 2.0e-10x /' "$log" > "$work/garbled.log"
check "a garbled copy fails" "! points setup rise '$work/garbled.log'"
grep -v '^copy 3 ' "$log" > "$work/short.log"
check "a missing copy fails" "! points setup rise '$work/short.log'"
sed 's/^copy 0 \(.*\) 0.01 0.69$/copy 0 \1 0.6 0.69/' "$log" > "$work/lost.log"
check "a copy that lost its old value fails" "! points setup rise '$work/lost.log'"
check "a missing log fails" "! points setup rise '$work/absent.log'"
check "an unknown flop kind is refused" "! FLOP_KINDS=nokit bash benches/flop_timing.sh tt > '$work/kind.log' 2>&1"
check "the mismatch bench refuses an unknown mode" "! bash benches/dfe_mismatch.sh tt both '$work' > '$work/mode.log' 2>&1"

echo "bench scripts: $passed passed, $failed failed"
(( failed == 0 ))
