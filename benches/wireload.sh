#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/corner.sh
loads=(1 2)

# figure KEY FILE: the value of a "key = value" line, failing when it is missing or not a number
figure() {
  awk -v k="$1" '$1 == k && $2 == "=" && $3 ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ { print $3; found = 1; exit }
    END { exit !found }' "$2" || { echo "no number for $1 in $2" >&2; return 1; }
}

# show NAME KEY FILE
show() {
  local value
  value=$(figure "$2" "$3")
  echo "$1 = $value"
}

# show_move NAME KEY FILE_WL1 FILE_WL2 [percent]: wl 2 against wl 1
show_move() {
  local before after
  before=$(figure "$2" "$3")
  after=$(figure "$2" "$4")
  awk -v name="$1" -v a="$before" -v b="$after" -v percent="${5:-}" 'BEGIN {
    if (percent == "") { printf "%s = %.4g\n", name, b - a; exit }
    if (a <= 0) { printf "%s is undefined, because the wl = 1 figure is %s\n", name, a > "/dev/stderr"; exit 1 }
    printf "%s = %.2f\n", name, 100 * (b - a) / a }'
}

# FIGURES
# The eye, errors and codes come from the lane bench (schematic), and the margin and error rate
# from the acquisition run of the same half (model).
# report CORNER FOLDER
report() {
  local corner=$1 folder=$2 wl key
  echo "corner = $corner"
  for wl in "${loads[@]}"; do
    for key in eye_inner_mv eye_model_mv errors bits code_data code_edge code_h1 code_err_a code_err_b boost; do
      show "${key}_wl$wl" "$key" "$folder/wl$wl.out"
    done
  done
  show_move eye_inner_move_mv eye_inner_mv "$folder/wl1.out" "$folder/wl2.out"
  show_move eye_inner_move_pct eye_inner_mv "$folder/wl1.out" "$folder/wl2.out" percent
  for wl in "${loads[@]}"; do
    for key in margin_ui margin_early_ui margin_late_ui margin_shift_mv margin_nominal_ui ber_estimate dither_codes_pp \
               rj_ui_rms noise_mv_rms bits_simulated; do
      show "${key}_wl$wl" "$key" "$folder/wl$wl/acquire.txt"
    done
  done
  show_move margin_move_ui margin_ui "$folder/wl1/acquire.txt" "$folder/wl2/acquire.txt"
  show_move margin_nominal_move_ui margin_nominal_ui "$folder/wl1/acquire.txt" "$folder/wl2/acquire.txt"
}

# --report FOLDER prints the figures of a finished invocation again without running anything.
if [[ ${1:-} == --report ]]; then
  folder=${2:?usage: wireload.sh --report FOLDER}
  report "$(basename "$folder")" "$folder"
  exit 0
fi

corner=${1:?usage: wireload.sh CORNER}
corner_values "$corner" > /dev/null
limit=${BLOCK_JOBS:-$(nproc)}
[[ $limit =~ ^[1-9][0-9]*$ ]] || { echo "BLOCK_JOBS must be a positive integer, got '$limit'" >&2; exit 1; }
run=$ROOT/build/wireload/$corner

# HALVES
# Each half is the whole lane bench in a run folder of its own, with its own block tables,
# acquisition, lane and margin. Both start together and share the simulation slots.
rm -rf "$run"
mkdir -p "$run"
unset SIGNOFF_HEADER SIGNOFF_NETLIST
for wl in "${loads[@]}"; do
  (
    set +e
    WL=$wl SIGNOFF_CORNER=$corner SIGNOFF_DIR=$run/wl$wl BLOCK_JOBS=$(( limit > 1 ? limit / 2 : 1 )) \
      bash benches/lane.sh > "$run/wl$wl.out" 2> "$run/wl$wl.err"
    echo $? > "$run/wl$wl.rc"
  ) &
done
wait

failed=0
for wl in "${loads[@]}"; do
  if [[ $(cat "$run/wl$wl.rc" 2>/dev/null) != 0 ]]; then
    echo "the lane bench at wl = $wl failed (see $run/wl$wl.err):" >&2
    tail -n 5 "$run/wl$wl.err" >&2
    failed=1
  fi
done
(( failed == 0 )) || exit 1

report "$corner" "$run"
