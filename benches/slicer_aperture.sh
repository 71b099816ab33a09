#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/scripts/corner.sh"
setup_corner
out=${1:-$SIGNOFF_DIR/aperture}
# The offset and the aperture can run in two folders at once, each writing its own lines of
# slicers.txt, which the caller then joins.
part=${2:-all}
[[ $part == all || $part == offset || $part == aperture ]] || { echo "part must be all, offset or aperture, got '$part'" >&2; exit 1; }
mkdir -p "$out"
write_spiceinit "$out"
cd "$out"
source "$ROOT/benches/stimulus.sh"
source "$ROOT/scripts/pi_cells.sh"
source "$ROOT/scripts/cell_copies.sh"
meas=$ROOT/build/bin/meas_scurve
[[ -x $meas ]] || { echo "missing $meas: run make -C meas" >&2; exit 1; }

number='^-?[0-9.]+([eE][-+]?[0-9]+)?$'
half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# reached LOG END_PS: fails unless the transient ran to its end
reached() {
  awk -v end="$2" '$1 == "end_ps" && $2 + 0 >= end - 0.01 { ok = 1 } END { exit !ok }' "$1" ||
    { echo "$1 stopped short of $2 ps" >&2; return 1; }
}

# OFFSET
# One DC decision on the first edge of a bench clock driver, for a DC input between -20 and
# +20 mV, in ten halvings to 0.04 mV.
offset_deck() {
  {
    echo "slicer offset, $1"
    deck_prologue
    cat <<'DECK'
.param vcm={vdd-0.175*rfac}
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
    echo "Vdp dp_src 0 {vcm+$2m/2}"
    echo "Vdn dn_src 0 {vcm-$2m/2}"
    cat <<'DECK'

.control
tran 0.25p 150p 0 0.25p
meas tran q_end FIND v(q) AT=145p
meas tran qb_end FIND v(qb) AT=145p
let end_ps = 1e12*time[length(time)-1]
echo "decision $&q_end $&qb_end"
echo "end_ps $&end_ps"
.endc
.end
DECK
  } > "$1.sp"
  run_ngspice "$1.sp" "$1.log"
  reached "$1.log" 150
}

