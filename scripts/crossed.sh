#!/usr/bin/env bash
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
source "$ROOT/scripts/corner.sh"

corners=(${CROSSED_CORNERS:-ss_cold ff_hot_low ss_rc_low ff_rc_high})
ctle_corners=(${CROSSED_CTLE_CORNERS:-tt ss ff ${corners[*]}})
benches=(${CROSSED_BENCHES:-pi retimer slicer_mc slack dac ctle slicer})
out=${CROSSED_DIR:-$ROOT/build/crossed}
jobs=${CROSSED_JOBS:-2}
pi_code_step=1
error_pattern='^(error|.*fatal)|simulation interrupted|timestep too small|aborted|transient solution failed'

# ROWS
# bench;figure;block;figure as printed;check;limit. A check is max, min, range (low..high) or
# info, which prints the value without judging it.
rows='slicer;resolve_ps;slicer;resolve time, 20 mV (ps);max;50
slicer_mc;offset_3sigma_mv;slicer;offset, |mean| + 3 sigma (mV);max;15
pi;nonmonotonic_steps;PI and cml2cmos;backward steps over 128 codes;max;0
pi;max_step_ps;PI and cml2cmos;largest step (ps);max;3
dac;dac_backward_steps;threshold DAC;backward steps over 127 codes;max;0
dac;dac_full_scale_mv;threshold DAC;full scale, smaller of codes +63 and -63 (mV);info;
slack;slack_loop_path_ps;DFE;loop slack, flop to mux to flop (ps);min;0
slack;slack_slicer_path_ps;DFE;slicer-path slack (ps);min;0
retimer;bits_compared;retimer and demux;bits compared;min;192
retimer;order_errors;retimer and demux;order errors;max;0
retimer;worst_setup_slack_ps;retimer and demux;worst setup slack (ps);min;0
retimer;worst_hold_slack_ps;retimer and demux;worst hold slack (ps);min;0'

# CTLE ROWS
# The CTLE runs at the locked corners as well as the crossings, in a table of its own. Boost 0 must
# stay flat and boost 3 inside its window at the normal gain. The lower gain serves short mode
# alone and is printed beside it.
ctle_rows='ctle;peaking_8g_db_b0;CTLE;peaking at 8 GHz, boost 0 (dB);range;-0.5..0.5
ctle;peaking_8g_db_b1;CTLE;peaking at 8 GHz, boost 1 (dB);range;0..7
ctle;peaking_8g_db_b2;CTLE;peaking at 8 GHz, boost 2 (dB);range;0..7
ctle;peaking_8g_db_b3;CTLE;peaking at 8 GHz, boost 3 (dB);range;7..8.5
ctle;peaking_8g_db_low_b0;CTLE, lower gain;peaking at 8 GHz, boost 0 (dB);info;
ctle;peaking_8g_db_low_b1;CTLE, lower gain;peaking at 8 GHz, boost 1 (dB);info;
ctle;peaking_8g_db_low_b2;CTLE, lower gain;peaking at 8 GHz, boost 2 (dB);info;
ctle;peaking_8g_db_low_b3;CTLE, lower gain;peaking at 8 GHz, boost 3 (dB);info;
ctle;f3db_ghz_b0;CTLE;-3 dB bandwidth, boost 0 (GHz);min;10
ctle;ctle_ma;CTLE;supply current (mA);info;
ctle;bias_ua;bias;supply current (uA);info;
ctle;tail_vds_margin_mv;CTLE;tail Vds over vdssat (mV);min;0
ctle;pair_vds_margin_mv;CTLE;input pair Vds over vdssat (mV);min;0'

fail() { echo "crossed: $*" >&2; exit 1; }

