#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/scripts/corner.sh"
setup_corner
cd "$SIGNOFF_DIR"

seeds=$(seq 1 40)
sigma_rule="delvtrand drawn normal with sigma 12 mV/sqrt(nfin*nf) on every slicer device, seeds 1 to 40 (a positive delvtrand lowers |Vth| in BSIM-CMG)"
range_mv=40
steps=10
end_ps=150

# DEVICE TABLE
# name, fin count and threshold parameter of every device in the slicer subcircuit
awk '
  tolower($1) == ".subckt" && tolower($2) == "slicer" { inside = 1; next }
  inside && tolower($1) == ".ends" { exit }
  inside && /^[Nn]/ {
    nfin = 0; nf = 1; param = ""
    for (i = 2; i <= NF; i++) {
      if ($i ~ /^nfin=/) nfin = substr($i, 6)
      if ($i ~ /^nf=/) nf = substr($i, 4)
      if ($i ~ /^delvtrand=\{[a-z_0-9]+\}$/) param = substr($i, 12, length($i) - 12)
    }
    if (nfin == 0 || param == "") { print "slicer device without nfin or delvtrand parameter: " $1 > "/dev/stderr"; exit 1 }
    print $1, nfin * nf, param
  }' "$SIGNOFF_NETLIST" > slicer_mc_devices.txt
[[ -s slicer_mc_devices.txt ]] || { echo "no slicer devices found in $SIGNOFF_NETLIST" >&2; exit 1; }

# THRESHOLD SHIFTS PER SEED
# Park-Miller generator and Box-Muller in plain awk arithmetic, so every awk gives the same draws.
for seed in $seeds; do
  awk -v seed="$seed" '
    function uniform() { state = (16807 * state) % 2147483647; return state / 2147483647 }
    BEGIN { state = (seed * 7919 + 1) % 2147483647; for (k = 0; k < 8; k++) uniform() }
    {
      z = sqrt(-2 * log(uniform())) * cos(6.283185307179586 * uniform())
      printf " %s=%.4e", $3, 0.012 / sqrt($2) * z
    }
    END { printf "\n" }' slicer_mc_devices.txt
done > slicer_mc_shifts.txt
[[ $(wc -l < slicer_mc_shifts.txt) -eq 40 ]] || { echo "threshold shifts missing" >&2; exit 1; }

# BINARY SEARCH
# All 40 samples run side by side in one deck per step, each with its own clock driver, input
# and reference network. The input of every sample moves toward its own flip point.
for seed in $seeds; do echo "$seed -$range_mv $range_mv"; done > slicer_mc_bounds.txt
for step in $(seq 1 "$steps"); do
  deck=slicer_mc_step$step.sp
  {
    echo "slicer offset search, step $step"
    deck_prologue
    cat <<'DECK'
.param vcm={vdd-0.175*rfac}
.csparam half={vdd/2}
Vdd vdd 0 {vdd}
Vck ck_src 0 PWL(0 0 50p 0 65p {vdd} 112.5p {vdd} 127.5p 0 175p 0) r=50p
Vref ref_src 0 {vcm}

.subckt clock_driver in out vdd
Nn1 mid in 0 0 nmos_rvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Nn2 out mid 0 0 nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Cw_mid mid 0 {0.15f*cfac*wl}
Cw_out out 0 {8f*cfac*wl}
.ends clock_driver

.subckt next_stage in vdd
Nn out in 0 0 nmos_rvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Np out in vdd vdd pmos_rvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Cw_in in 0 {1f*cfac*wl}
Cw_out out 0 {0.15f*cfac*wl}
.ends next_stage
DECK
    paste -d ' ' slicer_mc_bounds.txt slicer_mc_shifts.txt | while read -r seed low high shifts; do
      mid=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.6f", (a + b) / 2 }')
      cat <<SAMPLE

Rck$seed ck_src ck_in$seed {50*rfac}
Xck$seed ck_in$seed clk$seed vdd clock_driver
Vp$seed p_src$seed 0 {vcm+${mid}m/2}
Vn$seed n_src$seed 0 {vcm-${mid}m/2}
Rp$seed p_src$seed inp$seed {175*rfac}
Rn$seed n_src$seed inn$seed {175*rfac}
Cw_inp$seed inp$seed 0 {8f*cfac*wl}
Cw_inn$seed inn$seed 0 {8f*cfac*wl}
Rrefp$seed ref_src refp$seed {2.5k*rfac}
Rrefn$seed ref_src refn$seed {2.5k*rfac}
Cdec_refp$seed refp$seed 0 {100f*cfac}
Cdec_refn$seed refn$seed 0 {100f*cfac}
X$seed inp$seed inn$seed refp$seed refn$seed clk$seed q$seed qb$seed vdd 0 slicer $shifts
Xload_q$seed q$seed vdd next_stage
Xload_qb$seed qb$seed vdd next_stage
SAMPLE
    done
    echo
    echo ".control"
    echo "tran 1p ${end_ps}p 0 1p"
    for seed in $seeds; do
      echo "meas tran q$seed FIND v(q$seed) AT=$((end_ps - 5))p"
      echo "meas tran qb$seed FIND v(qb$seed) AT=$((end_ps - 5))p"
    done
    for seed in $seeds; do
      echo "echo \"decision $seed \$&q$seed \$&qb$seed\""
    done
    echo "let end_ps = 1e12*time[length(time)-1]"
    echo "echo \"end_ps \$&end_ps\""
    echo ".endc"
    echo ".end"
  } > "$deck"

  run_ngspice "$deck" slicer_mc_step$step.log
  awk -v end="$end_ps" '
    $1 == "end_ps" && $2 + 0 >= end - 0.01 { reached = 1 }
    END { exit !reached }' slicer_mc_step$step.log || { echo "step $step stopped short (see slicer_mc_step$step.log)" >&2; exit 1; }

  # a positive decision means the flip point lies below the applied input
  awk -v number='^-?[0-9.]+([eE][-+]?[0-9]+)?$' '
    NR == FNR { if ($1 == "decision" && $3 ~ number && $4 ~ number) decision[$2] = $3 - $4; next }
    {
      if (!($1 in decision)) { print "no decision for seed " $1 > "/dev/stderr"; exit 1 }
      mid = ($2 + $3) / 2
      if (decision[$1] > 0) print $1, $2, mid; else print $1, mid, $3
    }' slicer_mc_step$step.log slicer_mc_bounds.txt > slicer_mc_bounds.next
  mv slicer_mc_bounds.next slicer_mc_bounds.txt
  [[ $(wc -l < slicer_mc_bounds.txt) -eq 40 ]] || { echo "step $step lost samples" >&2; exit 1; }
done

# STATISTICS
awk -v range="$range_mv" -v rule="$sigma_rule" '
  {
    offset = ($2 + $3) / 2
    if ($2 <= -range + 1e-9 || $3 >= range - 1e-9) { print "seed " $1 " offset outside +-" range " mV" > "/dev/stderr"; failed = 1 }
    sum += offset; squares += offset * offset; count++
    printf "seed %d offset_mv %.3f\n", $1, offset
  }
  END {
    if (failed || count != 40) exit 1
    mean = sum / count
    sigma = sqrt((squares - count * mean * mean) / (count - 1))
    printf "offset_mean_mv = %.3f\n", mean
    printf "offset_sigma_mv = %.3f\n", sigma
    printf "offset_3sigma_mv = %.3f\n", (mean < 0 ? -mean : mean) + 3 * sigma
    printf "samples = %d\n", count
    print "sigma rule: " rule
  }' slicer_mc_bounds.txt | tee slicer_mc.txt | grep -v '^seed'