if [[ $part != aperture ]]; then
  low=-20 high=20
  for step in $(seq 1 10); do
    mid=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.6f", (a + b) / 2 }')
    offset_deck offset$step "$mid"
    won=$(awk -v number="$number" '$1 == "decision" && $2 ~ number && $3 ~ number { found = 1; print ($2 > $3) ? 1 : 0 }
      END { exit !found }' offset$step.log) || { echo "no decision in $out/offset$step.log" >&2; exit 1; }
    if [[ $won == 1 ]]; then high=$mid; else low=$mid; fi
  done
  offset=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.3f", (a + b) / 2 }')
  awk -v a="$low" -v b="$high" 'BEGIN { exit !(a > -19.9 && b < 19.9) }' || { echo "offset outside +-20 mV" >&2; exit 1; }
  if [[ $part == offset ]]; then
    printf 'offset_mv %s\n' "$offset" > slicers.txt
    printf 'offset_mv = %s\n' "$offset"
    exit 0
  fi
fi

# APERTURE
# The slicers sample behind the data PI and cml2cmos, as in the lane. ckd and ckdb each carry the
# lane's clock load (40 um of wire, three slicers, a dff, a dff_mux and a 3-fin inverter), and
# their slicers all read one input with the lane's common mode. The input alternates with 150 mV
# ramps over 50 ps, near the CTLE's slope at its crossings, and each trial period puts one
# crossing a chosen delay after each clock edge. The aperture is the delay at which the slicers'
# decisions change, found by meas_scurve from the simulated crossings.
tck_ps=50
# From rest, the clocks' phase settles with the AC coupling of cml2cmos, with a time constant of
# about 1.5 periods: at ss it is 0.6 ps short of its final phase after 4 periods and within
# 0.02 ps after 8, and the trials need it still.
settle_periods=8
code=0
read -r -a pi_controls <<<"$(pi_levels "$code")"
pi_cells=$(pi_firsts "${pi_controls[@]:2}")

# aperture_deck NAME PERIODS [DATA_SOURCES [CONTROL_LINES]]
aperture_deck() {
  local end_ps=$(( $2 * 125 + tck_ps ))
  aperture_netlist "$@" > "$1.sp"
  start_state "$1"
  {
    cat "$1.sp"
    echo ".include $1.ic"
    cat <<DECK

.options method=gear reltol=1e-3 klu
.control
tran 0.5p ${end_ps}p 0 1p uic
let end_ps = 1e12*time[length(time)-1]
echo "end_ps \$&end_ps"
meas tran ckd_cross WHEN v(ckd)=$half RISE=LAST
meas tran ckdb_cross WHEN v(ckdb)=$half RISE=LAST
echo "crossings \$&ckd_cross \$&ckdb_cross"
${4:-}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata $1.txt v(inp) v(inn) v(ckd) v(ckdb) v(q_ckd) v(q_ckdb)
.endc
.end
DECK
  } > "$1_tran.sp"
  rm -f "$1.txt"
  run_ngspice "$1_tran.sp" "$1.log"
  reached "$1.log" "$end_ps"
}

# start_state NAME: operating point of the netlist NAME.sp without its clock loads, as .ic lines.
# Two or more slvt flops on one stopped clock have no operating point that gmin or source
# stepping finds at -20 C, so the transient starts from this one and the loads settle from zero
# within the settling periods.
start_state() {
  { grep -v '^Xload_' "$1.sp"; printf '.control\nop\nprint all\n.endc\n.end\n'; } > "$1_op.sp"
  run_ngspice "$1_op.sp" "$1_op.log"
  # KLU cannot place an initial condition on a node that only voltage sources drive, so the
  # nodes of every top-level source are left out.
  awk 'FNR == NR { if ($1 ~ /^[Vv]/) { driven[tolower($2)] = 1; driven[tolower($3)] = 1 } next }
    $2 == "=" && $1 !~ /#/ && !(tolower($1) in driven) && $3 ~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ {
      printf ".ic v(%s)=%s\n", $1, $3 }' "$1.sp" "$1_op.log" > "$1.ic"
  local node
  for node in iref nb_pi vtt pdp ckd; do
    grep -q "^\.ic v($node)=" "$1.ic" || { echo "no operating point for $node (see $out/$1_op.log)" >&2; return 1; }
  done
}