# DAC FIGURES
# dac_figures TABLE: backward steps and the smaller full-scale side from the 127-code table
dac_figures() {
  awk -v number='^-?[0-9.]+([eE][-+]?[0-9]+)?$' '
    /^#/ { next }
    NF != 2 || $1 !~ /^-?[0-9]+$/ || $2 !~ number { bad = 1; exit }
    {
      if (rows && $1 != last_code + 1) { bad = 1; exit }
      if (rows && $2 <= last) backward++
      if ($1 == 63) top = $2
      if ($1 == -63) bottom = $2
      last_code = $1; last = $2; rows++
    }
    END {
      if (bad || rows != 127 || top == "" || bottom == "") exit 1
      top = 1e3 * top; bottom = -1e3 * bottom
      printf "dac_backward_steps = %d\ndac_full_scale_mv = %.2f\n", backward, (top < bottom ? top : bottom)
    }' "$1"
}

# TABLE
# table DIR [CORNERS ROWS]: one row per figure and one column per corner, from the run folders
# BENCH-CORNER, over the crossings and the rows above unless given
table() {
  awk -v dir="$1" -v corners="${2:-${corners[*]}}" -v rows="${3:-$rows}" -v number='^-?[0-9.]+([eE][-+]?[0-9]+)?$' '
    function load(run,   file, line, f, status) {
      if (run in loaded) return
      loaded[run] = 1
      file = dir "/" run "/bench.rc"
      status = ""
      if ((getline line < file) > 0) status = line
      close(file)
      exit_code[run] = status
      file = dir "/" run "/bench.out"
      while ((getline line < file) > 0) {
        split(line, f, " ")
        if (f[2] != "=" || f[4] != "") continue
        key = run SUBSEP f[1]
        if (f[3] !~ number) garbled[key] = 1
        else if ((key in value) && value[key] != f[3] + 0) garbled[key] = 1
        else value[key] = f[3] + 0
      }
      close(file)
    }
    function cell(bench, figure, check, limit, corner,   run, key, v, range, ok) {
      run = bench "-" corner
      load(run)
      key = run SUBSEP figure
      if (exit_code[run] == "") { failed = 1; return "not run" }
      if (exit_code[run] != "0") { failed = 1; return "bench failed" }
      if (key in garbled) { failed = 1; return "garbled" }
      if (!(key in value)) { failed = 1; return "no value" }
      v = value[key]
      if (check == "max") ok = v <= limit
      else if (check == "min") ok = v >= limit
      else if (check == "range") { split(limit, range, /\.\./); ok = v >= range[1] && v <= range[2] }
      else ok = 1
      if (!ok) { failed = 1; return sprintf("%.4g fail", v) }
      return sprintf("%.4g", v)
    }
    BEGIN {
      count = split(corners, corner, " ")
      line = "| block | figure | limit |"
      rule = "|---|---|---|"
      for (c = 1; c <= count; c++) { line = line " " corner[c] " |"; rule = rule "---|" }
      print line " result |"
      print rule "---|"
      n = split(rows, row, "\n")
      for (r = 1; r <= n; r++) {
        split(row[r], field, ";")
        check = field[5]; limit = field[6]
        if (check == "max") shown = "<= " limit
        else if (check == "min") shown = ">= " limit
        else if (check == "range") { shown = limit; sub(/\.\./, " to ", shown) }
        else if (check == "info") shown = "none"
        else { print "unknown check " check > "/dev/stderr"; exit 2 }
        failed = 0
        line = "| " field[3] " | " field[4] " | " shown " |"
        for (c = 1; c <= count; c++) line = line " " cell(field[1], field[2], check, limit, corner[c]) " |"
        if (failed) any_failed = 1
        print line " " (failed ? "fail" : check == "info" ? "reported" : "pass") " |"
      }
      exit any_failed
    }'
}

# bench_corners BENCH: the corners that BENCH runs at
bench_corners() {
  if [[ $1 == ctle ]]; then echo "${ctle_corners[*]}"; else echo "${corners[*]}"; fi
}

