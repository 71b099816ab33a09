#!/usr/bin/env bash
# The demux delay measurement behind flow/input_delays.sdc, on ideal circuits with known delays:
# the earliest and latest output change against the nearest fall of clk2g, in both orders and
# with one output ahead of the fall, and an output that never changes, which must fail.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases
source "$root/tests/check.sh"

# within LOG NAME VALUE: the printed figure lies within 1.5 ps of VALUE
within() {
  awk -v name="$2" -v want="$3" '$1 == name && $2 == "=" { got = $3; found++ }
    END { exit !(found == 1 && got - want < 1.5 && want - got < 1.5) }' "$1"
}

measure() { bash "$root/flow/demux_delays.sh" --measure "$cases/$1.sp" > "$root/build/test/$1.log" 2>&1; }
mkdir -p "$root/build/test"

check "delays 10 to 40 ps" "measure demux_delays_ok && within $root/build/test/demux_delays_ok.log delay_min_ps 10 &&
  within $root/build/test/demux_delays_ok.log delay_max_ps 40"
check "delays -15 to 40 ps, the latest first" "measure demux_delays_swapped &&
  within $root/build/test/demux_delays_swapped.log delay_min_ps -15 && within $root/build/test/demux_delays_swapped.log delay_max_ps 40"
check "an output that never changes fails" "! measure demux_delays_missing"

echo "$passed passed, $failed failed"
(( failed == 0 ))