# aperture_netlist NAME PERIODS [DATA_SOURCES]: the circuit and its sources, with no analysis
aperture_netlist() {
  {
    echo "slicer aperture behind the data PI and cml2cmos, $1"
    deck_prologue
    echo ".param vcm={vdd-0.175*rfac}"
    supplies
    echo "Xbias iref vtt nb_ctle nb_pi nb_c2c nb_dac vdd_lane 0 bias"
    echo
    bench_clocks "$tck_ps"
    echo
    echo "* DATA PI AND CML2CMOS"
    pi_grouped_subckt pi_still "$pi_cells"
    echo "Xpi ck0 ck90 ck180 ck270 ${pi_controls[*]} pdp pdn nb_pi vdd_lane 0 pi_still"
    cat <<'DECK'
Cw_pdp pdp 0 {max(1f, 0.2f*10)*cfac*wl}
Cw_pdn pdn 0 {max(1f, 0.2f*10)*cfac*wl}
Xc2c pdp pdn ckd ckdb vdd_lane 0 cml2cmos

* CLOCK LOADS
DECK
    # The three slicers see the same inputs and clock, so they are one multiplied cell: the same
    # circuit in fewer device evaluations. Each slicer output then
    # carries the measured slicer's wire (1 fF on q, 0.15 fF on qb), where the lane's other two
    # carry 0.15 fF on both. An output only holds its decision until it is read.
    multiplied_subckt slicer slicer_three 3
    cat <<'DECK'
.subckt lane_clock_load clk inp inn ref q vdd vss
Cwire clk vss {max(1f, 0.2f*40)*cfac*wl}
Xs inp inn ref ref clk q qb vdd vss slicer_three
Xf0 vss clk fq0 vdd vss dff
Xf1 vss vss vss clk fq1 vdd vss dff_mux
Ninv_n inv clk vss vss nmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Ninv_p inv clk vdd vdd pmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Cq q vss {3*max(1f, 0.2f*5)*cfac*wl}
Cqb qb vss {3*0.15f*cfac*wl}
Cfq0 fq0 vss {0.15f*cfac*wl}
Cfq1 fq1 vss {0.15f*cfac*wl}
Cinv inv vss {0.15f*cfac*wl}
.ends lane_clock_load
Xload_ckd ckd inp inn ref q_ckd vdd_lane 0 lane_clock_load
Xload_ckdb ckdb inp inn ref q_ckdb vdd_lane 0 lane_clock_load

* DATA AND THRESHOLD
Rdp dp_src inp {175*rfac}
Rdn dn_src inn {175*rfac}
Cw_inp inp 0 {max(1f, 0.2f*40)*cfac*wl}
Cw_inn inn 0 {max(1f, 0.2f*40)*cfac*wl}
Vthr thr_src 0 {vcm}
Rthr thr_src ref {2.5k*rfac}
Cdec_ref ref 0 {100f*cfac}
Cw_ref ref 0 {max(1f, 0.2f*30)*cfac*wl}
DECK
    if [[ -n ${3:-} ]]; then
      echo "$3"
    else
      printf 'Vdp dp_src 0 {vcm-0.075}\nVdn dn_src 0 {vcm+0.075}\n'
    fi
  }
}

# trial_sources DELAYS: the input ramps so that, from the first period after the settling, it
# crosses zero DELAY after ckd (rising) and after ckdb (falling) in each trial. The pattern is
# then repeated with one crossing left out, so that each clock also sees the other direction.
trial_sources() {
  awk -v tck="$tck_ps" -v settle="$settle_periods" -v ckd="$ckd_ps" -v ckdb="$ckdb_ps" -v list="$1" 'BEGIN {
    n = split(list, delay, ",")
    count = 0
    for (pass = 0; pass < 2; pass++)
      for (k = 1; k <= n; k++) {
        period = settle + (pass * n + k - 1)
        base = tck + 125 * period
        if (!(pass == 1 && k == 1))
          time[++count] = base + ckd + delay[k]
        time[++count] = base + ckdb + delay[k] + (ckdb < ckd ? 125 : 0)
      }
    for (side = 0; side < 2; side++) {
      sign = side ? -1 : 1
      level = -0.075 * sign
      printf "V%s %s_src 0 PWL(0 {vcm%+.4f}", side ? "dn" : "dp", side ? "dn" : "dp", level
      for (i = 1; i <= count; i++) {
        printf "\n+ %.4fp {vcm%+.4f} %.4fp {vcm%+.4f}", time[i] - 25, level, time[i] + 25, -level
        level = -level
      }
      printf ")\n"
    }
  }'
}

# aperture_trials NAME DELAYS: both apertures from one run of trials
aperture_trials() {
  local periods
  periods=$(awk -v s="$settle_periods" -v list="$2" 'BEGIN { print s + 2 * split(list, d, ",") + 1 }')
  aperture_deck "$1" "$periods" "$(trial_sources "$2")" 'meas tran input_cross WHEN v(inp)=v(inn) CROSS=1
echo "input_cross $&input_cross"'
  "$meas" --wave "$1.txt" --vth "$half" --settle-ps $(( settle_periods * 125 )) --tck-ps "$tck_ps" --guard-ps 10 \
    --signal "v(inp),v(inn)" --clocks "v(ckd),v(ckdb)" --slicers "v(q_ckd),v(q_ckdb)" > "$1.meas" 2> "$1.err" \
    || { echo "aperture trials $1 failed (see $out/$1.err)" >&2; return 1; }
  rm -f "$1.txt"
}

