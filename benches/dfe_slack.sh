#!/usr/bin/env bash
set -euo pipefail
shopt -s inherit_errexit
corner=${1:?usage: benches/dfe_slack.sh CORNER [--lane LANE_RUN_FOLDER], CORNER as in scripts/corner.sh}
lane=
if [[ ${2:-} == --lane ]]; then
  lane=$(cd "${3:?--lane needs the folder of a finished lane bench run}" && pwd)
  [[ -f $lane/lane.sp ]] || { echo "dfe_slack: no lane.sp in $lane" >&2; exit 1; }
fi
root=$(cd "$(dirname "$0")/.." && pwd)
export ROOT=$root
source "$root/scripts/corner.sh"
corner_values "$corner" > /dev/null
dir=${SIGNOFF_DIR:-$root/build/slack/$corner-wl$WL}
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
setup_corner "$corner" "$dir"

fail() { echo "dfe_slack: $*" >&2; exit 1; }
number='^-?[0-9.]+([eE][-+]?[0-9]+)?$'

# value NAME LOG: the number echoed as "NAME = value", failing when it is missing
value() {
  awk -v name="$1" -v number="$number" '$1 == name && $2 == "=" && $3 ~ number { found = $3 } END { if (found == "") exit 1; print found + 0 }' "$2" ||
    fail "no $1 in $2"
}

join() { local IFS=,; echo "$*"; }

make -s --no-print-directory -C "$root/meas" tools >&2

# SETUP AND HOLD BY PUSH-OUT
# flop_timing KINDS SWEEPS OUT: the flop timing bench's figures
flop_timing() {
  FLOP_KINDS=$1 FLOP_SWEEPS=$2 SIGNOFF_DIR=$dir/flop bash "$root/benches/flop_timing.sh" "$corner" > "$3" ||
    fail "the flop timing bench failed"
}
larger() { awk -v a="$1" -v b="$2" 'BEGIN { print (a > b ? a : b) }'; }
sweeps=${SLACK_SWEEPS:-setup hold}
# The data flop's a and b inputs time the slicer path and its select the loop. The error and edge
# captures' dff counts for the hold and for the lane's captures.
kinds="rank1 select"
[[ $sweeps == *hold* || -n $lane ]] && kinds+=" capture"
flop_timing "$kinds" "$sweeps" "$dir/rank1.txt"
if [[ $sweeps == *setup* ]]; then
  rise_setup=$(value rank1_setup_rise_ps "$dir/rank1.txt")
  fall_setup=$(value rank1_setup_fall_ps "$dir/rank1.txt")
  select_rise_setup=$(value select_setup_rise_ps "$dir/rank1.txt")
  select_fall_setup=$(value select_setup_fall_ps "$dir/rank1.txt")
  rank1_setup=$(larger "$rise_setup" "$fall_setup")
  select_setup=$(larger "$select_rise_setup" "$select_fall_setup")
fi
if [[ $sweeps == *hold* ]]; then
  for kind in rank1 select capture; do
    printf -v "${kind}_hold" %s "$(larger "$(value ${kind}_hold_rise_ps "$dir/rank1.txt")" "$(value ${kind}_hold_fall_ps "$dir/rank1.txt")")"
  done
fi

# BOTH SLICES
# The deck reaches the slice through $ROOT and takes the corner's models and cells from the header
# and netlist that signoff gives, or that setup_corner writes outside it.
{ head -n 1 "$root/benches/dfe_slack.sp"; deck_prologue; tail -n +2 "$root/benches/dfe_slack.sp"; } > "$dir/run.sp"
run_ngspice "$dir/run.sp" "$dir/run.log" || fail "ngspice failed (see $dir/run.log)"
[[ $(awk -v end=3100 '$1 == "end_ps" && $3 + 0 >= end - 0.01 { print "reached" }' "$dir/run.log") == reached ]] ||
  fail "the transient stopped short (see $dir/run.log)"

