#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/corner.sh
[[ $# -eq 6 || $# -eq 7 ]] || { echo "usage: lane_ic.sh OUT H1 ERR_A ERR_B BOOST DIR [FRONT]" >&2; exit 2; }
out=$1 h1=$2 err_a=$3 err_b=$4 boost=$5 dir=$6 front=${7:-xlane.xfront}
source benches/lane_levels.sh
mkdir -p "$dir"

# The whole lane finds no DC operating point (its latches defeat gmin and source stepping), so it
# starts from initial conditions. The slow analog nodes (bias filters, vtt, DAC outputs) take
# their values from an operating point of the front end alone, and the rest settles in the
# preamble.
b1=$(level $((boost >> 1 & 1))) b0=$(level $((boost & 1)))
deck=$dir/frontend_op.sp
{
  echo "GOPAR front-end operating point at ${SIGNOFF_CORNER}"
  deck_prologue
  echo "Vlane vdd_lane 0 {vdd}"
  echo "Vhi hi 0 {vdd}"
  echo "Vlo lo 0 0"
  echo "Iref 0 iref 25u"
  echo "Rref iref 0 1meg"
  echo "Xterm padp padn vtt 0 rx_term"
  echo "Xbias iref vtt nb_ctle nb_pi nb_c2c nb_dac vdd_lane 0 bias"
  echo "Xctle padp padn yp yn $b1 $b0 lo nb_ctle vdd_lane 0 ctle"
  echo "Xdac_h1 $(dac_levels "$h1") h1p h1n nb_dac vdd_lane 0 thr_dac"
  echo "Xdac_a $(dac_levels "$err_a") rap ran nb_dac vdd_lane 0 thr_dac"
  echo "Xdac_b $(dac_levels "$err_b") rbp rbn nb_dac vdd_lane 0 thr_dac"
  echo ".control"
  echo "op"
  echo "print v(iref) v(vtt) v(nb_ctle) v(nb_pi) v(nb_c2c) v(nb_dac) v(xbias.pg) v(yp) v(yn) v(h1p) v(h1n) v(rap) v(ran) v(rbp) v(rbn)"
  echo ".endc"
  echo ".end"
} > "$deck"
run_ngspice "$deck" "$dir/frontend_op.log"

# node in the front-end deck, node in the lane deck (FRONT is the rx_front instance)
map="iref:iref vtt:padp vtt:padn"
for node in vtt nb_ctle nb_pi nb_c2c nb_dac xbias.pg yp yn h1p h1n rap ran rbp rbn; do
  map+=" $node:$front.$node"
done
: > "$out"
for pair in $map; do
  from=${pair%%:*} to=${pair#*:}
  value=$(awk -v k="v($from)" '$1 == k && $2 == "=" { print $3 }' "$dir/frontend_op.log")
  [[ $value =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] || { echo "no operating point for $from (see $dir/frontend_op.log)" >&2; exit 1; }
  echo ".ic v($to)=$value" >> "$out"
done
