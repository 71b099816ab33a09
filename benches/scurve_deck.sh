#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/corner.sh
[[ $# -eq 10 ]] || { echo "usage: scurve_deck.sh DECK CODE_DATA H1 ERR_A ERR_B BOOST T0_PS TCK_PS BITS TEND_PS" >&2; exit 2; }
deck=$1 code_data=$2 h1=$3 err_a=$4 err_b=$5 boost=$6 t0_ps=$7 tck_ps=$8 bits=$9 tend_ps=${10}
dir=$(dirname "$deck")
code_edge=$(( (code_data + 32) % 128 ))

source benches/stimulus.sh
receiver_inputs "$dir" "$bits" "$t0_ps" "$code_data" "$code_edge" "$h1" "$err_a" "$err_b" "$boost" "$dir/front.ic" xfront

# The codes stay put for the whole run, so each PI runs as pi_held at its code.
held_front "$dir/rx_front_held.sp" "$code_data" "$code_edge"

{
  echo "GOPAR S-curve point at ${SIGNOFF_CORNER}, data code ${code_data}, edge code ${code_edge}"
  deck_prologue
  echo ".include $ROOT/netlists/rx_slice.sp"
  echo ".include $ROOT/netlists/retimer.sp"
  echo ".include $dir/rx_front_held.sp"
  echo ".include $ROOT/channels/long.sp"
  echo

  supplies
  echo
  bench_clocks "$tck_ps"
  echo
  transmitters "$dir" long
  echo

  # The long channel runs at the CTLE's normal gain, so lg sits at the bench's low level.
  echo "* FRONT END, SLICES AND CLOCKS"
  echo "Xfront padp padn iref ck0 ck90 ck180 ck270 $b1 $b0 lo"
  echo "+ $(dac_levels "$h1") $(dac_levels "$err_a") $(dac_levels "$err_b")"
  echo "+ ${data_pi[*]}"
  echo "+ ${edge_pi[*]}"
  echo "+ d_even r_even e_even d_odd r_odd e_odd ckd ckdb cke ckeb"
  echo "+ vdd_lane 0 rx_front"
  echo

  # The retimer is the clocks' real load. Its outputs carry the wires to the demux, which is
  # left out because no vote depends on it.
  echo "* RETIMER"
  echo "Xretimer d_even r_even e_even d_odd r_odd e_odd ckd ckdb cke ckeb"
  echo "+ rt_d_even rt_r_even rt_e_even rt_d_odd rt_r_odd rt_e_odd ck8 ck8b vdd_lane 0 retimer"
  for node in rt_d_even rt_r_even rt_e_even rt_d_odd rt_r_odd rt_e_odd; do
    echo "C$node $node 0 {max(1f, 0.2f*10)*cfac*wl}"
  done
  echo "Cck8 ck8 0 {max(1f, 0.2f*30)*cfac*wl}"
  echo "Cck8b ck8b 0 {max(1f, 0.2f*30)*cfac*wl}"
  echo

  cat "$dir/front.ic"
  # vntol 10 uV and abstol 100 pA, against 1 uV and 1 pA by default, save 5 % of the Newton
  # iterations (6381 against 6751 in the first 2 ns of the tt lane), and the CTLE output there
  # moved by at most 0.08 mV.
  echo ".options method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 numdgt=12 klu"
  echo ".tran 0.5p ${tend_ps}p 0 1p uic"
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "set numdgt=12"
  slicers=""
  for slice in even odd; do
    for q in q_plus q_minus q_err q_edge; do slicers+=" v(xfront.x$slice.$q)"; done
  done
  waves="v(xfront.yp) v(xfront.yn) v(xfront.h1p) v(xfront.h1n) v(ckd) v(ckdb) v(cke) v(ckeb)$slicers"
  echo "save time $waves"
  echo "run"
  echo "let scurve_end_ps = time[length(time) - 1] * 1e12"
  echo "print scurve_end_ps"
  echo "wrdata scurve.txt $waves"
  echo ".endc"
  echo ".end"
} > "$deck"
