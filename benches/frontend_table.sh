#!/usr/bin/env bash
set -euo pipefail
out=${1:?usage: benches/frontend_table.sh OUT}
source "$(dirname "$0")/../scripts/corner.sh"
source "$(dirname "$0")/../scripts/cell_copies.sh"
setup_corner
mkdir -p "$out"
out=$(cd "$out" && pwd)
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD

fail() { echo "frontend_table: $*" >&2; exit 1; }

# SHARED FRONT END
# Slicers are held at clk high with equal inputs, where their input pairs load the CTLE most.
# The eight sit at the same nodes, so they are one cell of eight (multiplied_subckt). Without a
# slicer cell, 22 fF per side stands in for the eight inputs (the slicer's own figure at tt).
front_end() {
  cat <<NET
Vdd vdd 0 {vdd}
Iref 0 iref 25u
Rref iref 0 1meg
Cref iref 0 10f
NET
  if [[ ${1:-ac} == dc ]]; then
    echo "Rsp srcp padp {50*rfac}"
    echo "Rsn srcn padn {50*rfac}"
  else
    echo "Rsp srcp cp {50*rfac}"
    echo "Rsn srcn cn {50*rfac}"
    echo "Ccp cp padp 100n"
    echo "Ccn cn padn 100n"
  fi
  cat <<NET
Xterm padp padn vtt 0 rx_term
Xbias iref vtt nb_ctle nb_pi nb_c2c nb_dac vdd 0 bias
Vb1 b1 0 {vdd*sel1}
Vb0 b0 0 {vdd*sel0}
Vlg lg 0 {vdd*sellg}
Xctle padp padn outp outn b1 b0 lg nb_ctle vdd 0 ctle
Cwp outp 0 {8f*cfac*wl}
Cwn outn 0 {8f*cfac*wl}
NET
  if grep -qi '^\.subckt slicer ' "$SIGNOFF_NETLIST"; then
    echo "Vck ck 0 {vdd}"
    echo "Vref ref 0 {vdd-0.175}"
    multiplied_subckt slicer slicer_eight 8
    echo "Xs outp outn ref ref ck q qb vdd 0 slicer_eight"
  else
    echo "Cslp outp 0 {22f*cfac}"
    echo "Csln outn 0 {22f*cfac}"
  fi
}

# CTLE AT EACH BOOST AND GAIN
# The lower gain is tabulated at boost 3 alone, the boost of short mode. Its dc transfer at boost 0
# clips harder than a tanh at ff, and the model refuses such a table.
boosts() {
  if (( $1 )); then echo 3; else echo 0 1 2 3; fi
}

# ctle_deck NAME TITLE COUPLING SOURCES ANALYSIS VECTORS: one deck that runs ANALYSIS at each boost
# and gain and writes the vectors (given as "name = expression" lines) to NAME_bB.raw and
# NAME_low_b3.raw
ctle_deck() {
  local name=$1 title=$2 coupling=$3 sources=$4 analysis=$5 vectors=$6 b low
  {
    echo "$title"
    deck_prologue
    echo ".param sel1=0 sel0=0 sellg=0"
    echo "$sources"
    front_end "$coupling"
    echo ".control"
    for low in 0 1; do
      echo "alterparam sellg=$low"
      for b in $(boosts "$low"); do
        echo "alterparam sel1=$((b >> 1))"
        echo "alterparam sel0=$((b & 1))"
        echo "reset"
        echo "$analysis"
        sed 's/^/let /' <<<"$vectors"
        echo "wrdata $(table_name "$name" "$low" "$b").raw $(awk '{ printf "%s ", $1 }' <<<"$vectors")"
      done
    done
    echo ".endc"
    echo ".end"
  } > "$dir/frontend_$name.sp"
  rm -f "$dir/${name}"_b?.raw "$dir/${name}"_low_b?.raw
  run_ngspice "$dir/frontend_$name.sp" "$dir/frontend_$name.log"
}

# table_name NAME LOW BOOST: NAME_bB, or NAME_low_bB at the lower gain
table_name() {
  if (( $2 )); then echo "$1_low_b$3"; else echo "$1_b$3"; fi
}

