#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/scripts/corner.sh"
setup_corner
cd "$SIGNOFF_DIR"
meas_offset=$root/build/bin/meas_offset
[[ -x $meas_offset ]] || { echo "missing $meas_offset: run make build" >&2; exit 1; }

first_seed=1
last_seed=40
seeds=$(seq $first_seed $last_seed)
seed_range_mv=32
device_range_mv=16
resolution_mv=0.25
start_shift_mv=0.0123
settled_ps=170
end_ps=200
undecided_limit=3
# The samples meet only at ideal sources and at the flops' select line, so a step can split them
# over several decks. A deck of all 93 samples costs 0.52 CPU s a sample at tt, against 0.22 s in
# decks of 10 and 0.21 s alone. An even count keeps the flop pairs of one deck.
part_samples=8
step_sigma=3
agreement=0.1
method="offset fitted as linear in every device's shift, each slope from runs with that device alone at +$step_sigma and -$step_sigma sigma; the fit's sigma is exact for its draws, the residual against held-out seeds $first_seed to $last_seed (every device drawn at once) is added in quadrature, and the mean is the nominal plus the mean residual"
sigma_rule="delvtrand sigma 12 mV/sqrt(nfin*nf) on every slicer device (a positive delvtrand lowers |Vth| in BSIM-CMG)"

fail() { echo "slicer_mc: $*" >&2; exit 1; }

