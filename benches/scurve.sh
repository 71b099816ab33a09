#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/corner.sh
corner=${1:?usage: scurve.sh CORNER}
setup_corner "$corner" "$ROOT/build/scurve/$corner"
run=$SIGNOFF_DIR
bin=$ROOT/build/bin
jobs=${SCURVE_JOBS:-3}
# A shorter sweep for a quick look: SCURVE_SPAN codes either side of the model's crossing, and
# SCURVE_COARSE=0 to leave out the nine coarse phases. Figures from such a run say so.
span=${SCURVE_SPAN:-8}
coarse=${SCURVE_COARSE:-1}
[[ $span =~ ^[0-9]+$ && $(( span % 2 )) == 0 && $span -ge 4 && $span -le 16 ]] \
  || { echo "SCURVE_SPAN must be even, 4 to 16, got '$span'" >&2; exit 1; }
[[ $coarse == 0 || $coarse == 1 ]] || { echo "SCURVE_COARSE must be 0 or 1, got '$coarse'" >&2; exit 1; }
plot=${SCURVE_PLOT:-$ROOT/doc/plots/scurve_$corner.png}

for tool in gopar_model tx_pwl meas_scurve; do
  [[ -x $bin/$tool ]] || { echo "missing $bin/$tool: run make build" >&2; exit 1; }
done
python3 -c 'import matplotlib' 2> /dev/null || { echo "python3 has no matplotlib" >&2; exit 1; }

# Bench timing as in the lane. Votes count 96 data samples (48 cycles) from the first even
# instant after vote_from_ps. The long channel's pulse arrives about 29 UI after it is sent, so
# the window starts with 10 UI of ISI history, and the model sees the same idle start.
t0_ps=100
tck_ps=50
vote_from_ps=2550
settle_ps=1300
samples=96
tend_ps=$(( vote_from_ps + (samples / 2 + 2) * 125 ))
bits_sent=$(( (tend_ps - t0_ps) * 2 / 125 + 4 ))
model_bits=400

figure() {
  local value
  value=$(awk -v k="$1" '$1 == k && $2 == "=" { print $3 }' "$2")
  [[ -n $value ]] || { echo "no '$1' in $2" >&2; return 1; }
  echo "$value"
}

# The phases and eyes of an earlier run in this folder would be counted with this run's.
rm -rf "$run"/phase_* "$run"/eye_*

# BLOCK TABLES AT THIS CORNER
bash benches/blocks.sh "$run/blocks"

# BLIND ACQUISITION ON THE MODEL
model_args=(--channel channels/long.rlgc --blocks "$run/blocks" --rfac "$SIGNOFF_RFAC" --cfac "$SIGNOFF_CFAC"
            --t0-ps "$t0_ps" --tck-ps "$tck_ps")
# As in the lane bench, 46 us of acquisition and the codes held while LOCKED held.
acquire_status=0
"$bin/gopar_model" "${model_args[@]}" --ppm 0 --seed 1 --bits 736000 > "$run/acquire.txt" 2> "$run/acquire.log" \
  || acquire_status=$?
(( acquire_status == 0 )) || { echo "LOCKED never held in the model's acquisition, or it could not run (exit $acquire_status, see $run/acquire.log)" >&2; exit 1; }
lock=$(figure code_data "$run/acquire.txt")
h1=$(figure code_h1 "$run/acquire.txt")
err_a=$(figure code_err_a "$run/acquire.txt")
err_b=$(figure code_err_b "$run/acquire.txt")
boost=$(figure boost "$run/acquire.txt")