# both_tables DIR: the crossings' table, then the CTLE's, failing when either fails
both_tables() {
  local status=0
  table "$1" || status=1
  echo
  table "$1" "${ctle_corners[*]}" "$ctle_rows" || status=1
  return "$status"
}

# RUNS
bench_command() {
  local bench=$1 corner=$2 dir=$3
  case $bench in
    slicer) scripts/ngrun "$corner" benches/slicer.sp "$dir" ;;
    ctle) scripts/ngrun "$corner" benches/ctle_ac.sp "$dir" ;;
    retimer) bash benches/retimer_demux.sh "$corner" "$dir" ;;
    slicer_mc) SIGNOFF_CORNER=$corner SIGNOFF_DIR=$dir bash benches/slicer_mc.sh ;;
    pi) PI_TABLE_ONLY=1 PI_CODE_STEP=$pi_code_step SIGNOFF_DIR=$dir bash benches/pi.sh "$corner" ;;
    slack) SIGNOFF_DIR=$dir bash benches/dfe_slack.sh "$corner" ;;
    dac) SIGNOFF_CORNER=$corner SIGNOFF_DIR=$dir bash benches/frontend_table.sh "$dir/table" ;;
    *) echo "unknown bench $bench" >&2; return 2 ;;
  esac
}

# run_bench BENCH CORNER DIR: the bench in a clean environment, leaving its output, errors, exit
# status and CPU seconds (bench.out, bench.err, bench.rc, bench.cpu) in DIR
run_bench() {
  local bench=$1 corner=$2 dir=$3 status=0
  rm -rf "$dir"
  mkdir -p "$dir"
  (
    unset SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD \
      SIGNOFF_TEMP SIGNOFF_RFAC SIGNOFF_CFAC PI_TABLE_ONLY PI_CODE_STEP PI_TABLE_DIR
    cd "$ROOT"
    code=0
    bench_command "$bench" "$corner" "$dir" || code=$?
    times > "$dir/bench.times"
    exit "$code"
  ) > "$dir/bench.out" 2> "$dir/bench.err" || status=$?
  [[ $status == 0 || -s $dir/bench.err ]] || echo "exit status $status, see $dir/bench.out" > "$dir/bench.err"
  awk 'NR == 2 {
    for (i = 1; i <= 2; i++) { split($i, part, "m"); sub(/s$/, "", part[2]); total += 60 * part[1] + part[2] }
    printf "%.1f\n", total }' "$dir/bench.times" > "$dir/bench.cpu" || echo missing > "$dir/bench.cpu"

  # a plain deck must print no ngspice error, and the slicer transient must reach its end
  if [[ $status == 0 && $bench =~ ^(slicer|ctle|retimer)$ ]] && grep -qiE "$error_pattern" "$dir/bench.out"; then
    echo "ngspice error in $dir/bench.out" >> "$dir/bench.err"
    status=1
  fi
  if [[ $status == 0 && $bench == slicer ]] &&
    ! awk '$1 == "end_ps" && $3 + 0 >= 899.99 { reached = 1 } END { exit !reached }' "$dir/bench.out"; then
    echo "transient stopped short of 900 ps" >> "$dir/bench.err"
    status=1
  fi
  if [[ $status == 0 && $bench == dac ]] && ! dac_figures "$dir/table/dac.txt" >> "$dir/bench.out"; then
    echo "no readable DAC table in $dir/table" >> "$dir/bench.err"
    status=1
  fi
  echo "$status" > "$dir/bench.rc"
}

