#!/usr/bin/env bash
# Runs the logic through the stock OpenROAD flow on asap7 and prints its figures.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/asap7/gopar_dig/base
logs=$work/logs/asap7/gopar_dig/base
flow_make=(make -C "${FLOW_HOME:?FLOW_HOME is not set}" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
mkdir -p "$work"

# restart_after_synthesis: drops every result after synthesis, so the flow starts again from
# the step that reads the constraints
restart_after_synthesis() {
  "${flow_make[@]}" clean_floorplan clean_place clean_cts clean_route clean_finish > "$work/clean.log" 2>&1 ||
    { echo "flow: cleaning after synthesis failed (see $work/clean.log)" >&2; exit 1; }
  rm -f "$results/1_synth.odb" "$results/1_synth.sdc"
}

# KEPT LAYOUT
# A planted copy whose patch changes only the constraints keeps the clean run's routed block and
# is timed again under its own constraints. Every result and every file of flow/ gets one time
# stamp, so the stock flow's make finds nothing to redo. Placing and routing again would cost
# as much as the clean flow.
if [[ ${1:-} == --retime ]]; then
  for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [[ -s $file ]] || { echo "flow: no routed block to time again ($file)" >&2; exit 1; }
  done
  stamp=$(date +%s)
  find "$work" flow -type f -exec touch -d "@$stamp" {} +
  exit 0
fi

# FLOW
# The flow's make does not know the files below, so a change to them restarts it after
# synthesis.
inputs=$(cat flow/config.mk flow/input_delays.sdc flow/post_cts.tcl | md5sum | cut -d ' ' -f 1)
if [[ ! -f $work/inputs.md5 || $(cat "$work/inputs.md5") != "$inputs" ]]; then
  restart_after_synthesis
  echo "$inputs" > "$work/inputs.md5"
fi

"${flow_make[@]}" > "$work/flow.log" 2>&1 || { tail -n 20 "$work/flow.log" >&2; echo "flow: the stock flow failed (see $work/flow.log)" >&2; exit 1; }
for file in 6_final.odb 6_final.spef; do
  [[ -s $results/$file ]] || { echo "flow: missing $results/$file" >&2; exit 1; }
done

# TIMING AT EACH CORNER
# Each corner is timed in a session of its own, because a generated clock's latency mixes
# corners in a session that holds both.
lib_list() { "${flow_make[@]}" --no-print-directory "print-$1" 2>/dev/null | sed -n "s/^$1: //p"; }
slow_libs=$(lib_list SLOW_LIB_FILES)
fast_libs=$(lib_list FAST_LIB_FILES)
[[ -n ${slow_libs:-} && -n ${fast_libs:-} ]] || { echo "flow: the kit's slow and fast Liberty lists are not known" >&2; exit 1; }

declare -A setup hold derate core_period input_period
for corner in slow fast; do
  libs=${corner}_libs
  log=$work/report_$corner.log
  GOPAR_RESULTS=$results GOPAR_FLOW=$root/flow GOPAR_LIBS=${!libs} \
    GOPAR_SDC_OUT=$work/report_$corner.sdc \
    openroad -no_init -no_splash -exit flow/report.tcl > "$log" 2>&1 ||
    { tail -n 20 "$log" >&2; echo "flow: timing report at $corner failed (see $log)" >&2; exit 1; }

  # The report prints in ps, which is checked before any figure is read.
  read -r setup[$corner] hold[$corner] core_period[$corner] input_period[$corner] < <(awk '
    $1 == "time" && NF == 2 { unit = $2 }
    $1 == "worst" && $2 == "slack" && $3 == "max" { setup = $4; n_setup++ }
    $1 == "worst" && $2 == "slack" && $3 == "min" { hold = $4; n_hold++ }
    $1 == "clock_period" && $2 == "clk_core" { core = $3; n_core++ }
    $1 == "clock_period" && $2 == "clk2g" { input = $3; n_input++ }
    END {
      if (unit != "1ps" || n_setup != 1 || n_hold != 1 || n_core != 1 || n_input != 1) exit 1
      printf "%.4f %.4f %.4f %.4f\n", setup / 1000, hold / 1000, core / 1000, input / 1000
    }' "$log") || { echo "flow: figures missing in $log" >&2; exit 1; }

  # Derate as OpenSTA writes it back: the smaller of the early and late departures from 1,
  # where a side that it leaves out has none
  derate[$corner]=$(awk '
    BEGIN { early = 1; late = 1 }
    $1 == "set_timing_derate" && $2 == "-early" && NF == 3 { early = $3; n_early++ }
    $1 == "set_timing_derate" && $2 == "-late" && NF == 3 { late = $3; n_late++ }
    $1 == "set_timing_derate" && !(NF == 3 && ($2 == "-early" || $2 == "-late")) { other++ }
    END {
      if (n_early > 1 || n_late > 1 || other || early !~ /^[0-9.]+$/ || late !~ /^[0-9.]+$/) exit 1
      a = (1 - early) * 100; b = (late - 1) * 100
      printf "%.2f\n", a < b ? a : b
    }' "$work/report_$corner.sdc") || { echo "flow: derates missing or split in $work/report_$corner.sdc" >&2; exit 1; }
done

# ROUTING
# The router's last count of violations after detailed routing
violations=$(awk '/Number of violations = / { n = $NF; sub(/\.$/, "", n); found = 1 } END { if (!found || n !~ /^[0-9]+$/) exit 1; print n }' \
  "$logs/5_2_route.log") || { echo "flow: no violation count in $logs/5_2_route.log" >&2; exit 1; }

lower() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b ? a : b) }'; }
higher() { awk -v a="$1" -v b="$2" 'BEGIN { print (a > b ? a : b) }'; }

echo "setup_slack_slow_ns = ${setup[slow]}"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "setup_slack_fast_ns = ${setup[fast]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
echo "route_violations = $violations"
echo "derate_pct = $(lower "${derate[slow]}" "${derate[fast]}")"
echo "core_period_ns = $(higher "${core_period[slow]}" "${core_period[fast]}")"
echo "input_period_ns = $(higher "${input_period[slow]}" "${input_period[fast]}")"
