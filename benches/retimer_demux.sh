#!/usr/bin/env bash
# usage: benches/retimer_demux.sh CORNER [DIR]  WL=2 doubles the wire loads
#        benches/retimer_demux.sh --report DIR    slack from a finished run folder
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/scripts/corner.sh"
fail() { echo "error: $*" >&2; exit 1; }
# value KEY FILE: the one number printed as KEY = NUMBER
value() {
  awk -v k="$1" '$1 == k && $2 == "=" { v = NF == 3 ? $3 : "garbled"; n++ }
    END { if (n == 1 && v ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) print v; else exit 1 }' "$2"
}

# CAPTURES
# label, clock, data and cell of every capture in the retimer and demux. A flop takes its data on
# the rising edge of its clock and a latch on the falling edge of ck8, which the deck writes as
# the rising column ck8_closing.
labels=() clocks=() nets=() cells=()
capture() { labels+=("$1"); clocks+=("$2"); nets+=("v($3)"); cells+=("$4"); }
capture retimer_d_even2 "v(ck8)" d_even dff_rt
capture retimer_r_even2 "v(ck8)" r_even dff_rt
capture retimer_e_even_latch ck8_closing e_even latch_rt
for group in d r e; do capture "retimer_${group}_even3" "v(ck8)" "xret.${group}_even2" dff_rt; done
for group in d r; do capture "retimer_${group}_odd_latch" ck8_closing "${group}_odd" latch_rt; done
for group in d r; do capture "retimer_${group}_odd2" "v(ck8)" "xret.${group}_odd_held" dff_rt; done
capture retimer_e_odd2 "v(ck8)" e_odd dff_rt
for group in d r e; do
  for side in even odd; do
    capture "demux_${group}_${side}_1" "v(ck8)" "rt_${group}_$side" dff_rt
    capture "demux_${group}_${side}_2" "v(ck8)" "xdmx.${group}_${side}_1" dff_rt
    capture "demux_${group}_${side}_3" "v(ck8)" "xdmx.${group}_${side}_2" dff_rt
  done
done
# output i of each group takes stage 3, 2 or 1 or the retimer output, even and odd alternating
for name in data edge err; do
  case $name in data) group=d ;; edge) group=e ;; err) group=r ;; esac
  for i in 0 1 2 3 4 5 6 7; do
    side=$([[ $(( i % 2 )) == 0 ]] && echo even || echo odd)
    stage=$(( 3 - i / 2 ))
    if (( stage == 0 )); then source=rt_${group}_$side; else source=xdmx.${group}_${side}_$stage; fi
    capture "demux_$name$i" "v(xdmx.ck2)" "$source" dff_rt
  done
done

# larger FILE NAME: the larger of NAME_rise_ps and NAME_fall_ps in FILE
larger() {
  local rise fall
  rise=$(value "$2_rise_ps" "$1") && fall=$(value "$2_fall_ps" "$1") || fail "no single $2_rise_ps and $2_fall_ps in $1"
  awk -v r="$rise" -v f="$fall" 'BEGIN { print (r > f ? r : f) }'
}

# windows FILE CELL SETUP [HOLD]: meas_capture over the captures of one cell
windows() {
  local file=$1 cell=$2 setup=$3 hold=${4:-} i selected=() clock=() net=() setups=() holds=()
  for i in "${!labels[@]}"; do
    [[ ${cells[i]} == "$cell" ]] || continue
    selected+=("${labels[i]}") clock+=("${clocks[i]}") net+=("${nets[i]}") setups+=("$setup") holds+=("$hold")
  done
  join() { local IFS=,; echo "$*"; }
  # Captures count from 1.5 ns, after the divider's reset and the first words.
  "$root/build/bin/meas_capture" --wave "$dir/captures.txt" --vth "$vth" --from-ps 1500 --label "$(join "${selected[@]}")" \
    --capture "$(join "${clock[@]}")" --data "$(join "${net[@]}")" --setup-ps "$(join "${setups[@]}")" \
    ${hold:+--hold-ps "$(join "${holds[@]}")"} > "$file" 2> "$file.err" || fail "meas_capture failed: $(cat "$file.err")"
}