# MISMATCH ALLOWANCE
# With SLACK_MISMATCH=1, 3 sigma of each path under mismatch comes off its slack: the setup
# allowance where the setup is swept and the hold allowance where the hold is. Each takes the
# larger of its two data directions.
mismatch_allowance() {
  SIGNOFF_DIR=$dir/mismatch-$1 bash "$root/benches/dfe_mismatch.sh" "$corner" "$1" "$dir/flop" > "$dir/mismatch-$1.txt" ||
    fail "the $1 mismatch bench failed"
}
if [[ ${SLACK_MISMATCH:-0} == 1 ]]; then
  if [[ -n ${rank1_setup:-} ]]; then mismatch_allowance setup; fi
  if [[ -n ${rank1_hold:-} ]]; then mismatch_allowance hold; fi
fi
allowance_of() { larger "$(value "$1_rise_allowance_ps" "$2")" "$(value "$1_fall_allowance_ps" "$2")"; }

# SLACK
# Captures are counted from 600 ps, after four cycles of settling. The setup slack takes each
# data direction's own setup, and the hold slack of every rank-1 capture the larger hold.
vth=$(corner_values "$corner" | awk '{ print $2 / 2 }')
if [[ -n ${rank1_setup:-} ]]; then
  "$root/build/bin/meas_slack" --wave "$dir/dfe_slack.txt" --vth "$vth" --setup-rise-ps "$rise_setup" --setup-fall-ps "$fall_setup" \
    --select-setup-rise-ps "$select_rise_setup" --select-setup-fall-ps "$select_fall_setup" --from-ps 600 \
    --capture clock_eb,clock_e --data even,odd --a plus_even,plus_odd --b minus_even,minus_odd \
    --input-launch clock_d,clock_db --select data_odd,data_even --select-launch clock_e,clock_eb > "$dir/slack.txt" ||
    fail "meas_slack failed"
  edges=$(value capture_edges "$dir/slack.txt")
  (( edges >= 16 )) || fail "only $edges captures per flop after settling"
  cat "$dir/slack.txt"
  printf 'rank1_setup_ps = %s\nrank1_setup_rise_ps = %s\nrank1_setup_fall_ps = %s\n' "$rank1_setup" "$rise_setup" "$fall_setup"
  printf 'select_setup_ps = %s\nselect_setup_rise_ps = %s\nselect_setup_fall_ps = %s\n' "$select_setup" "$select_rise_setup" "$select_fall_setup"
  if [[ -s $dir/mismatch-setup.txt ]]; then
    slicer_allowance=$(allowance_of slicer "$dir/mismatch-setup.txt")
    loop_allowance=$(allowance_of loop "$dir/mismatch-setup.txt")
    printf 'slicer_path_allowance_ps = %s\nloop_path_allowance_ps = %s\n' "$slicer_allowance" "$loop_allowance"
    awk -v s="$(value slack_slicer_path_ps "$dir/slack.txt")" -v l="$(value slack_loop_path_ps "$dir/slack.txt")" \
      -v sa="$slicer_allowance" -v la="$loop_allowance" \
      'BEGIN { printf "slicer_path_slack_less_mismatch_ps = %.2f\nloop_slack_less_mismatch_ps = %.2f\n", s - sa, l - la }'
  fi
