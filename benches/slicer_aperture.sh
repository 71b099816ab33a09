#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/scripts/corner.sh"
setup_corner
out=${1:-$SIGNOFF_DIR/aperture}
mkdir -p "$out"
write_spiceinit "$out"
cd "$out"

end_ps=150
number='^-?[0-9.]+([eE][-+]?[0-9]+)?$'

# deck NAME DATA_SOURCES [CONTROL_LINES]: one slicer decision on the first clock edge (source rising at 50 ps)
deck() {
  {
    echo "slicer aperture, $1"
    deck_prologue
    cat <<'DECK'
.param vcm={vdd-0.175*rfac}
.csparam half={vdd/2}
Vdd vdd 0 {vdd}

* CLOCK DRIVER
Vck ck_src 0 PWL(0 0 50p 0 65p {vdd} 112.5p {vdd} 127.5p 0 175p 0) r=50p
Rck ck_src ck_in {50*rfac}
Nck1_n ck_mid ck_in 0 0 nmos_rvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Nck1_p ck_mid ck_in vdd vdd pmos_rvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Nck2_n clk ck_mid 0 0 nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Nck2_p clk ck_mid vdd vdd pmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Cw_ck_mid ck_mid 0 {0.15f*cfac*wl}
Cw_clk clk 0 {8f*cfac*wl}

* DATA AND THRESHOLD
Rdp dp_src inp {175*rfac}
Rdn dn_src inn {175*rfac}
Cw_inp inp 0 {8f*cfac*wl}
Cw_inn inn 0 {8f*cfac*wl}
Vref ref_src 0 {vcm}
Rrefp ref_src refp {2.5k*rfac}
Rrefn ref_src refn {2.5k*rfac}
Cdec_refp refp 0 {100f*cfac}
Cdec_refn refn 0 {100f*cfac}
Cw_refp refp 0 {6f*cfac*wl}
Cw_refn refn 0 {6f*cfac*wl}

* SLICER AND NEXT STAGE
Xdut inp inn refp refn clk q qb vdd 0 slicer
Cw_q q 0 {1f*cfac*wl}
Cw_qb qb 0 {1f*cfac*wl}
Nload_qn load_q q 0 0 nmos_rvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Nload_qp load_q q vdd vdd pmos_rvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Nload_qbn load_qb qb 0 0 nmos_rvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Nload_qbp load_qb qb vdd vdd pmos_rvt l=20n nfin=2 nf=2 adej=1.836e-15 asej=3.672e-15 pdej=1.76e-07 psej=3.52e-07
Cw_load_q load_q 0 {0.15f*cfac*wl}
Cw_load_qb load_qb 0 {0.15f*cfac*wl}
DECK
    echo "$2"
    cat <<DECK

.control
tran 0.25p ${end_ps}p 0 0.25p
meas tran q_end FIND v(q) AT=$((end_ps - 5))p
meas tran qb_end FIND v(qb) AT=$((end_ps - 5))p
${3:-}
let end_ps = 1e12*time[length(time)-1]
echo "decision \$&q_end \$&qb_end"
echo "end_ps \$&end_ps"
.endc
.end
DECK
  } > "$1.sp"
  run_ngspice "$1.sp" "$1.log"
  awk -v end="$end_ps" '$1 == "end_ps" && $2 + 0 >= end - 0.01 { reached = 1 } END { exit !reached }' "$1.log" ||
    { echo "$1 stopped short (see $out/$1.log)" >&2; return 1; }
}

# decision NAME: prints 1 when q won, 0 when qb won, and fails on a missing value
decision() {
  awk -v number="$number" '
    $1 == "decision" && $2 ~ number && $3 ~ number { found = 1; print ($2 > $3) ? 1 : 0 }
    END { exit !found }' "$1.log" || { echo "no decision in $out/$1.log" >&2; return 1; }
}

# OFFSET
# DC input between -20 and +20 mV, ten halvings to 0.04 mV
low=-20 high=20
for step in $(seq 1 10); do
  mid=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.6f", (a + b) / 2 }')
  deck offset$step "Vdp dp_src 0 {vcm+${mid}m/2}
Vdn dn_src 0 {vcm-${mid}m/2}"
  if [[ $(decision offset$step) == 1 ]]; then high=$mid; else low=$mid; fi
done
offset=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.3f", (a + b) / 2 }')
awk -v a="$low" -v b="$high" 'BEGIN { exit !(a > -19.9 && b < 19.9) }' || { echo "offset outside +-20 mV" >&2; exit 1; }

# SAMPLING INSTANT
# The -50 to +50 mV step is centred at the source between 10 and 138 ps, and nine halvings reach
# 0.25 ps. A decision for q means the step arrived before the sampling instant.
low=10 high=138
step_pwl() {
  awk -v t="$1" 'BEGIN {
    printf "Vdp dp_src 0 PWL(0 {vcm-25m} %.4fp {vcm-25m} %.4fp {vcm+25m})\n", t - 7.5, t + 7.5
    printf "Vdn dn_src 0 PWL(0 {vcm+25m} %.4fp {vcm+25m} %.4fp {vcm-25m})\n", t - 7.5, t + 7.5 }'
}
for step in $(seq 1 9); do
  mid=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.4f", (a + b) / 2 }')
  deck aperture$step "$(step_pwl "$mid")"
  if [[ $(decision aperture$step) == 1 ]]; then low=$mid; else high=$mid; fi
done
awk -v a="$low" -v b="$high" 'BEGIN { exit !(a > 10.1 && b < 137.9) }' || { echo "sampling instant outside the search window" >&2; exit 1; }

# crossings at the pins for the step at the flip point
flip=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.4f", (a + b) / 2 }')
deck aperture_flip "$(step_pwl "$flip")" 'meas tran clk_cross WHEN v(clk)=$&half RISE=1
meas tran data_cross WHEN v(inp)=v(inn) CROSS=1
echo "crossings $&clk_cross $&data_cross"'
aperture=$(awk -v number="$number" '
  $1 == "crossings" && $2 ~ number && $3 ~ number { found = 1; printf "%.2f", ($3 - $2) * 1e12 }
  END { exit !found }' aperture_flip.log) || { echo "no crossings in $out/aperture_flip.log" >&2; exit 1; }

printf 'aperture_ps %s\noffset_mv %s\n' "$aperture" "$offset" > slicer.txt
printf 'aperture_ps = %s\noffset_mv = %s\n' "$aperture" "$offset"
