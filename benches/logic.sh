#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/corner.sh
bin=$ROOT/build/bin
cases_dir=$ROOT/tests/cases
jobs=${LOGIC_JOBS:-2}

# Lock limit of the specification, and the LOCKED stretch that counts as held
lock_limit_us=40
hold_us=5

# A write to CTRL takes three core edges to reach the sequencer, so a restart must show within
# eight core cycles of the write's time.
restart_limit_us=0.016

# JUDGE
# Reads the model's printed figures and APB answers, its state history and its trace, and prints
# the verdict and the figures it rests on. A missing or garbled input exits 2, which the bench
# reports as a case that could not run.
judge() {
  local kind=$1 out=$2 states=$3 trace=$4 expect=${5:-/dev/null}
  shift 5 || shift $#
  awk -v kind="$kind" -v lock_limit_us="$lock_limit_us" -v hold_us="$hold_us" -v restart_limit_us="$restart_limit_us" "$@" '
    function fail(message) { print "judge: " FILENAME ":" FNR ": " message > "/dev/stderr"; failed = 1; exit 2 }
    function number(text) { return text ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ }
    function hex(text,    value, i, digit) {
      sub(/^0x/, "", text)
      if (text !~ /^[0-9a-fA-F]+$/) return -1
      value = 0
      for (i = 1; i <= length(text); i++) {
        digit = index("0123456789abcdef", tolower(substr(text, i, 1))) - 1
        value = value * 16 + digit
      }
      return value
    }
    function field(value, low, width) { return int(value / 2 ^ low) % 2 ^ width }
    function near(cycles, limit) { return cycles >= limit && cycles <= limit + 2 }
    function least(low, value) { return low == "" || value < low ? value : low }
    function most(high, value) { return high == "" || value > high ? value : high }

    # Row of the trace at or after a time, and the last one before it
    function row_at(t,    i) { for (i = 1; i <= rows; i++) if (time[i] >= t) return i; return 0 }
    function row_before(t,    i) { for (i = rows; i >= 1; i--) if (time[i] < t) return i; return 0 }

    # First answer on an address, from the model or from the case file
    function read_of(address,    i) { for (i = 1; i <= accesses; i++) if (access[i] == "read" && address_of[i] == address) return i; return 0 }
    function write_of(address, after,    i) {
      for (i = 1; i <= accesses; i++)
        if (access[i] == "write" && address_of[i] == address && at_us[i] > after) return i
      return 0
    }
    function need(address,    i) { i = read_of(address); if (!i) fail("no APB read of register " address); return data[i] }

    # Stretch of LOCKED that runs to the end of the run, judged against the lock limit from t0
    function lock_from(t0,    s, first, errors, unlocked, i) {
      lock_us = -1; held = 0; errors_after = -1
      s = stretches
      if (state_of[s] != 3) return 0
      lock_us = start_of[s]
      first = first_row[s]
      held = time[rows] - lock_us
      errors_after = prbs[rows] - prbs[first]
      unlocked = 0
      for (i = first; i <= rows; i++) unlocked += !prbs_locked[i]
      return lock_us - t0 <= lock_limit_us && held >= hold_us && errors_after == 0 && unlocked == 0
    }
    # Every finished stay in a state must end in the next state after its time-out. Returns the
    # stays that do not, and leaves the shortest and longest stay in span.
    function dwell(from, to, limit,    s, bad, low, high) {
      bad = 0; low = high = ""
      for (s = 1; s < stretches; s++) {
        if (state_of[s] != from) continue
        if (state_of[s + 1] != to || !near(cycles_of[s], limit)) bad++
        low = least(low, cycles_of[s]); high = most(high, cycles_of[s])
      }
      span = low ".." high
      return bad
    }
    function visits(state,    s, count) { count = 0; for (s = 1; s <= stretches; s++) count += state_of[s] == state; return count }

    FNR == 1 { file++ }

    # MODEL FIGURES AND APB ANSWERS
    file == 1 && $2 == "=" && NF == 3 { if (!number($3)) fail("garbled figure"); figure[$1] = $3; next }
    file == 1 && $1 ~ /^apb_(read|write)$/ {
      if (NF != 5 || !number($2) || hex($3) < 0 || hex($4) < 0 || ($5 != 0 && $5 != 1)) fail("garbled APB answer")
      accesses++
      access[accesses] = substr($1, 5); at_us[accesses] = $2; address_of[accesses] = hex($3)
      data[accesses] = hex($4); error_of[accesses] = $5
      next
    }
    file == 1 { fail("unexpected line") }

    # STATE HISTORY
    file == 2 && /^#/ { next }
    file == 2 {
      if (NF != 2 || !number($1) || $2 !~ /^[0-5]$/) fail("garbled state line")
      changes++; change_us[changes] = $1; change_state[changes] = $2
      next
    }

    # TRACE, one row per core cycle
    file == 3 && /^#/ { next }
    file == 3 {
      if (NF != 8) fail("trace row without 8 columns")
      for (i = 1; i <= NF; i++) if (!number($i)) fail("garbled trace row")
      if ($5 !~ /^[0-5]$/) fail("unknown state")
      if (rows && $1 <= time[rows]) fail("trace time goes back")
      rows++
      time[rows] = $1; state[rows] = $5; locked[rows] = $6; prbs_locked[rows] = $7; prbs[rows] = $8
      if (rows == 1 || $5 != state[rows - 1]) {
        stretches++; state_of[stretches] = $5; start_of[stretches] = $1; first_row[stretches] = rows
      }
      cycles_of[stretches]++
      next
    }

    # EXPECTED APB ANSWERS
    file == 4 {
      sub(/#.*/, "")
      if (NF == 0) next
      split($0, sides, "->")
      if (split(sides[1], asked, " ") < 3 || split(sides[2], answer, " ") != 2) fail("expected line needs TIME ACCESS ADDR [DATA] -> ANSWER PSLVERR")
      expected++
      expect_us[expected] = asked[1]; expect_access[expected] = asked[2]; expect_address[expected] = hex(asked[3])
      expect_data[expected] = answer[1]; expect_error[expected] = answer[2]
      next
    }

    END {
      if (failed) exit 2
      if (file < 3) { FILENAME = "inputs"; fail("missing input file") }
      FILENAME = "trace"; FNR = 0
      if (rows < 2) fail("no trace rows")
      split("lock_us locked_held run_us state prbs_errors bits_simulated cpu_s", required, " ")
      for (i in required) if (!(required[i] in figure)) fail("no " required[i] " figure")

      # The state history must be the trace, change for change.
      if (changes != stretches) fail("state history has " changes " changes, the trace " stretches)
      for (s = 1; s <= stretches; s++)
        if (change_state[s] != state_of[s] || change_us[s] != start_of[s]) fail("state history and trace differ at change " s)

      # Time-outs and pattern in force, read over APB
      sd_timeout = need(16); acq_timeout = need(20); backoff = need(24); pattern = field(need(52), 0, 1)
      ever_locked = 0
      for (i = 1; i <= rows; i++) ever_locked += state[i] == 3 || locked[i]

      if (kind == "lock") {
        pass = pattern == 1 && lock_from(0) && figure["locked_held"] == 1
        printf "%s lock_us=%.3f held_us=%.2f prbs31=%d prbs_errors_after_lock=%d model_lock_us=%s\n", \
          pass ? "pass" : "miss", lock_us, held, pattern, errors_after, figure["lock_us"]
      } else if (kind == "late") {
        if (start_us == "") fail("no transmitter start time")
        early_lock = 0; timeouts = 0
        for (s = 1; s <= stretches; s++) {
          if (start_of[s] < start_us && state_of[s] == 3) early_lock++
          if (start_of[s] < start_us && state_of[s] == 4) timeouts++
        }
        pass = pattern == 1 && timeouts >= 1 && early_lock == 0 && lock_from(start_us) && figure["locked_held"] == 1
        printf "%s tx_start_us=%s fail_nosignal_before=%d lock_after_start_us=%.3f held_us=%.2f prbs_errors_after_lock=%d\n", \
          pass ? "pass" : "miss", start_us, timeouts, lock_us < 0 ? -1 : lock_us - start_us, held, errors_after
      } else if (kind == "nosignal") {
        bad = dwell(1, 4, sd_timeout); sd_span = span
        bad += dwell(4, 0, backoff); fail_span = span
        retries = 0
        for (s = 1; s + 2 <= stretches; s++) retries += state_of[s] == 4 && state_of[s + 2] == 1
        pass = bad == 0 && retries >= 1 && !ever_locked && visits(2) == 0
        printf "%s signal_detect_cycles=%s sd_timeout=%d fail_nosignal_cycles=%s backoff=%d retries=%d acquire_visits=%d locked_cycles=%d\n", \
          pass ? "pass" : "miss", sd_span, sd_timeout, fail_span, backoff, retries, visits(2), ever_locked
      } else if (kind == "nolock") {
        bad = dwell(2, 5, acq_timeout); acq_span = span
        bad += dwell(5, 0, backoff); fail_span = span
        retries = visits(5) - (state_of[stretches] == 5)
        pass = bad == 0 && retries >= 2 && !ever_locked
        printf "%s fail_nolock_retries=%d acquire_cycles=%s acq_timeout=%d fail_nolock_cycles=%s backoff=%d locked_cycles=%d\n", \
          pass ? "pass" : "miss", retries, acq_span, acq_timeout, fail_span, backoff, ever_locked
      } else if (kind == "stuck") {
        if (stuck_us == "") fail("no time at which the data sticks")
        at = row_at(stuck_us)
        if (!at) fail("trace ends before the data sticks")
        left = -1
        for (i = at; i <= rows; i++) if (state[i] != 3) { left = time[i] - stuck_us; break }
        errors_after = prbs[rows] - prbs[at]
        pass = state[at] == 3 && errors_after > 0 && left >= 0 && state[rows] != 3
        printf "%s locked_when_stuck=%d prbs_errors_after=%d left_locked_after_us=%.3f final_state=%d\n", \
          pass ? "pass" : "miss", state[at] == 3, errors_after, left, state[rows]
      } else if (kind == "mode") {
        boost_write = write_of(4, -1); change = write_of(0, 0)
        if (!boost_write || !change) fail("no BOOST or CTRL write in the APB answers")
        boost_short = field(data[boost_write], 0, 2); boost_long = field(data[boost_write], 8, 2)
        if (boost_short == boost_long) fail("short and long boosts are equal, so the change cannot show")
        change_at = at_us[change]
        before = 0; after = 0; mode_after = -1
        for (i = 1; i <= accesses; i++) {
          if (access[i] != "read") continue
          if (address_of[i] == 68 && at_us[i] < change_at) before = field(data[i], 16, 2)
          if (address_of[i] == 68 && at_us[i] > change_at) after = field(data[i], 16, 2)
          if (address_of[i] == 0 && at_us[i] > change_at) mode_after = field(data[i], 0, 1)
        }
        at = row_at(change_at)
        restart_us = -1
        for (i = at; at && i <= rows; i++) if (state[i] == 0) { restart_us = time[i] - change_at; break }
        locked_before = at > 1 ? state[at - 1] == 3 : 0
        relock = lock_from(change_at) && lock_us > change_at + restart_us
        pass = before == boost_short && restart_us >= 0 && restart_us <= restart_limit_us && relock && mode_after == 1 && after == boost_long
        printf "%s locked_before_change=%d boost_before=%d restart_after_us=%.4f lock_after_change_us=%.3f held_us=%.2f prbs_errors_after_lock=%d mode_long=%d boost_after=%d\n", \
          pass ? "pass" : "miss", locked_before, before, restart_us, lock_us < 0 ? -1 : lock_us - change_at, held, errors_after, mode_after, after
      } else if (kind == "flips") {
        if (flip_us == "" || flips == "") fail("no count or time of the flipped bits")
        clear = 0
        for (i = 1; i <= accesses; i++) if (access[i] == "write" && address_of[i] == 52 && field(data[i], 3, 1)) clear = i
        if (!clear) fail("no write that clears the PRBS count")
        read = 0
        for (i = 1; i <= accesses; i++) if (access[i] == "read" && address_of[i] == 80) read = i
        if (!read) fail("no read of PRBS_ERRORS")
        if (!("bits_flipped" in figure)) fail("no bits_flipped figure")
        from = row_at(at_us[clear]); before_flips = row_before(flip_us)
        if (!from || !before_flips || before_flips < from) fail("trace does not cover the clear and the flips")
        unlocked = 0
        for (i = from; i <= rows; i++) unlocked += state[i] != 3
        counted = prbs[rows]
        pass = unlocked == 0 && prbs[before_flips] == 0 && counted == flips && figure["bits_flipped"] == flips && data[read] == flips && figure["prbs_errors"] == flips
        printf "%s bits_flipped=%d prbs_errors=%d prbs_errors_read=%d errors_before_flips=%d cycles_out_of_locked=%d\n", \
          pass ? "pass" : "miss", figure["bits_flipped"], counted, data[read], prbs[before_flips], unlocked
      } else if (kind == "registers") {
        if (!expected) fail("no expected answers")
        if (expected != accesses) fail(expected " accesses expected, " accesses " answered")
        wrong = 0; refused = 0; status_reads = 0
        for (i = 1; i <= accesses; i++) {
          ok = expect_us[i] == at_us[i] && expect_access[i] == access[i] && expect_address[i] == address_of[i] && expect_error[i] == error_of[i]
          if (expect_data[i] == "status") {
            # The read lands within two core cycles of its time.
            status_reads++
            matched = 0
            for (r = row_at(at_us[i]); r && r <= rows && time[r] <= at_us[i] + 0.006; r++)
              if (field(data[i], 0, 3) == state[r] && field(data[i], 3, 1) == locked[r] && field(data[i], 4, 1) == prbs_locked[r]) matched = 1
            ok = ok && matched && data[i] < 32
          } else if (expect_data[i] != "-") {
            ok = ok && hex(expect_data[i]) == data[i]
          }
          if (!ok) { wrong++; print "register access " i " at " at_us[i] " us answered " address_of[i] " " data[i] " " error_of[i] > "/dev/stderr" }
          refused += error_of[i]
        }
        pass = wrong == 0
        printf "%s accesses=%d wrong_answers=%d pslverr_answers=%d status_reads=%d\n", pass ? "pass" : "miss", accesses, wrong, refused, status_reads
      } else {
        fail("unknown case kind " kind)
      }
    }
  ' "$out" "$states" "$trace" "$expect"
}

# SELF-TEST OF THE JUDGE
# Known histories, with the time-outs scaled down in their APB answers, must give their verdicts,
# and a garbled trace must stop the judge.
self_test() {
  local kind expected out states trace verdict status
  while read -r kind expected out states trace; do
    [[ -z $kind || $kind == \#* ]] && continue
    status=0
    verdict=$(judge "$kind" "$cases_dir/logic_judge_$out.out" "$cases_dir/logic_judge_$states.states" \
      "$cases_dir/logic_judge_$trace.trace" /dev/null 2>/dev/null) || status=$?
    if [[ $expected == error ]]; then
      (( status == 2 )) || { echo "judge self-test $kind $trace: expected a refusal, got '$verdict'" >&2; return 1; }
    elif (( status != 0 )) || [[ ${verdict%% *} != "$expected" ]]; then
      echo "judge self-test $kind $trace: expected $expected, got '$verdict' (exit $status)" >&2; return 1
    fi
  done < "$cases_dir/logic_judge.txt"
}

# CASES
# name, kind, channel, ppm, bits, APB files, further model options. Every case sends PRBS31 from
# seed 1 and leaves out the model's closing bathtub, which judges nothing here and costs up to
# 260 CPU s on a run whose CDR never settles. 'limits' reads the time-outs and the pattern back
# at the start of the run.
case_list=(
  "lock_short_plus200 lock channels/short.rlgc 200 736000 limits"
  "lock_short_minus200 lock channels/short.rlgc -200 736000 limits"
  "lock_long_plus200 lock channels/long.rlgc 200 736000 limits"
  "lock_long_minus200 lock channels/long.rlgc -200 736000 limits"
  "no_signal nosignal channels/short.rlgc 200 192000 limits --tx-off"
  "closed_eye nolock tests/cases/logic_closed_eye.rlgc 200 736000 limits"
  "late_transmitter late channels/long.rlgc -200 816000 limits --tx-start-us 5"
  "stuck_data stuck channels/short.rlgc -200 768000 limits --stuck-us 41"
  "mode_change mode channels/long.rlgc 200 1392000 limits,logic_mode_change.apb --mode short"
  "registers registers channels/short.rlgc 200 160000 logic_registers.txt"
  "flipped_bits flips channels/short.rlgc 200 768000 limits,logic_flips.apb --flip-bits 50 --flip-from-us 42"
)

run_case() {
  local name=$1 channel=$3 ppm=$4 bits=$5 apb_files=$6 dir=$runs/$1 status=0 part
  shift 6
  mkdir -p "$dir"
  : > "$dir/apb.txt"
  for part in ${apb_files//,/ }; do
    [[ $part == limits ]] && part=logic_limits.apb
    [[ -f $cases_dir/$part ]] || { echo 2 > "$dir/status"; echo "missing $cases_dir/$part" > "$dir/model.log"; return; }
    sed -e 's/ *->.*//' "$cases_dir/$part" >> "$dir/apb.txt"
  done
  "$bin/gopar_model" --channel "$channel" --blocks "$blocks" --rfac "$SIGNOFF_RFAC" --cfac "$SIGNOFF_CFAC" \
    --t0-ps 100 --tck-ps 50 --ppm "$ppm" --seed 1 --bits "$bits" --pattern prbs31 --no-margin --apb "$dir/apb.txt" \
    --states "$dir/states.txt" --trace "$dir/trace.txt" "$@" > "$dir/model.txt" 2> "$dir/model.log" || status=$?
  echo "$status" > "$dir/status"
}

# Judge variables from the case's own stimulus options
judge_options() {
  while (( $# )); do
    case $1 in
      --tx-start-us) echo "-v start_us=$2" ;;
      --stuck-us) echo "-v stuck_us=$2" ;;
      --flip-from-us) echo "-v flip_us=$2" ;;
      --flip-bits) echo "-v flips=$2" ;;
    esac
    shift
  done
}

# SET-UP
[[ -x $bin/gopar_model ]] || { echo "missing $bin/gopar_model: run make build" >&2; exit 1; }
self_test || exit 1
run=${SIGNOFF_DIR:-$ROOT/build/logic}
runs=$run/cases
blocks=$run/tt/blocks
mkdir -p "$runs"

# BLOCK TABLES AT TT
# The logic bears on no analog corner, so the model always runs on its own tt tables, whatever
# corner the caller set.
unset SIGNOFF_HEADER SIGNOFF_NETLIST
setup_corner tt "$run/tt"
bash benches/blocks.sh "$blocks"

# RUNS, TWO AT ONCE
for entry in "${case_list[@]}"; do
  while (( $(jobs -rp | wc -l) >= jobs )); do wait -n || true; done
  # shellcheck disable=SC2086
  run_case $entry &
done
wait

# VERDICTS
cases=0 failed=0 broken=0 model_cpu=0
for entry in "${case_list[@]}"; do
  read -r name kind channel ppm bits apb_files options <<<"$entry"
  dir=$runs/$name
  status=$(cat "$dir/status")
  cases=$((cases + 1))
  if [[ $status != 0 && $status != 1 ]]; then
    echo "$name error the model could not run (exit $status, see $dir/model.log)"
    broken=$((broken + 1))
    continue
  fi
  expect=/dev/null
  [[ $kind == registers ]] && expect=$cases_dir/$apb_files
  # shellcheck disable=SC2046,SC2086
  if ! verdict=$(judge "$kind" "$dir/model.txt" "$dir/states.txt" "$dir/trace.txt" "$expect" $(judge_options $options) 2> "$dir/judge.log"); then
    echo "$name error the judge could not read the run (see $dir/judge.log)"
    broken=$((broken + 1))
    continue
  fi
  echo "$name $verdict"
  [[ ${verdict%% *} == pass ]] || failed=$((failed + 1))
  model_cpu=$(awk -v a="$model_cpu" '$1 == "cpu_s" { printf "%.2f", a + $3 }' "$dir/model.txt")
done

# FIGURES
# The builtin must run in this shell to count the finished children, so it writes to a file.
times > "$run/times.txt"
bench_cpu=$(awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "%.1f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$run/times.txt")
echo "cases = $cases"
echo "failed_cases = $failed"
echo "model_cpu_s = $model_cpu"
echo "bench_cpu_s = $bench_cpu"
(( broken == 0 )) || { echo "$broken cases could not run" >&2; exit 1; }