# CPU
# cpu_table DIR: CPU seconds of every run folder, per bench and corner
cpu_table() {
  local dir=$1 bench corner line total
  line="| bench |"
  for corner in "${corners[@]}"; do line+=" $corner |"; done
  echo "$line"
  echo "|---|$(printf -- '---|%.0s' "${corners[@]}")"
  for bench in "${benches[@]}"; do
    line="| $bench |"
    for corner in "${corners[@]}"; do
      line+=" $(cat "$dir/$bench-$corner/bench.cpu" 2>/dev/null || echo missing) |"
    done
    echo "$line"
  done
  total=$(cat "$dir"/*/bench.cpu 2>/dev/null | awk '{ sum += $1 } END { printf "%.0f", sum }')
  echo
  echo "cpu_s = $total"
}

# RANK-1 HOLD
# rank1_hold DIR: the rank-1 captures' hold by push-out at ff_rc_high with nominal wire loads, each
# less its mismatch allowance, as the dfe_timing bench takes them at ff
rank1_hold() {
  local dir=$1/rank1_hold-ff_rc_high status=0
  rm -rf "$dir"
  mkdir -p "$dir"
  (
    unset SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_RFAC SIGNOFF_CFAC
    cd "$ROOT"
    WL=1 SLACK_SWEEPS=hold SLACK_MISMATCH=1 FLOP_JOBS=$jobs SIGNOFF_DIR=$dir bash benches/dfe_slack.sh ff_rc_high
  ) > "$dir/bench.out" 2> "$dir/bench.err" || status=$?
  echo "== rank-1 hold at ff_rc_high, wl 1"
  if [[ $status != 0 ]]; then
    echo "rank-1 hold bench failed: $(tail -n 1 "$dir/bench.err")"
    return 1
  fi
  grep -E '^(rank1_hold_ps|[a-z]+_(data|err|edge)_hold_slack_ps|data_hold_allowance_ps|error_edge_hold_allowance_ps|hold_slack_less_mismatch_ps) = ' "$dir/bench.out"
  awk '$1 == "hold_slack_less_mismatch_ps" && $3 ~ /^-?[0-9.]+$/ { found = 1; ok = $3 >= 0 } END { exit !(found && ok) }' "$dir/bench.out"
}

# MAIN
# The whole run sits in one function, which bash parses before it starts, so an edit to this file
# during an hour-long run cannot change what the run executes.
main() {
  usage="usage: scripts/crossed.sh [--table DIR | --dac TABLE]"
  case ${1:-} in
    --table) both_tables "${2:?$usage}"; exit ;;
    --dac) dac_figures "${2:?$usage}"; exit ;;
    "") ;;
    *) fail "$usage" ;;
  esac
  [[ $jobs == 1 || $jobs == 2 ]] || fail "CROSSED_JOBS must be 1 or 2, got '$jobs'"
  for corner in "${corners[@]}" "${ctle_corners[@]}"; do corner_values "$corner" > /dev/null || exit 1; done
  for bench in "${benches[@]}"; do
    grep -q "^$bench;" <<<"$rows"$'\n'"$ctle_rows" || fail "unknown bench $bench"
  done
  mkdir -p "$out"

  # Each job runs one ngspice at a time, so two jobs keep two simulations running.
  running=0
  for bench in "${benches[@]}"; do
    for corner in $(bench_corners "$bench"); do
      if (( running >= jobs )); then
        wait -n || true
        running=$((running - 1))
      fi
      echo "start $bench at $corner" >&2
      run_bench "$bench" "$corner" "$out/$bench-$corner" &
      running=$((running + 1))
    done
  done
  wait

  for bench in "${benches[@]}"; do
    for corner in $(bench_corners "$bench"); do
      [[ $(cat "$out/$bench-$corner/bench.rc") == 0 ]] ||
        echo "$bench at $corner failed: $(tail -n 1 "$out/$bench-$corner/bench.err")" >&2
    done
  done
  status=0
  both_tables "$out" | tee "$out/table.md" || status=$?
  echo
  cpu_table "$out" | tee "$out/cpu.md"

  if [[ ${CROSSED_RANK1_HOLD:-1} == 1 ]]; then
    echo
    rank1_hold "$out" | tee "$out/rank1_hold.md" || status=1
  fi
  exit "$status"
}

main "$@"; exit