# report DIR: windows of every capture in DIR/captures.txt, taken at half of the supply in
# DIR/run.log, and slack against the push-out setup and hold of its own cell in
# DIR/flop_timing.txt, the larger of rising and falling data. The flop timing bench sweeps no
# latch hold, so a latch capture gives its time after the edge and no hold slack.
report() {
  dir=$1
  local vdd dff_setup dff_hold latch_setup
  [[ -f $dir/captures.txt ]] || fail "no capture waves in $dir"
  [[ -f $dir/flop_timing.txt ]] || fail "no flop timing in $dir"
  vdd=$(value vdd_v "$dir/run.log") || fail "no single vdd_v in $dir/run.log"
  vth=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
  dff_setup=$(larger "$dir/flop_timing.txt" retimer_setup) || exit 1
  dff_hold=$(larger "$dir/flop_timing.txt" retimer_hold) || exit 1
  latch_setup=$(larger "$dir/flop_timing.txt" latch_setup) || exit 1
  printf 'dff_rt_setup_ps = %s\ndff_rt_hold_ps = %s\nlatch_rt_setup_ps = %s\n' "$dff_setup" "$dff_hold" "$latch_setup"

  windows "$dir/flops.txt" dff_rt "$dff_setup" "$dff_hold"
  windows "$dir/latches.txt" latch_rt "$latch_setup"
  awk '$2 == "=" && $1 ~ /_(setup_slack|hold_slack|before|after)_ps$/ && $1 !~ /^worst_/' "$dir/flops.txt" "$dir/latches.txt" |
    tee "$dir/slack.txt"
  awk '$2 == "=" && $1 ~ /_setup_slack_ps$/ { if (!s++ || $3 < ws) { ws = $3; wsl = $1 } }
       $2 == "=" && $1 ~ /_hold_slack_ps$/ { if (!h++ || $3 < wh) { wh = $3; whl = $1 } }
       END {
         if (!s || !h) exit 1
         sub(/_setup_slack_ps$/, "", wsl); sub(/_hold_slack_ps$/, "", whl)
         printf "worst_setup_slack_ps = %.2f\nworst_hold_slack_ps = %.2f\n", ws, wh
         printf "worst setup at %s, worst hold at %s (latch hold not swept)\n", wsl, whl > "/dev/stderr"
       }' "$dir/slack.txt" || fail "no slack in $dir/slack.txt"
}

if [[ ${1:-} == --report ]]; then
  [[ -n ${2:-} ]] || fail "--report needs a run folder"
  report "$2"
  exit
fi

corner=${1:-${SIGNOFF_CORNER:-tt}}
corner_values "$corner" > /dev/null || exit 1
dir=${2:-$root/build/run/retimer_demux-$corner-wl$WL}
mkdir -p "$dir" && dir=$(readlink -f "$dir")

# RETIMER AND DEMUX
# The run folder must sit three levels below the root, where the deck's includes point.
[[ $(readlink -f "$dir/../../..") == "$(readlink -f "$root")" ]] || fail "the run folder $dir is not three levels below $root"
rm -rf "$dir"
"$root/scripts/ngrun" "$corner" "$root/benches/retimer_demux.sp" "$dir" > /dev/null 2>&1
log=$dir/run.log
grep -q '^error' "$log" && fail "$(grep '^error' "$log" | head -n 1) (see $log)"
for key in order_errors bits_compared latency_ui ckd_to_q2_ps power_uw; do
  value "$key" "$log" > /dev/null || fail "the deck printed no $key (see $log)"
  echo "$key = $(value "$key" "$log")"
done

# FLOP TIMING
# dff_rt and latch_rt by push-out at this corner and wire load, with the retimer's own loads
make -s --no-print-directory -C "$root/meas" tools >&2 || fail "the measurement tools did not build"
FLOP_KINDS="retimer latch" RETIMER_CELL=dff_rt LATCH_CELL=latch_rt FLOP_JOBS=${FLOP_JOBS:-1} SIGNOFF_DIR=$dir/flop_timing \
  bash "$root/benches/flop_timing.sh" "$corner" > "$dir/flop_timing.txt" 2> "$dir/flop_timing.err" ||
  fail "the flop timing bench failed (see $dir/flop_timing.err)"

# SLACK
report "$dir"
