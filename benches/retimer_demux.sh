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

# report DIR: windows of every capture from DIR/captures.txt, taken at half of the supply in
# DIR/run.log, and slack against the setup and hold of its own cell in DIR/flops.txt
report() {
  local dir=$1 vdd vth setups=() cell setup
  [[ -f $dir/captures.txt ]] || fail "no capture waves in $dir"
  [[ -f $dir/flops.txt ]] || fail "no flop timing in $dir"
  vdd=$(value vdd_v "$dir/run.log") || fail "no single vdd_v in $dir/run.log"
  vth=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
  for cell in "${cells[@]}"; do
    setup=$(value "${cell}_setup_ps" "$dir/flops.txt") || fail "no single ${cell}_setup_ps in $dir/flops.txt"
    value "${cell}_hold_ps" "$dir/flops.txt" > /dev/null || fail "no single ${cell}_hold_ps in $dir/flops.txt"
    setups+=("$setup")
  done

  # Captures count from 1.5 ns, after the divider's reset and the first words.
  join() { local IFS=,; echo "$*"; }
  "$root/build/bin/meas_capture" --wave "$dir/captures.txt" --vth "$vth" --from-ps 1500 --label "$(join "${labels[@]}")" \
    --capture "$(join "${clocks[@]}")" --data "$(join "${nets[@]}")" --setup-ps "$(join "${setups[@]}")" \
    > "$dir/windows.txt" 2> "$dir/windows.err" || fail "meas_capture failed: $(cat "$dir/windows.err")"

  # Hold slack is the time from the edge to the data's first move after it, less the cell's hold.
  local i label after hold
  for i in "${!labels[@]}"; do
    label=${labels[i]}
    after=$(value "${label}_after_ps" "$dir/windows.txt") || fail "meas_capture printed no window for $label"
    hold=$(value "${cells[i]}_hold_ps" "$dir/flops.txt")
    printf '%s_setup_slack_ps = %s\n' "$label" "$(value "${label}_setup_slack_ps" "$dir/windows.txt")"
    awk -v l="$label" -v a="$after" -v h="$hold" 'BEGIN { printf "%s_hold_slack_ps = %.2f\n", l, a - h }'
  done | tee "$dir/slack.txt"
  awk '$2 == "=" && $1 ~ /_setup_slack_ps$/ { if (!s++ || $3 < ws) { ws = $3; wsl = $1 } }
       $2 == "=" && $1 ~ /_hold_slack_ps$/ { if (!h++ || $3 < wh) { wh = $3; whl = $1 } }
       END {
         sub(/_setup_slack_ps$/, "", wsl); sub(/_hold_slack_ps$/, "", whl)
         printf "worst_setup_slack_ps = %.2f\nworst_hold_slack_ps = %.2f\n", ws, wh
         printf "worst setup at %s, worst hold at %s\n", wsl, whl > "/dev/stderr"
       }' "$dir/slack.txt"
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
for key in order_errors bits_compared latency_ui power_uw; do
  value "$key" "$log" > /dev/null || fail "the deck printed no $key (see $log)"
  echo "$key = $(value "$key" "$log")"
done