# MODEL S-CURVES
# sweep NAME H1 FIRST LAST STEP: votes at data codes lock + FIRST ... lock + LAST
sweep() {
  "$bin/gopar_model" scurve "${model_args[@]}" --ppm 0 --boost "$boost" --codes "$lock,$2,$err_a,$err_b" \
    --sweep "$3,$4,$5" --from-ps "$vote_from_ps" --samples "$samples" --bits "$model_bits" \
    > "$run/model_$1.txt" 2> "$run/model_$1.log" || { echo "model S-curve $1 failed (see $run/model_$1.log)" >&2; return 1; }
  # offset from the lock code, early, late, transitions
  awk -v lock="$lock" '$1 == "scurve" { d = ($2 - lock + 192) % 128 - 64; print d, $3, $4, $5 }' "$run/model_$1.txt" \
    > "$run/model_$1.points"
}
crossing() {
  "$bin/meas_scurve" --points "$1" | awk '$1 == "crossing_code" { print $3 }'
}
sweep all "$h1" -32 32 1
sweep all_h1_zero 0 -32 32 1
sweep coarse "$h1" -32 32 8
model_crossing=$(crossing "$run/model_all.points")
model_crossing_h1_zero=$(crossing "$run/model_all_h1_zero.points")
centre=$(awk -v c="$model_crossing" 'BEGIN { printf "%d", (c < 0) ? -int(-c + 0.5) : int(c + 0.5) }')
sweep fine "$h1" $(( centre - span )) $(( centre + span )) 2

# MODEL EYE AROUND THE LOCK CODE
# The detector locks on the raw crossings, while the DFE opens its eye later, so the widest inner
# eye need not sit at the lock code.
for offset in $(seq -8 2 24); do
  code=$(( (lock + offset + 128) % 128 ))
  "$bin/gopar_model" eval "${model_args[@]}" --boost "$boost" --codes "$code,$h1,$err_a,$err_b" --bits 2000 \
    > "$run/eye_$offset.txt" 2> "$run/eye_$offset.log" || { echo "model eye at code $code failed (see $run/eye_$offset.log)" >&2; exit 1; }
  echo "$offset $(figure eye_inner_mv "$run/eye_$offset.txt")"
done > "$run/model_eye.points"

