#!/usr/bin/env bash
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
script=$root/scripts/crossed.sh
cases=$root/tests/cases
work=$root/build/test/crossed
source "$root/tests/check.sh"

# row OUTPUT FIGURE: the table row of one figure
row() { grep -F "| $2 |" "$1"; }

# RUN FOLDERS
# Every bench at two corners with figures that pass, and bench.rc 0
write_runs() {
  rm -rf "$work/runs"
  local corner
  for corner in ss_cold ff_hot_low; do
    mkdir -p "$work/runs"/{slicer,slicer_mc,pi,ctle,dac,slack,retimer}-$corner
    printf 'resolve_ps = 43.4\nend_ps = 900\n' > "$work/runs/slicer-$corner/bench.out"
    printf 'offset_3sigma_mv = 12.1\nsamples = 40\n' > "$work/runs/slicer_mc-$corner/bench.out"
    printf 'nonmonotonic_steps = 0\nmax_step_ps = 2.01\n' > "$work/runs/pi-$corner/bench.out"
    printf 'dac_backward_steps = 0\ndac_full_scale_mv = 253.17\n' > "$work/runs/dac-$corner/bench.out"
    printf 'slack_slicer_path_ps = 19.20\nslack_loop_path_ps = 14.60\n' > "$work/runs/slack-$corner/bench.out"
    printf 'order_errors = 0\nbits_compared = 192\nworst_setup_slack_ps = 51.98\nworst_hold_slack_ps = 4.53\n' > "$work/runs/retimer-$corner/bench.out"
  done
  for corner in ss_cold ff_hot_low; do
    for bench in slicer slicer_mc pi dac slack retimer; do echo 0 > "$work/runs/$bench-$corner/bench.rc"; done
  done
  for corner in tt ss_cold ff_hot_low; do
    mkdir -p "$work/runs/ctle-$corner"
    { printf 'peaking_8g_db_b%d = %s\n' 0 0.1 1 2.3 2 4.2 3 7.6
      printf 'peaking_8g_db_low_b%d = %s\n' 0 0.4 1 2.8 2 5.1 3 8.1
      printf 'f3db_ghz_b0 = 38.0\nctle_ma = 2.06\nbias_ua = 56.5\n'
      printf 'tail_vds_margin_mv = 71.5\npair_vds_margin_mv = 83.1\n'; } > "$work/runs/ctle-$corner/bench.out"
    echo 0 > "$work/runs/ctle-$corner/bench.rc"
  done
}

table() {
  CROSSED_CORNERS="ss_cold ff_hot_low" CROSSED_CTLE_CORNERS="tt ss_cold ff_hot_low" \
    bash "$script" --table "$work/runs" > "$work/table.md" 2> "$work/table.err"
}

# set_figure BENCH-CORNER NAME VALUE: replaces one line of a bench output
set_figure() { sed -i "s/^$2 = .*/$2 = $3/" "$work/runs/$1/bench.out"; }

mkdir -p "$work"

# KNOWN ANSWER
write_runs
table; status=$?
check "all figures within their limits pass" '[[ $status == 0 ]] && ! grep -q fail "$work/table.md"'
check "a value is printed in its own corner column" \
  'row "$work/table.md" "resolve time, 20 mV (ps)" | grep -qF "| slicer | resolve time, 20 mV (ps) | <= 50 | 43.4 | 43.4 | pass |"'
check "a reported figure is not judged" 'row "$work/table.md" "full scale, smaller of codes +63 and -63 (mV)" | grep -q "| reported |$"'

# LIMITS AND THEIR SIDES
write_runs
set_figure slicer-ff_hot_low resolve_ps 52.0
table; status=$?
check "a maximum is failed above it, in its own corner" \
  '[[ $status == 1 ]] && row "$work/table.md" "resolve time, 20 mV (ps)" | grep -qF "| 43.4 | 52 fail | fail |"'
write_runs
set_figure slicer-ss_cold resolve_ps 52.0
table
check "a maximum is failed above it, the other corner" 'row "$work/table.md" "resolve time, 20 mV (ps)" | grep -qF "| 52 fail | 43.4 | fail |"'
write_runs
set_figure slack-ss_cold slack_loop_path_ps -0.5
table; status=$?
check "a negative slack fails a minimum of 0" \
  '[[ $status == 1 ]] && row "$work/table.md" "loop slack, flop to mux to flop (ps)" | grep -qF "| -0.5 fail | 14.6 | fail |"'
write_runs
set_figure slack-ss_cold slack_loop_path_ps 0.5
table; status=$?
check "a small positive slack passes" '[[ $status == 0 ]]'

# CTLE TABLE
write_runs
table; status=$?
check "the CTLE table passes within its windows, with a column for tt" \
  '[[ $status == 0 ]] && grep -qF "| block | figure | limit | tt | ss_cold | ff_hot_low | result |" "$work/table.md"'
check "the crossings table keeps its own corners" \
  'grep -qF "| block | figure | limit | ss_cold | ff_hot_low | result |" "$work/table.md"'
write_runs
set_figure ctle-ss_cold peaking_8g_db_b0 -0.55
set_figure ctle-ff_hot_low peaking_8g_db_b3 8.55
table; status=$?
check "boost 0 fails below -0.5 dB" \
  '[[ $status == 1 ]] && row "$work/table.md" "peaking at 8 GHz, boost 0 (dB)" | grep -qF "| CTLE | peaking at 8 GHz, boost 0 (dB) | -0.5 to 0.5 | 0.1 | -0.55 fail | 0.1 | fail |"'
