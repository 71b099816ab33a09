#!/usr/bin/env bash
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
source tests/check.sh
work=$root/build/test/model_args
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

echo "model arguments: $passed passed, $failed failed"
(( failed == 0 ))