# TRANSISTOR RUNS
# One ngspice run per static phase, the coarse and fine sweeps sharing any code they both hold
sweeps=("$run/model_fine.points")
(( coarse )) && sweeps+=("$run/model_coarse.points")
offsets=$(awk '{ print $1 }' "${sweeps[@]}" | sort -n -u)
point() {
  local offset=$1 code dir start from
  code=$(( (lock + offset + 128) % 128 ))
  dir=$run/phase_$offset
  mkdir -p "$dir"
  write_spiceinit "$dir"
  start=$(awk -v c="$code" '$1 == "scurve" && $2 == c { print $6; exit }' "$run/model_coarse.txt" "$run/model_fine.txt")
  [[ -n $start ]] || { echo "no model window for code $code" >&2; return 1; }
  bash benches/scurve_deck.sh "$dir/scurve.sp" "$code" "$h1" "$err_a" "$err_b" "$boost" "$t0_ps" "$tck_ps" \
    "$bits_sent" "$tend_ps"
  local cpu_start cpu_end
  cpu_start=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
  run_ngspice "$dir/scurve.sp" "$dir/scurve.log"
  cpu_end=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
  reached=$(awk '$1 == "scurve_end_ps" && $2 == "=" { print $3 }' "$dir/scurve.log")
  awk -v e="${reached:-0}" -v t="$tend_ps" 'BEGIN { exit !(e >= t - 1) }' \
    || { echo "phase $offset stopped short of ${tend_ps} ps (see $dir/scurve.log)" >&2; return 1; }
  # The first data sample is the even one, which the transistors take before the model's instant.
  from=$(awk -v s="$start" 'BEGIN { printf "%.3f", s - 62.5 }')
  "$bin/meas_scurve" --wave "$dir/scurve.txt" --vth "$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" \
    --settle-ps "$settle_ps" --from-ps "$from" --samples "$samples" --tck-ps "$tck_ps" --guard-ps 10 \
    --signal "v(xfront.yp),v(xfront.yn)" \
    --data-clocks "v(ckd),v(ckdb)" --plus "v(xfront.xeven.q_plus),v(xfront.xodd.q_plus)" \
    --minus "v(xfront.xeven.q_minus),v(xfront.xodd.q_minus)" --clocks "v(cke),v(ckeb)" \
    --slicers "v(xfront.xeven.q_edge),v(xfront.xodd.q_edge)" > "$dir/meas.txt" 2> "$dir/meas.log" \
    || { echo "phase $offset measures failed (see $dir/meas.log)" >&2; return 1; }
  echo "cpu_s = $(awk -v t=$(( cpu_end - cpu_start )) -v hz="$(getconf CLK_TCK)" 'BEGIN { printf "%.1f", t / hz }')" \
    >> "$dir/meas.txt"
  rm -f "$dir"/*.pwl
}
export -f point figure
export run bin lock h1 err_a err_b boost t0_ps tck_ps bits_sent tend_ps settle_ps samples ROOT
printf '%s\n' $offsets | xargs -P "$jobs" -I{} bash -c 'source scripts/corner.sh; point {}' \
  || { echo "a transistor phase failed" >&2; exit 1; }

# transistor points, as offset, early, late, transitions
lane_points() {
  local offset
  for offset in $(awk '{ print $1 }' "$1"); do
    printf '%s %s %s %s\n' "$offset" "$(figure early "$run/phase_$offset/meas.txt")" \
      "$(figure late "$run/phase_$offset/meas.txt")" "$(figure transitions "$run/phase_$offset/meas.txt")"
  done
}
lane_points "$run/model_fine.points" > "$run/lane_fine.points"
if (( coarse )); then
  lane_points "$run/model_coarse.points" > "$run/lane_coarse.points"
else
  : > "$run/lane_coarse.points"
fi
model_fine_crossing=$(crossing "$run/model_fine.points")
lane_fine_crossing=$(crossing "$run/lane_fine.points") \
  || { echo "the transistor S-curve does not cross zero within the fine sweep" >&2; exit 1; }

# PLOT
python3 benches/scurve_plot.py --corner "$corner" --lock "$lock" --out "$plot" \
  --model "$run/model_all.points" --model-h1-zero "$run/model_all_h1_zero.points" \
  --lane "$run/lane_coarse.points" --lane-fine "$run/lane_fine.points"

# FIGURES
code() { awk -v l="$lock" -v d="$1" 'BEGIN { c = l + d; while (c < 0) c += 128; while (c >= 128) c -= 128; printf "%.2f", c }'; }
echo "fine_span_codes = $span"
echo "coarse_phases = $(( coarse ? 9 : 0 ))"
echo "lock_code = $lock"
echo "code_h1 = $h1"
echo "boost = $boost"
echo "model_crossing_code = $(code "$model_fine_crossing")"
echo "lane_crossing_code = $(code "$lane_fine_crossing")"
awk -v m="$model_fine_crossing" -v l="$lane_fine_crossing" 'BEGIN { printf "crossing_difference_codes = %.2f\n", l - m }'
echo "model_crossing_h1_zero_code = $(code "$model_crossing_h1_zero")"
awk -v t="$model_crossing" -v z="$model_crossing_h1_zero" 'BEGIN { printf "h1_pull_codes = %.2f\n", t - z }'
awk '{ if (NR == 1 || $2 > best) { best = $2; at = $1 } if ($1 == 0) lock = $2 }
  END { printf "model_eye_at_lock_mv = %.1f\nmodel_best_eye_mv = %.1f\nmodel_best_eye_offset_codes = %d\n", lock, best, at }' \
  "$run/model_eye.points"
for clock in cke ckeb; do
  echo "lane_aperture_${clock}_ps = $(figure "aperture_${clock}_ps" "$run/phase_$centre/meas.txt")"
done
awk '$1 == "cpu_s" { total += $3; if ($3 > worst) worst = $3; n++ }
  END { printf "transistor_runs = %d\ntransistor_cpu_s = %.0f\nworst_run_cpu_s = %.0f\n", n, total, worst }' \
  "$run"/phase_*/meas.txt
echo "plot = $plot"
