#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/corner.sh
[[ $# -eq 11 ]] || { echo "usage: lane_deck.sh DECK CODE_DATA CODE_EDGE H1 ERR_A ERR_B BOOST T0_PS TCK_PS BITS TEND_PS" >&2; exit 2; }
deck=$1 code_data=$2 code_edge=$3 h1=$4 err_a=$5 err_b=$6 boost=$7 t0_ps=$8 tck_ps=$9 bits=${10} tend_ps=${11}
dir=$(dirname "$deck")
channel=${LANE_CHANNEL:-long}

source benches/stimulus.sh
receiver_inputs "$dir" "$bits" "$t0_ps" "$code_data" "$code_edge" "$h1" "$err_a" "$err_b" "$boost" "$dir/lane.ic"

# The codes stay put for the whole run, so each PI runs as pi_held at its code.
held_front "$dir/rx_front_held.sp" "$code_data" "$code_edge"

# SUPPLY AMMETERS IN THE FRONT
# The PIs and the cml2cmos buffers take the front's supply through their own ammeters, which sit
# inside the front's ammeter in netlists/rx_lane.sp. Every ammeter is a resistor of this value.
ammeter_ohm=1e-3
awk '
  function feed(node,   i) { for (i = 2; i < NF; i++) if ($i == "vdd" && $(i + 1) == "vss") { $i = node; return 1 } return 0 }
  $1 ~ /^Xpi_(data|edge)$/ { pi += feed("vdd_pi") }
  $1 ~ /^Xc2c_(data|edge)$/ { c2c += feed("vdd_c2c") }
  $1 == ".ends" && $2 == "rx_front" { print "Ram_pi vdd vdd_pi {ammeter}"; print "Ram_c2c vdd vdd_c2c {ammeter}"; ends++ }
  { print }
  END { if (pi != 2 || c2c != 2 || ends != 1) { print "lane_deck.sh: no two PI and two cml2cmos supply pins in the front" > "/dev/stderr"; exit 1 } }
' "$dir/rx_front_held.sp" > "$dir/rx_front_split.sp"
mv "$dir/rx_front_split.sp" "$dir/rx_front_held.sp"

# Each group's current is the drop across its ammeter, positive into the group.
ammeters="i_front vdd_lane xlane.vlane_front
i_pi xlane.vlane_front xlane.xfront.vdd_pi
i_c2c xlane.vlane_front xlane.xfront.vdd_c2c
i_retimer vdd_lane xlane.vlane_retimer
i_demux vdd_lane xlane.vlane_demux"
supply_nodes=$(awk '{ print "v(" $2 ")"; print "v(" $3 ")" }' <<<"$ammeters" | sort -u | tr '\n' ' ')
supply_currents="i(vlane) $(awk '{ printf "%s ", $1 }' <<<"$ammeters")"
slicer_clocks="v(xlane.ckd) v(xlane.ckdb) v(xlane.cke) v(xlane.ckeb)"

# lane_clocks TCK_PS TEND_PS: the trapezoids of bench_clocks as behavioural sources
# A PULSE source sets a breakpoint at every corner, 16 a period for the four phases, and ngspice
# follows each with a few short steps. The same trapezoids in pwl() set none, which saves the tt
# lane 15 % of its time points and 14 % of its iterations, and moves the CTLE output by 0.23 mV
# at most and clk2g's edges by 0.04 ps.
lane_clocks() {
  bench_clocks "$1" | awk -v tend="$2" '
    function ps(word) { if (word !~ /^[0-9.]+p$/) bad = 1; return word + 0 }
    $1 ~ /^Vck/ {
      if (!match($0, /PULSE\(.*\)$/) || split(substr($0, RSTART + 6, RLENGTH - 7), arg, " ") != 7) { bad = 1; next }
      delay = ps(arg[3]); rise = ps(arg[4]); fall = ps(arg[5]); width = ps(arg[6]); period = ps(arg[7])
      # A B source drops the braces of {vdd-0.4} without bracketing what they held.
      for (i = 1; i <= 2; i++) { gsub(/[{]/, "(", arg[i]); gsub(/[}]/, ")", arg[i]) }
      printf "B%s %s 0 V = %s + (%s - %s) * pwl(time,\n+ 0, 0", substr($1, 2), $2, arg[1], arg[2], arg[1]
      for (t = delay; t < tend + period; t += period)
        printf ",\n+ %.6e, 0, %.6e, 1, %.6e, 1, %.6e, 0", t * 1e-12, (t + rise) * 1e-12, (t + rise + width) * 1e-12, (t + rise + width + fall) * 1e-12
      printf ")\n"
      clocks++
      next
    }
    { print }
    END { if (bad || clocks != 4) { print "lane_deck.sh: bench_clocks gave no four PULSE sources in ps" > "/dev/stderr"; exit 1 } }'
}

{
  echo "GOPAR lane at ${SIGNOFF_CORNER}, ${channel} channel, PRBS7 with two aggressors"
  deck_prologue
  echo ".include $ROOT/netlists/rx_slice.sp"
  echo ".include $ROOT/netlists/retimer.sp"
  echo ".include $ROOT/netlists/demux.sp"
  echo ".include $dir/rx_front_held.sp"
  echo ".include $ROOT/netlists/rx_lane.sp"
  echo ".include $ROOT/channels/${channel}.sp"
  echo

  supplies
  echo ".param ammeter=$ammeter_ohm"
  echo "Vrst rst_src 0 PWL(0 0 300p 0 315p {vdd})"
  echo "Rrst rst_src rstb 1k"
  echo
  lane_clocks "$tck_ps" "$tend_ps"
  echo
  transmitters "$dir" "$channel"
  echo

  # The lane runs the long channel, so the CTLE's lower gain is held off from the bench's low level.
  echo "* RECEIVER"
  echo "Xlane padp padn iref ck0 ck90 ck180 ck270 $b1 $b0 lo"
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
  # vntol 10 uV and abstol 100 pA, against 1 uV and 1 pA by default, save 5 % of the Newton
  # iterations (6381 against 6751 in the first 2 ns of the tt lane), and the CTLE output there
  # moved by at most 0.08 mV.
  echo ".options method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 numdgt=12 klu"
  echo ".tran 0.5p ${tend_ps}p 0 1p uic"
  echo ".control"
  echo "set wr_singlescale"
  echo "set numdgt=12"
  echo "set wr_vecnames"
  echo "save time v(xlane.xfront.yp) v(xlane.xfront.yn) v(clk2g) i(vlane) $supply_nodes"
  echo "save $slicer_clocks"
  for p in data edge err; do for i in 0 1 2 3 4 5 6 7; do echo "save v($p$i)"; done; done
  echo "run"
  while read -r name upper lower; do
    echo "let $name = (v($upper) - v($lower)) / $ammeter_ohm"
  done <<<"$ammeters"
  echo "rusage traniter tranpoints"
  echo "let last = time[length(time) - 1]"
  echo "let lane_end_ps = last * 1e12"
  echo "print lane_end_ps"
  echo "wrdata lane.txt v(xlane.xfront.yp) v(xlane.xfront.yn) v(clk2g) $supply_currents $slicer_clocks" \
    "$(for p in data edge err; do for i in 0 1 2 3 4 5 6 7; do printf 'v(%s%d) ' $p $i; done; done)"
  echo ".endc"
  echo ".end"
} > "$deck"
