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
# 200 bits sent leave about 140 compared after the preamble, above the 127 that the lane rows ask.
bits_sent=${LANE_BITS:-200}
# The first 64 output positions are not compared. The victim's first bit reaches the pads 1.8 ns
# after it is sent, and the line's start from rest moves the CTLE output by up to 30 mV for about
# 1 ns more. Position 64 is sampled at about 3.2 ns at tt, after that has settled, and the eye and
# energy window opens later still, at the sent time of bit 64.
skip_bits=${LANE_SKIP:-64}
tend_ps=$(awk -v t="$t0_ps" -v n="$bits_sent" -v u="$ui_ps" 'BEGIN { printf "%d", t + n * u + 200 }')

for tool in gopar_model tx_pwl meas_lane meas_clocks; do
  [[ -x $bin/$tool ]] || { echo "missing $bin/$tool: run make build" >&2; exit 1; }
done

# BLOCK TABLES AT THIS CORNER
bash benches/blocks.sh "$blocks"

# BLIND ACQUISITION ON THE MODEL
# 736,000 bits run 46 us after reset release, past the 40 us that the lock rows allow. The codes
# are the model's means over the stretch in which LOCKED held to the end of the run.
model_args=(--channel channels/long.rlgc --blocks "$blocks" --rfac "$SIGNOFF_RFAC" --cfac "$SIGNOFF_CFAC"
            --t0-ps "$t0_ps" --tck-ps "$tck_ps")
acquire_status=0
"$bin/gopar_model" "${model_args[@]}" --ppm 0 --seed 1 --bits 736000 \
  --trace "$run/acquire_trace.txt" > "$run/acquire.txt" 2> "$run/acquire.log" || acquire_status=$?
(( acquire_status <= 1 )) || { echo "model acquisition could not run (see $run/acquire.log)" >&2; exit 1; }
acquire_state=$(awk '$1 == "state" && $2 == "=" { print $3 }' "$run/acquire.txt")
[[ -n $acquire_state ]] || { echo "no sequencer state in $run/acquire.txt" >&2; exit 1; }
echo "acquire_state = $acquire_state"
if (( acquire_status != 0 )); then
  echo "LOCKED never held to the end of the model's acquisition (state $acquire_state at the end), so the lane has no codes to run at" >&2
  exit 1
fi

# lookup FILE KEY FIELD: one field of the line that KEY starts, from "key = value" lines or a table
lookup() {
  local value
  value=$(awk -v k="$2" -v f="$3" '$1 == k && NF >= f && (f != 3 || $2 == "=") { print $f; exit }' "$1")
  [[ -n $value ]] || { echo "no '$2' in $1" >&2; return 1; }
  echo "$value"
}
figure() { lookup "$2" "$1" 3; }
code_data=$(figure code_data "$run/acquire.txt")
code_edge=$(figure code_edge "$run/acquire.txt")
code_h1=$(figure code_h1 "$run/acquire.txt")
code_err_a=$(figure code_err_a "$run/acquire.txt")
code_err_b=$(figure code_err_b "$run/acquire.txt")
boost=$(figure boost "$run/acquire.txt")

# MODEL AT THE LANE'S CODES
# Before the transient, so that a refusal of the model costs no lane run.
# The model evaluates at least 256 bits, which hold every PRBS7 pattern after its own preamble.
"$bin/gopar_model" "${model_args[@]}" --eval --codes "$code_data,$code_h1,$code_err_a,$code_err_b" \
  --boost "$boost" --bits "$(( bits_sent > 256 ? bits_sent : 256 ))" > "$run/eval.txt" 2> "$run/eval.log" \
  || { echo "model eye at the lane's codes failed (see $run/eval.log)" >&2; exit 1; }

# LANE DECK
deck=$run/lane.sp
bash benches/lane_deck.sh "$deck" "$code_data" "$code_edge" "$code_h1" "$code_err_a" "$code_err_b" "$boost" \
  "$t0_ps" "$tck_ps" "$bits_sent" "$tend_ps"

