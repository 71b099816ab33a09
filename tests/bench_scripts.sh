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

# RETIMER SLACK
# Synthetic capture waves: ck8 rises at 40 ps and falls at 102.5 ps in each 125 ps, ck2 rises at
# 140 ps in each 500 ps, and every data net moves once in each 125 ps at its own phase (105 ps
# unless named). The columns are the ones the deck writes, so a net that the slack needs and the
# deck does not write fails here. The flop timing gives dff_rt a setup of 30 ps and a hold of
# -10 ps and latch_rt a setup of 20 ps, each the larger of rising and falling data, which come in
# either order.
retimer_case() {
  local case=$work/retimer_$1
  shift
  mkdir -p "$case"
  printf 'order_errors = 0\nvdd_v = 0.7\n' > "$case/run.log"
  printf '%s\n' "retimer_setup_rise_ps = $setup_rise" "retimer_setup_fall_ps = $setup_fall" "retimer_hold_rise_ps = $hold_rise" \
    "retimer_hold_fall_ps = $hold_fall" "latch_setup_rise_ps = $latch_rise" "latch_setup_fall_ps = $latch_fall" > "$case/flop_timing.txt"
  awk '/^wrdata captures.txt / { for (i = 3; i <= NF; i++) print $i }' benches/retimer_demux.sp |
    awk -v phases="$*" '
      function ramp(t, edge) { return t < edge - 5 ? 0 : t > edge + 5 ? 1 : (t - edge + 5) / 10 }
      # square wave of period p, rising at r and falling at f, both at least 5 ps inside the period
      function square(t, p, r, f,  x) { x = t - p * int(t / p); return ramp(x, r) - ramp(x, f) }
      { name[++n] = $1; phase[n] = 105 }
      END {
        split(phases, given, " ")
        for (g in given) { split(given[g], kv, "="); for (i = 1; i <= n; i++) if (name[i] == kv[1]) phase[i] = kv[2] }
        printf "time"; for (i = 1; i <= n; i++) printf " %s", name[i]; printf "\n"
        for (t = 0; t <= 6000; t += 0.5) {
          printf "%.4e", t * 1e-12
          for (i = 1; i <= n; i++) {
            if (name[i] == "v(ck8)") v = square(t, 125, 40, 102.5)
            else if (name[i] == "ck8_closing") v = 1 - square(t, 125, 40, 102.5)
            else if (name[i] == "v(xdmx.ck2)") v = square(t, 500, 140, 390)
            else v = square(t, 250, phase[i], phase[i] + 125)
            printf " %.4f", 0.7 * v
          }
          printf "\n"
        }
      }' > "$case/captures.txt"
}
slack_of() { awk -v k="$2" '$1 == k && $2 == "=" { print $3 }' "$work/retimer_$1/slack.txt"; }
slack_report() { bash benches/retimer_demux.sh --report "$work/retimer_$1" > "$work/retimer_$1.out" 2> "$work/retimer_$1.err"; }
worst() { awk -v k="$2" '$1 == k && $2 == "=" { print $3 }' "$work/retimer_$1.out"; }

setup_rise=30 setup_fall=25 hold_rise=-14 hold_fall=-10 latch_rise=15 latch_fall=20
retimer_case early "v(d_even)=8" "v(d_odd)=62.5" "v(r_odd)=62.5" "v(e_odd)=62.5" "v(e_even)=62.5" \
  "v(xret.d_odd_held)=55" "v(xret.r_odd_held)=55"
check "the retimer slack reads a synthetic run" "slack_report early"
check "flop setup and hold slack on ck8" \
  '[[ $(slack_of early retimer_d_even2_setup_slack_ps) == 2.00 && $(slack_of early retimer_d_even2_hold_slack_ps) == 103.00 ]]'
check "a negative hold adds to the hold slack" '[[ $(slack_of early retimer_d_odd2_hold_slack_ps) == 25.00 ]]'
check "latches close on the fall of ck8 with their own setup" \
  '[[ $(slack_of early retimer_d_odd_latch_setup_slack_ps) == 20.00 && $(slack_of early retimer_d_odd_latch_after_ps) == 85.00 ]]'
check "latches print no hold slack" '[[ -z $(slack_of early retimer_d_odd_latch_hold_slack_ps) ]]'
check "demux outputs on ck2" '[[ $(slack_of early demux_data0_setup_slack_ps) == 5.00 && $(slack_of early demux_data0_hold_slack_ps) == 100.00 ]]'
check "worst setup and hold, early captures" \
  '[[ $(worst early worst_setup_slack_ps) == 2.00 && $(worst early worst_hold_slack_ps) == 25.00 ]] && grep -q "setup at retimer_d_even2, worst hold at retimer_d_odd2" "$work/retimer_early.err" &&
  [[ $(worst early dff_rt_setup_ps) == 30 && $(worst early dff_rt_hold_ps) == -10 && $(worst early latch_rt_setup_ps) == 20 ]]'

setup_rise=25 setup_fall=30 hold_rise=-10 hold_fall=-14 latch_rise=20 latch_fall=15
retimer_case late "v(d_odd)=62.5" "v(r_odd)=62.5" "v(e_odd)=62.5" "v(e_even)=62.5" \
  "v(xret.d_odd_held)=55" "v(xret.r_odd_held)=55" "v(rt_r_odd)=12" "v(xdmx.e_odd_2)=16"
check "worst setup and hold, late captures, rise and fall swapped" \
  'slack_report late && [[ $(worst late dff_rt_setup_ps) == 30 && $(worst late dff_rt_hold_ps) == -10 && $(worst late latch_rt_setup_ps) == 20 ]] && [[ $(worst late worst_setup_slack_ps) == -27.00 && $(worst late worst_hold_slack_ps) == 11.00 ]] && grep -q "setup at demux_err7, worst hold at demux_edge3" "$work/retimer_late.err"'

cp -r "$work/retimer_early" "$work/retimer_no_hold"
sed -i '/^retimer_hold_fall_ps/d' "$work/retimer_no_hold/flop_timing.txt"
check "a missing hold fails" "! slack_report no_hold"
cp -r "$work/retimer_early" "$work/retimer_garbled_hold"
sed -i 's/^retimer_hold_rise_ps = .*/retimer_hold_rise_ps = -14 ps/' "$work/retimer_garbled_hold/flop_timing.txt"
check "a garbled hold fails" "! slack_report garbled_hold"
cp -r "$work/retimer_early" "$work/retimer_no_supply"
sed -i 's/^vdd_v = .*/vdd_v = high/' "$work/retimer_no_supply/run.log"
check "a garbled supply fails" "! slack_report no_supply"
cp -r "$work/retimer_early" "$work/retimer_cut"
head -n 5000 "$work/retimer_early/captures.txt" > "$work/retimer_cut/captures.txt"
echo "2.5e-09 0.7" >> "$work/retimer_cut/captures.txt"
check "a cut wave fails" "! slack_report cut"
cp -r "$work/retimer_early" "$work/retimer_no_column"
sed -i '1s/v(xret.r_odd_held)/v(xret.r_odd_late)/' "$work/retimer_no_column/captures.txt"
check "a missing net fails" "! slack_report no_column"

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
