#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/corner.sh
bin=$ROOT/build/bin
for tool in gopar_model meas_lock; do
  [[ -x $bin/$tool ]] || { echo "missing $bin/$tool: run make build" >&2; exit 1; }
done
setup_corner
run=$SIGNOFF_DIR
blocks=$run/blocks
runs=$run/runs
mkdir -p "$blocks" "$runs"

# 736,000 bits run 46 us, so a run can show LOCKED held for 5 us from up to 41 us after reset release.
bits=736000
seeds=8
ppms=(200 -200)
jobs=${MODEL_JOBS:-$(nproc)}

# BLOCK TABLES AT THIS CORNER
bash benches/blocks.sh "$blocks"

# ACQUISITION RUNS
# Each run's exit status goes to a file of its own: 0 held LOCKED, 1 ran without holding it, and
# anything else means that the run could not run, which fails the bench.
# No row reads the short channel's margin, whose bathtub costs about 30 CPU s a run, so it is left out.
one_run() {
  local channel=$1 ppm=$2 seed=$3 name=$1_$2_$3 status=0 extra=()
  [[ $channel == short ]] && extra=(--no-margin)
  "$bin/gopar_model" --channel "channels/$channel.rlgc" --blocks "$blocks" --rfac "$SIGNOFF_RFAC" \
    --cfac "$SIGNOFF_CFAC" --t0-ps 100 --tck-ps 50 --ppm "$ppm" --seed "$seed" --bits "$bits" --pattern prbs31 \
    "${extra[@]}" > "$runs/$name.txt" 2> "$runs/$name.log" || status=$?
  echo "$status" > "$runs/$name.status"
}

cases=()
for channel in short long; do
  for ppm in "${ppms[@]}"; do
    for seed in $(seq 1 "$seeds"); do cases+=("$channel $ppm $seed"); done
  done
done
cases+=("stretch 200 1")

rm -f "$runs"/*.status
for entry in "${cases[@]}"; do
  while (( $(jobs -rp | wc -l) >= jobs )); do wait -n || true; done
  # shellcheck disable=SC2086
  one_run $entry &
done
wait

# SCORES
figure() { awk -v k="$1" '$1 == k && $2 == "=" && NF == 3 { print $3; found = 1; exit } END { exit !found }' "$2"; }
table=$run/lock_runs.txt
echo "# channel ppm seed status lock_us locked_held run_us margin_ui margin_early_ui margin_late_ui" > "$table"
total_bits=0
total_cpu=0
for entry in "${cases[@]}"; do
  read -r channel ppm seed <<<"$entry"
  name=${channel}_${ppm}_${seed}
  status=$(cat "$runs/$name.status")
  if [[ $status != 0 && $status != 1 ]]; then
    echo "model run $name could not run (exit $status, see $runs/$name.log)" >&2
    exit 1
  fi
  out=$runs/$name.txt
  row="$channel $ppm $seed $status"
  for key in lock_us locked_held run_us; do
    value=$(figure "$key" "$out") || { echo "no $key in $out" >&2; exit 1; }
    row+=" $value"
  done
  # A run with no margin line is scored 0 UI by meas_lock.
  for key in margin_ui margin_early_ui margin_late_ui; do
    row+=" $(figure "$key" "$out" || echo -)"
  done
  echo "$row" >> "$table"
  total_bits=$(( total_bits + $(figure bits_simulated "$out") ))
  total_cpu=$(awk -v a="$total_cpu" -v b="$(figure cpu_s "$out")" 'BEGIN { printf "%.2f", a + b }')
done

"$bin/meas_lock" --runs "$table" --seeds "$seeds" --ppm "$(IFS=,; echo "${ppms[*]}")" > "$run/lock.txt" 2> "$run/lock.log" \
  || { echo "lock scoring failed (see $run/lock.log)" >&2; exit 1; }

# FIGURES
cat "$run/lock.txt"
printf 'runs = %s\nbits_simulated = %s\ncpu_s = %s\n' "${#cases[@]}" "$total_bits" "$total_cpu"
for key in noise_mv_rms rj_ui_rms; do echo "$key = $(figure "$key" "$runs/long_200_1.txt")"; done