check "boost 3 fails above 8.5 dB" \
  'row "$work/table.md" "peaking at 8 GHz, boost 3 (dB)" | grep -qF "| CTLE | peaking at 8 GHz, boost 3 (dB) | 7 to 8.5 | 7.6 | 7.6 | 8.55 fail | fail |"'
write_runs
set_figure ctle-tt peaking_8g_db_b3 6.95
set_figure ctle-ss_cold peaking_8g_db_b0 0.55
table; status=$?
check "boost 3 fails below 7 dB at a locked corner" \
  '[[ $status == 1 ]] && row "$work/table.md" "peaking at 8 GHz, boost 3 (dB)" | grep -qF "| 6.95 fail | 7.6 | 7.6 | fail |"'
check "boost 0 fails above 0.5 dB" 'row "$work/table.md" "peaking at 8 GHz, boost 0 (dB)" | grep -qF "| 0.1 | 0.55 fail | 0.1 | fail |"'
write_runs
set_figure ctle-ff_hot_low peaking_8g_db_low_b3 9.2
table; status=$?
check "a lower-gain boost is reported, not judged" \
  '[[ $status == 0 ]] && row "$work/table.md" "CTLE, lower gain | peaking at 8 GHz, boost 3 (dB)" | grep -qF "| 8.1 | 8.1 | 9.2 | reported |"'
write_runs
set_figure ctle-ss_cold tail_vds_margin_mv -3.0
table; status=$?
check "a tail out of saturation fails" \
  '[[ $status == 1 ]] && row "$work/table.md" "tail Vds over vdssat (mV)" | grep -qF "| 71.5 | -3 fail | 71.5 | fail |"'
write_runs
rm -r "$work/runs/ctle-tt"
table; status=$?
check "a missing CTLE run at a locked corner fails" \
  '[[ $status == 1 ]] && row "$work/table.md" "peaking at 8 GHz, boost 3 (dB)" | grep -qF "| not run | 7.6 | 7.6 | fail |"'

# BENCHES THAT DID NOT RUN
write_runs
echo 1 > "$work/runs/pi-ss_cold/bench.rc"
table; status=$?
check "a failed bench fails its rows although it printed figures" \
  '[[ $status == 1 ]] && row "$work/table.md" "largest step (ps)" | grep -qF "| bench failed | 2.01 | fail |"'
write_runs
rm "$work/runs/retimer-ff_hot_low/bench.rc"
table; status=$?
check "a bench with no exit status fails as not run" \
  '[[ $status == 1 ]] && row "$work/table.md" "order errors" | grep -qF "| 0 | not run | fail |"'
write_runs
rm -r "$work/runs/dac-ss_cold"
table; status=$?
check "a missing run folder fails a reported figure too" \
  '[[ $status == 1 ]] && row "$work/table.md" "full scale, smaller of codes +63 and -63 (mV)" | grep -qF "| not run | 253.2 | fail |"'
write_runs
sed -i '/^max_step_ps/d' "$work/runs/pi-ff_hot_low/bench.out"
table; status=$?
check "a missing figure fails" '[[ $status == 1 ]] && row "$work/table.md" "largest step (ps)" | grep -qF "| 2.01 | no value | fail |"'
write_runs
cp "$cases/crossed_bench_garbled.out" "$work/runs/slicer_mc-ss_cold/bench.out"
cp "$cases/crossed_bench_garbled.out" "$work/runs/slack-ss_cold/bench.out"
table; status=$?
check "a garbled number fails" \
  '[[ $status == 1 ]] && row "$work/table.md" "offset, |mean| + 3 sigma (mV)" | grep -qF "| garbled | 12.1 | fail |"'
check "two different values of one figure fail" \
  'row "$work/table.md" "loop slack, flop to mux to flop (ps)" | grep -qF "| garbled | 14.6 | fail |"'

# DAC FIGURES
# A 4 mV ramp with the two ends set apart, in both orders
ramp() { awk -v top="$1" -v bottom="$2" 'BEGIN { print "# code volts"; for (c = -63; c <= 63; c++) printf "%d %.6e\n", c, c == 63 ? top : c == -63 ? bottom : 0.004 * c }'; }
ramp 0.260 -0.256 > "$work/dac_low_negative.txt"
ramp 0.256 -0.260 > "$work/dac_low_positive.txt"
check "full scale takes the smaller negative side" \
  '[[ $(bash "$script" --dac "$work/dac_low_negative.txt") == $(printf "dac_backward_steps = 0\ndac_full_scale_mv = 256.00") ]]'
check "full scale takes the smaller positive side" \
  '[[ $(bash "$script" --dac "$work/dac_low_positive.txt") == $(printf "dac_backward_steps = 0\ndac_full_scale_mv = 256.00") ]]'
ramp 0.250 -0.250 | awk '$1 == 10 { $2 = 0.036 } { print }' > "$work/dac_backward.txt"
check "a step backwards is counted" '[[ $(bash "$script" --dac "$work/dac_backward.txt" | head -n 1) == "dac_backward_steps = 1" ]]'
ramp 0.250 -0.250 | sed '/^5 /d' > "$work/dac_gap.txt"
check "a missing code fails" '! bash "$script" --dac "$work/dac_gap.txt" > /dev/null'
check "a garbled table fails" '! bash "$script" --dac "$cases/crossed_dac_garbled.txt" > /dev/null'
check "a missing table fails" '! bash "$script" --dac "$work/no_such_table.txt" > /dev/null 2>&1'

echo "$passed passed, $failed failed"
(( failed == 0 ))