# ctle_tables NAME FIELDS ROWS HEADER COLUMNS: checks each raw file and writes its table
ctle_tables() {
  local name=$1 fields=$2 rows=$3 header=$4 columns=$5 b low table gain count
  for low in 0 1; do
    gain=normal
    (( low )) && gain=lower
    for b in $(boosts "$low"); do
      table=$(table_name "$name" "$low" "$b")
      [[ -s $dir/$table.raw ]] || fail "no $name data for boost $b at the $gain gain"
      count=$(awk -v n="$fields" 'NF == n' "$dir/$table.raw" | wc -l)
      (( count == rows )) || fail "$table has $count rows, expected $rows"
      { echo "# $header, boost $b, $gain gain, corner $SIGNOFF_CORNER"
        awk -v n="$fields" "NF == n { print $columns }" "$dir/$table.raw"; } > "$out/$table.txt"
    done
  done
}

ctle_deck ctle "front end ac response" ac $'Vsp srcp 0 dc 0 ac 0.5\nVsn srcn 0 dc 0 ac 0.5 180' \
  "ac dec 50 10meg 100g" "h = (v(outp) - v(outn)) / (v(padp) - v(padn))"
ctle_tables ctle 3 201 "f_hz re im of v(outp-outn)/v(padp-padn)" '$1, $2, $3'

# The dc sources sit on vtt and drive the pads through the source resistance, because the coupling
# capacitors block dc. Pads at +-0.4 V cover the swing after the longest run on the long channel.
ctle_deck ctle_dc "front end dc transfer" dc $'Vd vd 0 dc 0\nEsp srcp vtt vd 0 0.5\nEsn srcn vtt vd 0 -0.5' \
  "dc vd -0.8 0.8 0.01" $'x = v(padp) - v(padn)\ny = v(outp) - v(outn)'
ctle_tables ctle_dc 4 161 "v(padp-padn) v(outp-outn) at dc" '$2, $4'

# DAC TRANSFER
# Every code gets a fresh operating point (alterparam, reset, op), because Newton seeded from the
# last code fails at ff in this kit. Plots are destroyed before each op so that a failed one
# leaves no old value to print. Plain Newton fails at every code at tt and falls back to gmin
# stepping, but noopiter must not skip it: at ff gmin and source stepping alone fail some codes.
dac_deck() {
  local title=$1 slicers=$2 codes=$3
  echo "$title"
  deck_prologue
  cat <<NET
.param code=0 magnitude={abs(code)}
Vdd vdd 0 {vdd}
Iref 0 iref 25u
Rref iref 0 1meg
Cref iref 0 10f
Xbias iref vtt nb_ctle nb_pi nb_c2c nb_dac vdd 0 bias
Vc6 c6 0 {code < 0 ? vdd : 0}
NET
  for k in 5 4 3 2 1 0; do
    echo "Vc$k c$k 0 {vdd*(floor(magnitude/$((1 << k))) - 2*floor(magnitude/$((2 << k))))}"
  done
  cat <<NET
Xdac c6 c5 c4 c3 c2 c1 c0 refp refn nb_dac vdd 0 thr_dac
Cwp refp 0 {6f*cfac*wl}
Cwn refn 0 {6f*cfac*wl}
NET
  if (( slicers )); then
    echo "Vin in 0 {vdd-0.175}"
    echo "Vck ck 0 0"
    multiplied_subckt slicer slicer_four 4
    echo "Xs in in refp refn ck q qb vdd 0 slicer_four"
  else
    echo ".options reltol=1e-5"
  fi
  echo ".control"
  echo "foreach code $codes"
  echo "  alterparam code=\$code"
  echo "  reset"
  echo "  destroy all"
  echo "  op"
  echo "  echo dac_code \$code \$&v(refp) \$&v(refn)"
  echo "end"
  echo ".endc"
  echo ".end"
}

# At dc the slicer reference inputs are gates that draw picoamps, while their latches held in
# precharge sit at a metastable point that slows every operating point and fails to converge
# under a tight reltol. The table is therefore solved without them at reltol 1e-5, which holds
# each level to a few microvolts where the default left single codes 0.3 mV off. Three codes are
# then solved again with four slicers at the default reltol, and must agree within 1 mV.
dac_deck "threshold dac transfer" 0 "$(seq -s ' ' -63 63)" > "$dir/frontend_dac.sp"
run_ngspice "$dir/frontend_dac.sp" "$dir/frontend_dac.log"
{ echo "# code volts (refp - refn at dc), corner $SIGNOFF_CORNER"
  awk '$1 == "dac_code" && NF == 4 { printf "%d %.6e\n", $2, $3 - $4 }' "$dir/frontend_dac.log"; } > "$out/dac.txt"