# The builtin times counts the children of this shell only when it runs here rather than in a
# command substitution, so the CPU before and after the transient goes to files.
times > "$run/cpu_before.txt"
run_ngspice "$deck" "$run/lane.log"
times > "$run/cpu_after.txt"
end_ps=$(awk '$1 == "lane_end_ps" && $2 == "=" { print $3 }' "$run/lane.log")
awk -v e="${end_ps:-0}" -v t="$tend_ps" 'BEGIN { exit !(e >= t - 1) }' \
  || { echo "lane transient stopped short of ${tend_ps} ps (see $run/lane.log)" >&2; exit 1; }
child_cpu_s() {
  awk 'NR == 2 && NF == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.3f", 60 * u[1] + u[2] + 60 * s[1] + s[2] }' "$1"
}
# Iterations and time points do not depend on the machine's load, as CPU seconds do.
solver_count() {
  local count
  count=$(awk -v w="$1" '$1 == "Transient" && $2 == w && $3 == "=" { print $4 }' "$run/lane.log")
  [[ -n $count ]] || { echo "no transient $1 in $run/lane.log" >&2; return 1; }
  echo "$count"
}
lane_iterations=$(solver_count iterations)
lane_time_points=$(solver_count timepoints)
lane_cpu_s_per_bit=$(awk -v a="$(child_cpu_s "$run/cpu_before.txt")" -v b="$(child_cpu_s "$run/cpu_after.txt")" -v n="$bits_sent" 'BEGIN {
  if (a == "" || b == "" || !(b > a)) { print "no CPU time recorded for the lane transient" > "/dev/stderr"; exit 1 }
  printf "%.3f", (b - a) / n }')

# THRESHOLDS
dac_mv() {
  local volts
  volts=$(lookup "$blocks/dac.txt" "$1" 2) || return 1
  awk -v v="$volts" 'BEGIN { print v * 1000 }'
}
thr_pos=$(dac_mv "$code_h1")
# the -h1 slicer takes the h1 DAC's outputs swapped
thr_neg=$(awk -v p="$thr_pos" 'BEGIN { print -p }')
thr_err_a=$(dac_mv "$code_err_a")
thr_err_b=$(dac_mv "$code_err_b")

# SAMPLING INSTANTS
# where the model samples on ckd, ckdb, cke and ckeb at these codes, after a rising mid crossing of ck0
t_even=$(figure instant_ckd_ps "$run/eval.txt")
t_odd=$(figure instant_ckdb_ps "$run/eval.txt")
t_edge_even=$(figure instant_cke_ps "$run/eval.txt")
t_edge_odd=$(figure instant_ckeb_ps "$run/eval.txt")

# measured window: from a ck0 rising edge after the preamble, so the sampling offsets apply
from_ps=$(awk -v t="$t0_ps" -v n="$skip_bits" -v u="$ui_ps" -v c="$tck_ps" \
  'BEGIN { k = int((t + n * u - c) / 125) + 1; printf "%d", c + 125 * k }')
printf 't_even_ps %s\nt_odd_ps %s\nt_edge_even_ps %s\nt_edge_odd_ps %s\nfrom_ps %s\n' \
  "$t_even" "$t_odd" "$t_edge_even" "$t_edge_odd" "$from_ps" > "$run/instants.txt"