fi
if [[ -n ${rank1_hold:-} ]]; then
  # The data flop holds its a and b inputs and its select, the error and edge captures their d.
  labels=() captures=() nets=() setups=() holds=()
  hold_capture() { labels+=("$1"); captures+=("$2"); nets+=("$3"); setups+=("$4"); holds+=("$5"); }
  for side in even odd; do
    if [[ $side == even ]]; then flop=clock_eb launch=clock_d other=odd; else flop=clock_e launch=clock_db other=even; fi
    hold_capture "${side}_data_a" $flop "plus_$side" "${rank1_setup:-0}" "$rank1_hold"
    hold_capture "${side}_data_b" $flop "minus_$side" "${rank1_setup:-0}" "$rank1_hold"
    hold_capture "${side}_data_select" $flop "data_$other" "${select_setup:-0}" "$select_hold"
    hold_capture "${side}_err" $flop "err_$side" 0 "$capture_hold"
    hold_capture "${side}_edge" $launch "edge_$side" 0 "$capture_hold"
  done
  "$root/build/bin/meas_capture" --wave "$dir/dfe_slack.txt" --vth "$vth" --from-ps 600 --label "$(join "${labels[@]}")" \
    --capture "$(join "${captures[@]}")" --data "$(join "${nets[@]}")" --setup-ps "$(join "${setups[@]}")" --hold-ps "$(join "${holds[@]}")" \
    > "$dir/hold.txt" 2> "$dir/hold.err" || fail "meas_capture failed ($(cat "$dir/hold.err"))"
  grep -E '_hold_slack_ps = ' "$dir/hold.txt"
  printf 'rank1_hold_ps = %s\nselect_hold_ps = %s\ncapture_hold_ps = %s\n' "$rank1_hold" "$select_hold" "$capture_hold"
  # The a and b inputs change through their slicer, the select through the other flop, and the
  # error and edge captures through their slicer and dff.
  if [[ -s $dir/mismatch-hold.txt ]]; then
    slicer_allowance=$(allowance_of slicer "$dir/mismatch-hold.txt")
    loop_allowance=$(allowance_of loop "$dir/mismatch-hold.txt")
    capture_allowance=$(allowance_of capture "$dir/mismatch-hold.txt")
    printf 'slicer_hold_allowance_ps = %s\nloop_hold_allowance_ps = %s\nerror_edge_hold_allowance_ps = %s\n' \
      "$slicer_allowance" "$loop_allowance" "$capture_allowance"
    awk -v slicer="$slicer_allowance" -v loop="$loop_allowance" -v capture="$capture_allowance" '
      $2 == "=" && $1 ~ /_hold_slack_ps$/ && $1 !~ /^worst_/ {
        net = $3 - ($1 ~ /_data_select_/ ? loop : $1 ~ /_data_/ ? slicer : capture)
        if (worst == "" || net < worst) worst = net
        seen++
      }
      END { if (seen != 10) exit 1; printf "hold_slack_less_mismatch_ps = %.2f\n", worst }' "$dir/hold.txt" ||
      fail "not every rank-1 capture has a hold slack in $dir/hold.txt"
  fi
fi

# LANE CAPTURES
# With --lane, the deck of a finished lane bench run (its codes, cells and wire loads) runs again
# with the clock and data net of every capture in the slice, retimer and demux saved, and each
# capture gets its window and setup slack. The data flop takes its a and b inputs' setup on the
# slicer outputs and its select's on the other slice's data, the error and edge flops the dff's,
# the retimer latches latch_rt's on the ck8 fall (the ck8b rise) and every other flop dff_rt's.
[[ -n $lane ]] || exit 0
[[ -n ${rank1_setup:-} ]] || fail "--lane needs the setup sweep"
capture_setup=$(larger "$(value capture_setup_rise_ps "$dir/rank1.txt")" "$(value capture_setup_fall_ps "$dir/rank1.txt")")
flop_timing "retimer latch" setup "$dir/retimer.txt"
rt_setup=$(larger "$(value retimer_setup_rise_ps "$dir/retimer.txt")" "$(value retimer_setup_fall_ps "$dir/retimer.txt")")
latch_setup=$(larger "$(value latch_setup_rise_ps "$dir/retimer.txt")" "$(value latch_setup_fall_ps "$dir/retimer.txt")")
printf 'capture_setup_ps = %s\nretimer_setup_ps = %s\nlatch_setup_ps = %s\n' "$capture_setup" "$rt_setup" "$latch_setup"