rows=$(awk '!/^#/' "$out/dac.txt" | wc -l)
(( rows == 127 )) || fail "dac.txt has $rows rows, expected 127"
awk '!/^#/ && ($1 != NR - 65) { exit 1 }' "$out/dac.txt" || fail "dac.txt codes out of order"
awk '!/^#/ { if (n++ && $2 <= last) exit 1; last = $2 }' "$out/dac.txt" || fail "dac.txt is not monotonic"

if grep -qi '^\.subckt slicer ' "$SIGNOFF_NETLIST"; then
  dac_deck "threshold dac with slicer loads" 1 "-63 0 63" > "$dir/frontend_dac_load.sp"
  run_ngspice "$dir/frontend_dac_load.sp" "$dir/frontend_dac_load.log"
  awk 'FNR == NR { if ($1 == "dac_code" && NF == 4) loaded[$2] = $3 - $4; next }
       !/^#/ && ($1 in loaded) { d = $2 - loaded[$1]; if (d < 0) d = -d; if (d > 1e-3) bad = 1; seen++ }
       END { exit (bad || seen != 3) }' "$dir/frontend_dac_load.log" "$out/dac.txt" \
    || fail "dac levels move by more than 1 mV with the slicer loads"
fi

# NOISE AT BOOST 2
# The default sparse solver is set because KLU gives wrong .noise results.
deck=$dir/frontend_noise.sp
{
  echo "front end noise at boost 2"
  deck_prologue
  echo ".param sel1=1 sel0=0 sellg=0"
  echo ".options sparse"
  echo "Vdiff srcp srcn dc 0 ac 1"
  echo "Rgp srcp 0 1g"
  echo "Rgn srcn 0 1g"
  front_end
  echo ".control"
  echo "noise v(outp, outn) vdiff dec 50 10meg 20g"
  echo "setplot noise1"
  echo "wrdata noise_out.raw onoise_spectrum"
  echo "ac dec 50 10meg 20g"
  echo "let h = (v(outp) - v(outn)) / (v(padp) - v(padn))"
  echo "wrdata noise_gain.raw h"
  echo ".endc"
  echo ".end"
} > "$deck"
rm -f "$dir"/noise_out.raw "$dir"/noise_gain.raw
run_ngspice "$deck" "$dir/frontend_noise.log"
[[ -s $dir/noise_out.raw && -s $dir/noise_gain.raw ]] || fail "no noise data"

# Trapezoidal integration of the output density, and of the density over |H|^2 for the pad-referred
# figure. The noise grid drifts from the ac grid, so |H|^2 is interpolated in log frequency.
awk '
  FNR == 1 { file++ }
  file == 1 && NF == 3 { gf[m] = log($1); g2[m] = $2 * $2 + $3 * $3; m++; next }
  file == 1 { bad = 1; next }
  NF != 2 { bad = 1; next }
  {
    lf = log($1)
    while (j < m - 2 && gf[j + 1] < lf) j++
    if (m < 2 || lf < gf[0] - 1e-6 || lf > gf[m - 1] + 1e-6) { bad = 1; next }
    h2 = g2[j] + (g2[j + 1] - g2[j]) * (lf - gf[j]) / (gf[j + 1] - gf[j])
    out2 = $2 * $2
    in2 = out2 / h2
    if (n > 0) { so += ($1 - f) * (out2 + po) / 2; si += ($1 - f) * (in2 + pin) / 2 }
    f = $1; po = out2; pin = in2; n++
  }
  END {
    if (bad || n < 160) exit 1
    printf "noise_mv_rms %.4f\nnoise_in_uv_rms %.1f\n", 1e3 * sqrt(so), 1e6 * sqrt(si)
  }' "$dir/noise_gain.raw" "$dir/noise_out.raw" > "$out/noise.txt" || fail "noise integration failed"
