#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/corner.sh
[[ $# -eq 11 ]] || { echo "usage: lane_deck.sh DECK CODE_DATA CODE_EDGE H1 ERR_A ERR_B BOOST T0_PS TCK_PS BITS TEND_PS" >&2; exit 2; }
deck=$1 code_data=$2 code_edge=$3 h1=$4 err_a=$5 err_b=$6 boost=$7 t0_ps=$8 tck_ps=$9 bits=${10} tend_ps=${11}
dir=$(dirname "$deck")
bin=$ROOT/build/bin
channel=${LANE_CHANNEL:-long}

source benches/lane_levels.sh

# pwl_source NAME NODE FILE: a PWL source from a two-column file
pwl_source() {
  echo "V$1 $2 0 PWL("
  awk '{ printf "+ %.6e %.6f\n", $1, $2 }' "$3"
  echo "+ )"
}

# TRANSMITTERS
tx() {
  local name=$1 prbs=$2 seed=$3 shift_ps=$4 extra=${5:-}
  local t0
  t0=$(awk -v t="$t0_ps" -v s="$shift_ps" 'BEGIN { print t + s }')
  "$bin/tx_pwl" --prbs "$prbs" --seed "$seed" --bits "$bits" --ui-ps 62.5 --edge-ps 15 --t0-ps "$t0" \
    --high 0.4 --low -0.4 --out "$dir/${name}_p.pwl" $extra > /dev/null
  "$bin/tx_pwl" --prbs "$prbs" --seed "$seed" --bits "$bits" --ui-ps 62.5 --edge-ps 15 --t0-ps "$t0" \
    --high 0.4 --low -0.4 --invert --out "$dir/${name}_n.pwl" > /dev/null
}
tx victim 7 7f 0 "--bits-out $dir/victim_bits.txt"
tx aggressor1 15 1 18.75
tx aggressor2 15 5a5 43.75

read -r -a data_pi <<<"$(pi_levels "$code_data")"
read -r -a edge_pi <<<"$(pi_levels "$code_edge")"
b1=$(level $((boost >> 1 & 1))) b0=$(level $((boost & 1)))

bash benches/lane_ic.sh "$dir/lane.ic" "$h1" "$err_a" "$err_b" "$boost" "$dir/ic"

{
  echo "GOPAR lane at ${SIGNOFF_CORNER}, ${channel} channel, PRBS7 with two aggressors"
  deck_prologue
  echo ".include $ROOT/netlists/rx_slice.sp"
  echo ".include $ROOT/netlists/retimer.sp"
  echo ".include $ROOT/netlists/demux.sp"
  echo ".include $ROOT/netlists/rx_front.sp"
  echo ".include $ROOT/netlists/rx_lane.sp"
  echo ".include $ROOT/channels/${channel}.sp"
  echo

  echo "* SUPPLIES AND LEVELS"
  # The lane's supply node must not be named vdd: ngspice substitutes a parameter's value for a
  # node of the same name in a long subcircuit call, which left the lane unpowered.
  echo "Vlane vdd_lane 0 {vdd}"
  echo "Vhi hi 0 {vdd}"
  echo "Vlo lo 0 0"
  echo "Iref 0 iref 25u"
  echo "Rref iref 0 1meg"
  echo "Cref iref 0 10f"
  echo "Vrst rst_src 0 PWL(0 0 300p 0 315p {vdd})"
  echo "Rrst rst_src rstb 1k"
  echo

  echo "* BENCH CLOCKS"
  local_phase=0
  for ck in ck0 ck90 ck180 ck270; do
    delay=$(awk -v t="$tck_ps" -v p="$local_phase" 'BEGIN { d = t - 12.5 + p * 31.25; while (d < 0) d += 125; printf "%.3f", d }')
    echo "V$ck ${ck}_src 0 PULSE({vdd-0.4} {vdd} ${delay}p 25p 25p 37.5p 125p)"
    echo "R$ck ${ck}_src $ck 50"
    local_phase=$((local_phase + 1))
  done
  echo

  echo "* TRANSMITTERS: 50 ohm and 150 fF per side"
  for name in victim aggressor1 aggressor2; do
    for side in p n; do
      pwl_source "${name}_$side" "${name}_${side}_src" "$dir/${name}_$side.pwl"
      echo "R${name}_$side ${name}_${side}_src ${name}_$side 50"
      echo "C${name}_$side ${name}_$side 0 150f"
    done
  done
  echo "Xchannel victim_p victim_n padp padn aggressor1_p aggressor1_n aggressor2_p aggressor2_n channel_$channel"
  echo

  echo "* RECEIVER"
  echo "Xlane padp padn iref ck0 ck90 ck180 ck270 $b1 $b0"
  echo "+ $(dac_levels "$h1") $(dac_levels "$err_a") $(dac_levels "$err_b")"
  echo "+ ${data_pi[*]}"
  echo "+ ${edge_pi[*]}"
  echo "+ rstb"
  echo "+ data0 data1 data2 data3 data4 data5 data6 data7"
  echo "+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7"
  echo "+ err0 err1 err2 err3 err4 err5 err6 err7"
  echo "+ clk2g vdd_lane 0 rx_lane"
  for i in 0 1 2 3 4 5 6 7; do
    echo "Cdata$i data$i 0 {max(1f, 0.2f*50)*cfac*wl}"
    echo "Cedge$i edge$i 0 {max(1f, 0.2f*50)*cfac*wl}"
    echo "Cerr$i err$i 0 {max(1f, 0.2f*50)*cfac*wl}"
  done
  echo "Cclk2g clk2g 0 {max(1f, 0.2f*50)*cfac*wl}"
  echo

  cat "$dir/lane.ic"
  echo ".options method=gear reltol=1e-3 numdgt=12 klu"
  echo ".tran 0.5p ${tend_ps}p 0 1p uic"
  echo ".control"
  echo "set wr_singlescale"
  echo "set numdgt=12"
  echo "set wr_vecnames"
  echo "save time v(xlane.xfront.yp) v(xlane.xfront.yn) v(clk2g) i(vlane)"
  for p in data edge err; do for i in 0 1 2 3 4 5 6 7; do echo "save v($p$i)"; done; done
  echo "run"
  echo "let last = time[length(time) - 1]"
  echo "let lane_end_ps = last * 1e12"
  echo "print lane_end_ps"
  echo "wrdata lane.txt v(xlane.xfront.yp) v(xlane.xfront.yn) v(clk2g) i(vlane)" \
    "$(for p in data edge err; do for i in 0 1 2 3 4 5 6 7; do printf 'v(%s%d) ' $p $i; done; done)"
  echo ".endc"
  echo ".end"
} > "$deck"