# INPUT COMMON MODES
# The slicer inputs sit at the CTLE output and the references at the threshold DAC output at
# code 0, both solved at this corner with the bias cell, termination and CTLE.
cat > slicer_mc_frontend.sp <<DECK
slicer offset bench front end
$(deck_prologue)
Vdd vdd 0 {vdd}
Iref 0 iref 25u
Rref iref 0 1meg
Cref iref 0 10f
Xterm padp padn vtt 0 rx_term
Xbias iref vtt nb_ctle nb_pi nb_c2c nb_dac vdd 0 bias
Vb1 b1 0 0
Vb0 b0 0 0
Vlg lg 0 0
Xctle padp padn outp outn b1 b0 lg nb_ctle vdd 0 ctle
Vcode code 0 0
Xdac code code code code code code code refp refn nb_dac vdd 0 thr_dac
.control
op
echo "frontend_cm \$&v(outp) \$&v(outn) \$&v(refp) \$&v(refn)"
.endc
.end
DECK
rm -f slicer_mc_frontend.log
run_ngspice slicer_mc_frontend.sp slicer_mc_frontend.log
read -r vcm vref < <(awk -v number='^-?[0-9.]+([eE][-+]?[0-9]+)?$' '
  $1 == "frontend_cm" && NF == 5 && $2 ~ number && $3 ~ number && $4 ~ number && $5 ~ number {
    printf "%.6f %.6f\n", ($2 + $3) / 2, ($4 + $5) / 2; found = 1 }
  END { exit !found }' slicer_mc_frontend.log) || fail "no front-end operating point (see slicer_mc_frontend.log)"

# DEVICE TABLE
# name, fin count and threshold parameter of every device in the slicer subcircuit
device_table slicer > slicer_mc_devices.txt || fail "unreadable slicer in $SIGNOFF_NETLIST"
[[ -s slicer_mc_devices.txt ]] || fail "no slicer devices found in $SIGNOFF_NETLIST"
devices=$(wc -l < slicer_mc_devices.txt)

# DRAWS PER SEED
# Park-Miller generator and Box-Muller in plain awk arithmetic, so every awk gives the same draws.
# Each draw is kept as shift over sigma for the fit.
{
  printf "seed"; awk '{ printf " %s", $3 }' slicer_mc_devices.txt; printf "\n"
  for seed in $seeds; do
    awk -v seed="$seed" '
      function uniform() { state = (16807 * state) % 2147483647; return state / 2147483647 }
      BEGIN { state = (seed * 7919 + 1) % 2147483647; for (k = 0; k < 8; k++) uniform(); printf "%d", seed }
      { printf " %.6f", sqrt(-2 * log(uniform())) * cos(6.283185307179586 * uniform()) }
      END { printf "\n" }' slicer_mc_devices.txt
  done
} > slicer_mc_draws.txt

# SAMPLES
# One line a sample: kind, name and its delvtrand settings. The nominal cell comes first, then
# every device alone at +step_sigma and -step_sigma, then the held-out seeds. A step of 3 sigma
# keeps the 0.25 mV search resolution small next to each slope.
{
  echo "nominal -"
  awk -v step="$step_sigma" '{ s = step * 0.012 / sqrt($2); printf "plus %s %s=%.4e\nminus %s %s=%.4e\n", $3, $3, s, $3, $3, -s }' slicer_mc_devices.txt
  awk 'NR == FNR { sigma[FNR + 1] = 0.012 / sqrt($2); next }
       FNR == 1 { for (i = 2; i <= NF; i++) name[i] = $i; next }
       { printf "seed %d", $1; for (i = 2; i <= NF; i++) printf " %s=%.4e", name[i], sigma[i] * $i; printf "\n" }' \
    slicer_mc_devices.txt slicer_mc_draws.txt
} > slicer_mc_samples.txt
samples=$(wc -l < slicer_mc_samples.txt)
(( samples == 1 + 2 * devices + $(wc -w <<<"$seeds") )) || fail "sample table incomplete"

# search_deck DECK SAMPLES: one deck with the samples listed in the file SAMPLES at the middle of
# their brackets
search_deck() {
  local deck=$1 k low high kind name shifts mid other i
  local -a active
  mapfile -t active < "$2"
  {
    echo "slicer offset search, $(basename "$deck" .sp)"
    deck_prologue
    cat <<DECK
.param vcm=$vcm
.param vref=$vref
Vdd vdd 0 {vdd}
Vck ck_src 0 PWL(0 0 20p 0 35p {vdd})
Vref ref_src 0 {vref}
Rsel vdd sel {1k*rfac}

.subckt clock_driver in out vdd
Nn1 mid in 0 0 nmos_rvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Nn2 out mid 0 0 nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Cw_mid mid 0 {0.15f*cfac*wl}
Cw_out out 0 {8f*cfac*wl}
.ends clock_driver
DECK
    awk 'NR == FNR { on[$1] = 1; next } ($1 in on)' "$2" \
      <(paste -d ' ' slicer_mc_bounds.txt slicer_mc_samples.txt) | while read -r k low high kind name shifts; do
      mid=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.6f", (a + b) / 2 }')
      cat <<SAMPLE

Rck$k ck_src ck_in$k {50*rfac}
Xck$k ck_in$k clk$k vdd clock_driver
Vp$k p_src$k 0 {vcm+${mid}m/2}
Vn$k n_src$k 0 {vcm-${mid}m/2}
Rp$k p_src$k inp$k {175*rfac}
Rn$k n_src$k inn$k {175*rfac}
Cw_inp$k inp$k 0 {8f*cfac*wl}
Cw_inn$k inn$k 0 {8f*cfac*wl}
Rrefp$k ref_src refp$k {2.5k*rfac}
Rrefn$k ref_src refn$k {2.5k*rfac}
Cdec_refp$k refp$k 0 {100f*cfac}
Cdec_refn$k refn$k 0 {100f*cfac}
X$k inp$k inn$k refp$k refn$k clk$k q$k qb$k vdd 0 slicer $shifts
Cw_q$k q$k 0 {max(1f, 0.2f*5)*cfac*wl}
Cw_qb$k qb$k 0 {0.15f*cfac*wl}
SAMPLE
    done
    for ((i = 0; i < ${#active[@]}; i += 2)); do
      k=${active[i]}
      if (( i + 1 < ${#active[@]} )); then other=q${active[i + 1]}; else other=0; fi
      echo "Xflop$k q$k $other sel 0 y$k vdd 0 dff_mux"
      echo "Cw_y$k y$k 0 {0.15f*cfac*wl}"
    done
    echo
    # Plain Newton failed on the operating point of every deck at tt before gmin stepping found
    # it, so the decks go straight to gmin stepping. A deck whose operating point gmin stepping
    # alone misses is run again with plain Newton first.
    echo ".options noopiter"
    echo ".control"
    echo "tran 1p ${end_ps}p 0 1p"
    for k in "${active[@]}"; do
      echo "let d$k = v(q$k) - v(qb$k)"
      echo "meas tran early$k FIND d$k AT=${settled_ps}p"
      echo "meas tran late$k FIND d$k AT=$((end_ps - 1))p"
    done
    for k in "${active[@]}"; do
      echo "echo \"decision $k \$&early$k \$&late$k\""
    done
    echo "let end_ps = 1e12*time[length(time)-1]"
    echo "echo \"end_ps \$&end_ps\""
    echo ".endc"
    echo ".end"
  } > "$deck"
}

# BINARY SEARCH
# Each step runs every sample whose bracket is still wider than the resolution, side by side in
# decks of part_samples, each with its own clock driver, input and reference network. The clock
# rises once and stays high. A decision counts when it is full swing at settled_ps and still at
# end_ps, so no sample is read before it has resolved. A sample that is still metastable at
# settled_ps lies within about a microvolt of its flip point, and its bracket closes there. The
# start is shifted off zero so that the symmetric samples do not sit exactly on their flip point.
# The outputs load a dff_mux input with the lane's wire, two samples to a flop, whose master is
# held open as it is while the lane's slicers resolve.
swing=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print 0.8 * v }')
: > slicer_mc_undecided.txt
step=0

# search: bisects every bracket in slicer_mc_bounds.txt down to the resolution
search() {
  local steps=0 samples_file part deck
  while :; do
    awk -v res="$resolution_mv" '$3 - $2 > res + 1e-9 { print $1 }' slicer_mc_bounds.txt > slicer_mc_active.txt
    [[ -s slicer_mc_active.txt ]] || return 0
    step=$((step + 1))
    steps=$((steps + 1))
    (( steps <= 12 )) || fail "search does not converge"
    rm -f slicer_mc_step$step.log slicer_mc_step${step}_*
    split -l "$part_samples" -d -a 2 slicer_mc_active.txt slicer_mc_step${step}_samples_
    for samples_file in slicer_mc_step${step}_samples_*; do
      part=${samples_file##*_}
      deck=slicer_mc_step${step}_$part.sp
      search_deck "$deck" "$samples_file"
      if ! run_ngspice "$deck" "${deck%.sp}.log" 2> /dev/null; then
        sed '/^\.options noopiter$/d' "$deck" > "${deck%.sp}_newton.sp"
        run_ngspice "${deck%.sp}_newton.sp" "${deck%.sp}.log" || fail "step $step: $deck failed (see ${deck%.sp}.log)"
      fi
      awk -v end="$end_ps" '
        $1 == "end_ps" && $2 + 0 >= end - 0.01 { reached = 1 }
        END { exit !reached }' "${deck%.sp}.log" || fail "step $step stopped short (see ${deck%.sp}.log)"
      cat "${deck%.sp}.log" >> slicer_mc_step$step.log
    done

    # A positive decision means the flip point lies below the applied input.
    awk -v number='^-?[0-9.]+([eE][-+]?[0-9]+)?$' -v swing="$swing" -v undecided=slicer_mc_undecided.txt '
      function magnitude(x) { return x < 0 ? -x : x }
      FILENAME == ARGV[1] {
        if ($1 == "decision" && NF == 4 && $3 ~ number && $4 ~ number) { early[$2] = $3; late[$2] = $4 }
        next
      }
      FILENAME == ARGV[2] { on[$1] = 1; next }
      !($1 in on) { print; next }
      {
        if (!($1 in early)) { print "no decision for sample " $1 > "/dev/stderr"; exit 1 }
        mid = ($2 + $3) / 2
        if (magnitude(early[$1]) < swing) {
          print $1 >> undecided
          print $1, mid, mid
          next
        }
        if (early[$1] * late[$1] <= 0 || magnitude(late[$1]) < swing) { print "sample " $1 " lost its decision: " early[$1] " V, then " late[$1] " V" > "/dev/stderr"; exit 1 }
        if (late[$1] > 0) print $1, $2, mid; else print $1, mid, $3
      }' slicer_mc_step$step.log slicer_mc_active.txt slicer_mc_bounds.txt > slicer_mc_bounds.next || fail "step $step: bad decisions"
    mv slicer_mc_bounds.next slicer_mc_bounds.txt
    [[ $(wc -l < slicer_mc_bounds.txt) -eq $samples ]] || fail "step $step lost samples"
  done
}

# The nominal cell and the devices alone come first, from their whole range. The seeds wait with
# closed brackets.
awk -v device="$device_range_mv" -v shift="$start_shift_mv" '
  { r = ($1 == "seed") ? 0 : device; printf "%d %.6f %.6f\n", NR, -r + shift, r + shift }' slicer_mc_samples.txt > slicer_mc_bounds.txt
search

# Each seed then starts from eight grid cells around its offset as the linear fit of the runs so
# far predicts it (2 mV, against a largest residual of 0.23 mV at tt). A search that ends in an
# outer cell of its bracket may have missed the offset, so that seed is searched again over its
# whole range. Either way the search ends in the same grid cell as one over the whole range.
paste -d ' ' slicer_mc_bounds.txt slicer_mc_samples.txt | awk '$4 != "seed" { printf "%s %s %.4f\n", $4, $5, ($2 + $3) / 2 }' > slicer_mc_fit_runs.txt
"$meas_offset" --predict --runs slicer_mc_fit_runs.txt --draws slicer_mc_draws.txt --step-sigma "$step_sigma" > slicer_mc_predicted.txt \
  || fail "no prediction for the seeds (see slicer_mc_fit_runs.txt)"
paste -d ' ' slicer_mc_bounds.txt slicer_mc_samples.txt | awk -v res="$resolution_mv" -v shift="$start_shift_mv" -v number='^-?[0-9.]+$' '
  FNR == NR { if ($1 ~ /^predicted_mv_[0-9]+$/ && $2 == "=" && $3 ~ number) predicted[substr($1, 14)] = $3; next }
  $4 != "seed" { print $1, $2, $3; next }
  !($5 in predicted) { print "no prediction for seed " $5 > "/dev/stderr"; exit 1 }
  { low = shift + res * (int((predicted[$5] - shift) / res + 1000.5) - 1000 - 4); printf "%d %.6f %.6f\n", $1, low, low + 8 * res }
' slicer_mc_predicted.txt - > slicer_mc_start.txt || fail "seed brackets incomplete"
cp slicer_mc_start.txt slicer_mc_bounds.txt
search
paste -d ' ' slicer_mc_bounds.txt slicer_mc_start.txt slicer_mc_samples.txt | awk -v seed="$seed_range_mv" -v shift="$start_shift_mv" '
  $7 == "seed" && $2 != $3 && ($2 <= $5 + 1e-9 || $3 >= $6 - 1e-9) { printf "%d %.6f %.6f\n", $1, -seed + shift, seed + shift; again++; next }
  { print $1, $2, $3 }
  END { print again + 0 > "slicer_mc_searched_again.txt" }' > slicer_mc_bounds.next
mv slicer_mc_bounds.next slicer_mc_bounds.txt
search
undecided=$(sort -u slicer_mc_undecided.txt | wc -l)
(( undecided <= undecided_limit )) || fail "$undecided samples never resolved (limit $undecided_limit): the slicer does not regenerate"

# OFFSETS AND FIT
paste -d ' ' slicer_mc_bounds.txt slicer_mc_samples.txt | awk -v seed="$seed_range_mv" -v device="$device_range_mv" -v shift="$start_shift_mv" '
  {
    r = ($4 == "seed") ? seed : device
    if ($2 <= -r + shift + 1e-9 || $3 >= r + shift - 1e-9) { print "sample " $1 " offset outside +-" r " mV" > "/dev/stderr"; failed = 1 }
    printf "%s %s %.4f\n", $4, $5, ($2 + $3) / 2
  }
  END { exit failed }' > slicer_mc_offsets.txt || fail "offset outside the search range"
"$meas_offset" --runs slicer_mc_offsets.txt --draws slicer_mc_draws.txt --step-sigma "$step_sigma" --agreement "$agreement" > slicer_mc.txt \
  || fail "the fit does not hold on the held-out seeds (see slicer_mc_offsets.txt)"
cat slicer_mc.txt
printf 'input_cm_v = %s\nreference_cm_v = %s\nsamples = %d\nsearch_steps = %d\nundecided_samples = %d\nseeds_searched_again = %d\n' \
  "$vcm" "$vref" "$samples" "$step" "$undecided" "$(cat slicer_mc_searched_again.txt)"
echo "method: $method"
echo "sigma rule: $sigma_rule"