# MEASURES
# The outputs reach clk2g 9 to 16 UI after their instants at tt, so a bound of 24 UI leaves the
# sample check a few lags to choose from, which the PRBS tells apart.
half_vdd=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
names() { local p=$1 s="" i; for i in 0 1 2 3 4 5 6 7; do s+="${s:+,}v($p$i)"; done; echo "$s"; }
# The front's ammeter also carries the PIs and the cml2cmos buffers (benches/lane_deck.sh).
supply_split="front=i_front-i_pi-i_c2c,pi=i_pi,cml2cmos=i_c2c,retimer=i_retimer,demux=i_demux"
"$bin/meas_lane" --wave "$run/lane.txt" --clock "v(clk2g)" --vth "$half_vdd" \
  --data "$(names data)" --edge "$(names edge)" --err "$(names err)" --prbs 7 --skip "$skip_bits" \
  --supply-current "i(vlane)" --vdd "$SIGNOFF_VDD" --from-ps "$from_ps" --to-ps "$tend_ps" --bitrate 16e9 \
  --supply-split "$supply_split" \
  --yp "v(xlane.xfront.yp)" --yn "v(xlane.xfront.yn)" --sent "$run/victim_bits.txt" --period-ps 125 \
  --t-even-ps "$t_even" --t-odd-ps "$t_odd" --t-edge-even-ps "$t_edge_even" --t-edge-odd-ps "$t_edge_odd" \
  --thr-pos-mv "$thr_pos" --thr-neg-mv "$thr_neg" --thr-err-even-mv "$thr_err_a" --thr-err-odd-mv "$thr_err_b" \
  --guard-mv 5 --max-latency-ps 1500 > "$run/meas.txt" 2> "$run/meas.log" \
  || { echo "lane measures failed (see $run/meas.log)" >&2; exit 1; }

# DATA TO EDGE CLOCK DELAY
# The model places cke and ckeb at the data PI's table 32 codes on, so the lane's own clock loads
# are measured against 0.5 UI and against that table.
"$bin/meas_clocks" --wave "$run/lane.txt" --ckd "v(xlane.ckd)" --ckdb "v(xlane.ckdb)" \
  --cke "v(xlane.cke)" --ckeb "v(xlane.ckeb)" --vth "$half_vdd" \
  --period-ps 125 --ui-ps "$ui_ps" --from-ps "$from_ps" --to-ps "$tend_ps" \
  --pi-table "$blocks/pi.txt" --code-data "$code_data" --code-edge "$code_edge" > "$run/clocks.txt" 2> "$run/clocks.log" \
  || { echo "lane clock delays failed (see $run/clocks.log)" >&2; exit 1; }

eye_lane=$(figure eye_inner_mv "$run/meas.txt")
eye_model=$(figure eye_inner_mv "$run/eval.txt")

# FIGURES
# An assignment stops the bench on a missing figure, which an echo of the lookup would not.
print_figures() {
  local file=$1 key value
  shift
  for key in "$@"; do
    value=$(figure "$key" "$file")
    echo "$key = $value"
  done
}
print_figures "$run/meas.txt" errors bits latency early late vote_imbalance energy_pj_bit energy_front_pj_bit energy_pi_pj_bit \
  energy_cml2cmos_pj_bit energy_retimer_pj_bit energy_demux_pj_bit eye_inner_mv eye_pos_mv eye_neg_mv \
  sample_disagree sample_checked sample_edge_disagree sample_err_disagree
print_figures "$run/clocks.txt" clock_offset_ps clock_offset_edge_ps clock_delay_ckd_cke_ps clock_delay_ckdb_ckeb_ps \
  clock_worst_ckd_cke_ps clock_worst_ckdb_ckeb_ps clock_edges_ckd_cke clock_edges_ckdb_ckeb \
  model_delay_ckd_cke_ps model_delay_ckdb_ckeb_ps model_clock_offset_ps clock_model_gap_ps
awk -v m="$eye_model" -v t="$eye_lane" 'BEGIN {
  if (t <= 0) { print "transistor eye is closed, agreement undefined" > "/dev/stderr"; exit 1 }
  d = m - t; if (d < 0) d = -d; printf "eye_agree_pct = %.2f\n", 100 * d / t }'
echo "eye_model_mv = $eye_model"
echo "bits_sent = $bits_sent"
echo "lane_cpu_s_per_bit = $lane_cpu_s_per_bit"
echo "lane_iterations = $lane_iterations"
echo "lane_time_points = $lane_time_points"
echo "code_data = $code_data"
echo "code_edge = $code_edge"
echo "code_h1 = $code_h1"
echo "code_err_a = $code_err_a"
echo "code_err_b = $code_err_b"
echo "boost = $boost"
echo "acquire_lock_us = $(figure lock_us "$run/acquire.txt")"
echo "model_bits = $(figure bits_simulated "$run/acquire.txt")"
echo "model_cpu_s = $(figure cpu_s "$run/acquire.txt")"