labels=() clocks=() nets=() setups=()
capture() { labels+=("$1"); clocks+=("v(xlane.$2)"); nets+=("v($3)"); setups+=("$4"); }
for side in even odd; do
  if [[ $side == even ]]; then late=ckeb own=ckd other=odd; else late=cke own=ckdb other=even; fi
  capture "${side}_data_a" $late "xlane.xfront.x$side.q_plus" "$rank1_setup"
  capture "${side}_data_b" $late "xlane.xfront.x$side.q_minus" "$rank1_setup"
  capture "${side}_data_select" $late "xlane.d_$other" "$select_setup"
  capture "${side}_err" $late "xlane.xfront.x$side.q_err" "$capture_setup"
  capture "${side}_edge" $own "xlane.xfront.x$side.q_edge" "$capture_setup"
done
capture retimer_d_even2 ck8 xlane.d_even "$rt_setup"
capture retimer_r_even2 ck8 xlane.r_even "$rt_setup"
capture retimer_e_even_latch ck8b xlane.e_even "$latch_setup"
capture retimer_d_even3 ck8 xlane.xretimer.d_even2 "$rt_setup"
capture retimer_r_even3 ck8 xlane.xretimer.r_even2 "$rt_setup"
capture retimer_e_even3 ck8 xlane.xretimer.e_even2 "$rt_setup"
for group in d r; do
  capture "retimer_${group}_odd_latch" ck8b "xlane.${group}_odd" "$latch_setup"
  capture "retimer_${group}_odd2" ck8 "xlane.xretimer.${group}_odd_held" "$rt_setup"
done
capture retimer_e_odd2 ck8 xlane.e_odd "$rt_setup"
for group in d r e; do
  for side in even odd; do
    capture "demux_${group}_${side}_1" ck8 "xlane.rt_${group}_$side" "$rt_setup"
    capture "demux_${group}_${side}_2" ck8 "xlane.xdemux.${group}_${side}_1" "$rt_setup"
    capture "demux_${group}_${side}_3" ck8 "xlane.xdemux.${group}_${side}_2" "$rt_setup"
  done
done
# output i of each group takes stage 3, 2 or 1 or the retimer output, even and odd alternating
for name in data edge err; do
  case $name in data) group=d ;; edge) group=e ;; err) group=r ;; esac
  for i in 0 1 2 3 4 5 6 7; do
    side=$([[ $(( i % 2 )) == 0 ]] && echo even || echo odd)
    stage=$(( 3 - i / 2 ))
    if (( stage == 0 )); then source=xlane.rt_${group}_$side; else source=xlane.xdemux.${group}_${side}_$stage; fi
    capture "demux_$name$i" xdemux.ck2 "$source" "$rt_setup"
  done
done

saved=$(printf '%s\n' "${clocks[@]}" "${nets[@]}" | sort -u | tr '\n' ' ')
lane_dir=$dir/lane
mkdir -p "$lane_dir"
write_spiceinit "$lane_dir"
awk -v saved="$saved" '
  /^save / { if (!done++) print "save time " saved; next }
  /^wrdata / { print "wrdata captures.txt " saved; next }
  { print }' "$lane/lane.sp" > "$lane_dir/lane.sp"
run_ngspice "$lane_dir/lane.sp" "$lane_dir/lane.log" || fail "the lane deck failed (see $lane_dir/lane.log)"
end_ps=$(awk '$1 == "lane_end_ps" && $2 == "=" { print $3 }' "$lane_dir/lane.log")
tend_ps=$(awk '$1 == ".tran" { sub(/p$/, "", $3); print $3 }' "$lane_dir/lane.sp")
awk -v e="${end_ps:-0}" -v t="${tend_ps:-1}" 'BEGIN { exit !(e >= t - 1) }' || fail "the lane deck stopped short (see $lane_dir/lane.log)"

# Captures count from 4 ns, after the lane's start from rest.
"$root/build/bin/meas_capture" --wave "$lane_dir/captures.txt" --vth "$vth" --from-ps 4000 --label "$(join "${labels[@]}")" \
  --capture "$(join "${clocks[@]}")" --data "$(join "${nets[@]}")" --setup-ps "$(join "${setups[@]}")" > "$dir/captures.txt" ||
  fail "meas_capture failed"
cat "$dir/captures.txt"