figure() {
  awk -v k="$1" -v number="$number" '$1 == k && $2 == "=" && $3 ~ number { print $3; found = 1 } END { exit !found }' "$2" ||
    { echo "no $1 in $out/$2" >&2; return 1; }
}

# clock phases after tck, from the input held still
aperture_deck clocks $(( settle_periods + 2 ))
read -r ckd_ps ckdb_ps < <(awk -v tck="$tck_ps" -v number="$number" '
  $1 == "crossings" && $2 ~ number && $3 ~ number { found = 1
    for (i = 2; i <= 3; i++) { t = ($i * 1e12 - tck) % 125; if (t < 0) t += 125; printf "%.3f ", t }
    printf "\n" }
  END { exit !found }' clocks.log) || { echo "no clock crossings in $out/clocks.log" >&2; exit 1; }

# Coarse trials 4 ps apart, then fine trials 0.5 ps apart over 4 ps either side of both results.
# The input crosses zero a few ps after its source, so the fine trials are placed by the lag seen
# in the coarse run. A trial within about 1 ps of the aperture may leave the slicer undecided until
# it precharges, and its output may then settle either way, so a coarse trial next to the
# aperture can move the coarse result by up to one coarse step, and the fine trials need several
# clear trials on each side of the aperture to outvote those near it.
coarse="-4,0,4,8,12,16,20,24"
aperture_trials coarse "$coarse"
coarse_ckd=$(figure aperture_ckd_ps coarse.meas)
coarse_ckdb=$(figure aperture_ckdb_ps coarse.meas)
lag=$(awk -v number="$number" -v first="${coarse%%,*}" -v tck="$tck_ps" -v settle="$settle_periods" -v ckd="$ckd_ps" '
  $1 == "input_cross" && $2 ~ number { found = 1; printf "%.3f", $2 * 1e12 - (tck + 125 * settle + ckd + first) }
  END { exit !found }' coarse.log) || { echo "no input crossing in $out/coarse.log" >&2; exit 1; }
around=$(awk -v a="$coarse_ckd" -v b="$coarse_ckdb" -v lag="$lag" 'BEGIN {
  lo = (a < b ? a : b) - 4 - lag; hi = (a > b ? a : b) + 4 - lag
  for (d = lo; d <= hi + 0.001; d += 0.5) printf "%s%.2f", (d > lo ? "," : ""), d }')
aperture_trials fine "$around"
aperture_ckd=$(figure aperture_ckd_ps fine.meas)
aperture_ckdb=$(figure aperture_ckdb_ps fine.meas)
# At ss the slicer leaves an input within about 6 mV of zero undecided when it precharges, and its
# output then settles either way: in one fine run at ss the trials that one aperture could not
# explain stood 0.3 to 6.3 mV from zero at the fitted instant, 0.05 to 1.1 ps on the bench's
# 6 mV/ps ramps. Such trials are left to the fit; one that stood more than 8 mV from zero means
# a failed measurement.
for name in ckd ckdb; do
  worst=$(figure "unexplained_max_mv_$name" fine.meas)
  awk -v w="$worst" 'BEGIN { exit !(w <= 8) }' \
    || { echo "a fine trial on $name that stood $worst mV from zero disagrees with the aperture (see $out/fine.meas)" >&2; exit 1; }
done

printf 'aperture_ckd_ps %s\naperture_ckdb_ps %s\n' "$aperture_ckd" "$aperture_ckdb" > slicers.txt
printf 'aperture_ckd_ps = %s\naperture_ckdb_ps = %s\n' "$aperture_ckd" "$aperture_ckdb"
if [[ $part == all ]]; then
  printf 'offset_mv %s\n' "$offset" >> slicers.txt
  printf 'offset_mv = %s\n' "$offset"
fi
printf 'trials_unexplained_%s = %s\n' ckd "$(figure mismatches_ckd fine.meas)" ckdb "$(figure mismatches_ckdb fine.meas)"
printf 'unexplained_max_mv_%s = %s\n' ckd "$(figure unexplained_max_mv_ckd fine.meas)" ckdb "$(figure unexplained_max_mv_ckdb fine.meas)"
