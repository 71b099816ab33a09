#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/corner.sh
setup_corner
bin=$ROOT/build/bin
run=$SIGNOFF_DIR
blocks=$run/blocks
mkdir -p "$blocks"

# Bench timing. Bit n of every transmitter is centred on its edge at t0 + n UI, and the bench
# clock ck0 rises at tck + m * 125 ps. The model is given the same two numbers.
ui_ps=62.5
t0_ps=100
tck_ps=50
bits_sent=${LANE_BITS:-320}
skip_bits=${LANE_SKIP:-150}
tend_ps=$(awk -v t="$t0_ps" -v n="$bits_sent" -v u="$ui_ps" 'BEGIN { printf "%d", t + n * u + 200 }')

for tool in gopar_model tx_pwl meas_lane; do
  [[ -x $bin/$tool ]] || { echo "missing $bin/$tool: run make build" >&2; exit 1; }
done

# BLOCK TABLES AT THIS CORNER
bash benches/blocks.sh "$blocks"

# BLIND ACQUISITION ON THE MODEL
model_args=(--channel channels/long.rlgc --blocks "$blocks" --rfac "$SIGNOFF_RFAC" --cfac "$SIGNOFF_CFAC"
            --t0-ps "$t0_ps" --tck-ps "$tck_ps")
"$bin/gopar_model" "${model_args[@]}" --ppm 0 --seed 1 --bits 400000 \
  --trace "$run/acquire_trace.txt" > "$run/acquire.txt" 2> "$run/acquire.log" \
  || { echo "model acquisition failed (see $run/acquire.log)" >&2; exit 1; }

figure() {
  local value
  value=$(awk -v k="$1" '$1 == k && $2 == "=" { print $3 }' "$2")
  [[ -n $value ]] || { echo "no '$1' in $2" >&2; return 1; }
  echo "$value"
}
code_data=$(figure code_data "$run/acquire.txt")
code_edge=$(figure code_edge "$run/acquire.txt")
code_h1=$(figure code_h1 "$run/acquire.txt")
code_err_a=$(figure code_err_a "$run/acquire.txt")
code_err_b=$(figure code_err_b "$run/acquire.txt")
boost=$(figure boost "$run/acquire.txt")

# LANE DECK
deck=$run/lane.sp
bash benches/lane_deck.sh "$deck" "$code_data" "$code_edge" "$code_h1" "$code_err_a" "$code_err_b" "$boost" \
  "$t0_ps" "$tck_ps" "$bits_sent" "$tend_ps"
run_ngspice "$deck" "$run/lane.log"
end_ps=$(awk '$1 == "lane_end_ps" && $2 == "=" { print $3 }' "$run/lane.log")
awk -v e="${end_ps:-0}" -v t="$tend_ps" 'BEGIN { exit !(e >= t - 1) }' \
  || { echo "lane transient stopped short of ${tend_ps} ps (see $run/lane.log)" >&2; exit 1; }

# MEASURES
names() { local p=$1 s="" i; for i in 0 1 2 3 4 5 6 7; do s+="${s:+,}v($p$i)"; done; echo "$s"; }
thr_pos=$(awk -v c="$code_h1" '$1 == c { print $2 * 1000 }' "$blocks/dac.txt")
# the -h1 slicer takes the h1 DAC's outputs swapped
thr_neg=$(awk -v p="$thr_pos" 'BEGIN { print -p }')
aperture=$(awk '$1 == "aperture_ps" { print $2 }' "$blocks/slicer.txt")
t_even=$(awk -v c="$code_data" -v a="$aperture" '$1 == c { printf "%.3f", ($2 + a) % 125 }' "$blocks/pi.txt")
t_odd=$(awk -v c="$code_data" -v a="$aperture" '$1 == c { printf "%.3f", ($3 + a) % 125 }' "$blocks/pi.txt")

# measured window: from a ck0 rising edge after the preamble, so the sampling offsets apply
from_ps=$(awk -v t="$t0_ps" -v n="$skip_bits" -v u="$ui_ps" -v c="$tck_ps" \
  'BEGIN { k = int((t + n * u - c) / 125) + 1; printf "%d", c + 125 * k }')

"$bin/meas_lane" --wave "$run/lane.txt" --clock "v(clk2g)" --vth "$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" \
  --data "$(names data)" --edge "$(names edge)" --prbs 7 --skip "$skip_bits" \
  --supply-current "i(vlane)" --vdd "$SIGNOFF_VDD" --from-ps "$from_ps" --to-ps "$tend_ps" --bitrate 16e9 \
  --yp "v(xlane.xfront.yp)" --yn "v(xlane.xfront.yn)" --sent "$run/victim_bits.txt" --t-even-ps "$t_even" --t-odd-ps "$t_odd" --period-ps 125 \
  --thr-pos-mv "$thr_pos" --thr-neg-mv "$thr_neg" > "$run/meas.txt" 2> "$run/meas.log" \
  || { echo "lane measures failed (see $run/meas.log)" >&2; exit 1; }

"$bin/gopar_model" "${model_args[@]}" --eval --codes "$code_data,$code_h1,$code_err_a,$code_err_b" \
  --boost "$boost" --bits "$bits_sent" > "$run/eval.txt" 2> "$run/eval.log" \
  || { echo "model eye at the lane's codes failed (see $run/eval.log)" >&2; exit 1; }
eye_lane=$(figure eye_inner_mv "$run/meas.txt")
eye_model=$(figure eye_inner_mv "$run/eval.txt")

# FIGURES
for key in errors bits latency early late energy_pj_bit eye_inner_mv eye_pos_mv eye_neg_mv; do
  echo "$key = $(figure "$key" "$run/meas.txt")"
done
awk -v m="$eye_model" -v t="$eye_lane" 'BEGIN {
  if (t <= 0) { print "transistor eye is closed, agreement undefined" > "/dev/stderr"; exit 1 }
  d = m - t; if (d < 0) d = -d; printf "eye_agree_pct = %.2f\n", 100 * d / t }'
echo "eye_model_mv = $eye_model"
echo "code_data = $code_data"
echo "code_edge = $code_edge"
echo "code_h1 = $code_h1"
echo "code_err_a = $code_err_a"
echo "code_err_b = $code_err_b"
echo "boost = $boost"
echo "model_bits = $(figure bits_simulated "$run/acquire.txt")"
echo "model_cpu_s = $(figure cpu_s "$run/acquire.txt")"
