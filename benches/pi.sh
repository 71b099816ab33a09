#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/../scripts/corner.sh"
source "$(dirname "$0")/../scripts/pi_cells.sh"
source "$(dirname "$0")/../scripts/cell_copies.sh"
setup_corner "${1:-}"
meas_pi=$ROOT/build/bin/meas_pi
[[ -x $meas_pi ]] || { echo "missing $meas_pi: run make -C meas" >&2; exit 1; }
deck=$SIGNOFF_DIR/pi_sweep.sp
log=$SIGNOFF_DIR/pi_sweep.log
waves=$SIGNOFF_DIR/pi_sweep.txt
table_dir=${PI_TABLE_DIR:-$SIGNOFF_DIR}
mkdir -p "$table_dir"

codes=128
edge_offset=32
code_step=${PI_CODE_STEP:-1}
table_only=${PI_TABLE_ONLY:-0}
[[ $code_step =~ ^[0-9]+$ ]] && (( code_step >= 1 && edge_offset % code_step == 0 )) \
  || { echo "PI_CODE_STEP must divide $edge_offset, got '$code_step'" >&2; exit 1; }
[[ $table_only == 0 || $table_only == 1 ]] || { echo "PI_TABLE_ONLY must be 0 or 1, got '$table_only'" >&2; exit 1; }
windows=$(( codes / code_step ))
settle_periods=6
hold_periods=2
period_ps=125

# One transient steps through the codes, and each edge is taken in the last period of its hold.
# The first period after a change lets the PI output and the AC-coupled cml2cmos settle.
start_ps=$(( settle_periods * period_ps ))
end_ps=$(( start_ps + windows * hold_periods * period_ps ))

# The sweep runs the data path alone. Both paths carry equal loads, so the edge PI at code c is
# the data PI at code c + 32, and the boundary steps run both paths, which land at other phases.
paths=1
clocks="v(ckd),v(ckdb)"

# CODE SOURCES
# code_sources GROUPS: one source per control line from a schedule of "time_ps data_code" lines,
# the first at 0. The edge PI runs 32 codes ahead of the data PI, and every control bit ramps in
# 10 ps. Weight cells whose bits change at the same times share one source, and GROUPS gets a
# "path cell first" line for each cell.
code_sources() {
  awk -v paths="$paths" -v edge_offset="$edge_offset" -v groups="$1" '
    function bit(code, name,   q, k, nq) {
      q = int(code / 32); k = code % 32
      if (name == "s0") return q == 1 || q == 2
      if (name == "s1") return q >= 2
      nq = q % 2 == 0 ? k : 32 - k
      return substr(name, 2) + 0 < nq
    }
    function level(on) { return on ? "{vdd}" : "0" }
    { times[NR] = $1; codes[NR] = $2 }
    END {
      names[0] = "s1"; names[1] = "s0"
      for (i = 0; i < 32; i++) names[i + 2] = "w" i
      printf "" > groups
      for (path = 0; path < paths; path++) {
        prefix = path == 0 ? "d" : "e"
        offset = path == 0 ? 0 : edge_offset
        delete first
        for (n = 0; n < 34; n++) {
          name = names[n]
          now = bit((codes[1] + offset) % 128, name)
          wave = level(now)
          for (m = 2; m <= NR; m++) {
            next_level = bit((codes[m] + offset) % 128, name)
            if (next_level == now) continue
            wave = wave sprintf("\n+ %.1fp %s %.1fp %s", times[m], level(now), times[m] + 10, level(next_level))
            now = next_level
          }
          if (n >= 2) {
            if (!(wave in first)) first[wave] = n - 2
            print prefix, n - 2, first[wave] > groups
            if (first[wave] != n - 2) continue
          }
          printf "V%s_%s %s_%s 0 PWL(0 %s)\n", prefix, name, prefix, name, wave
        }
      }
    }'
}

# pi_instance NAME PREFIX OUTP OUTN GROUPS: the PI of one path with the weight cells that share a
# source merged, and its instance
pi_instance() {
  local name=$1 prefix=$2 outp=$3 outn=$4 groups=$5 firsts words="" i
  firsts=$(awk -v p="$prefix" '$1 == p { printf "%s%s", n++ ? " " : "", $3 }' "$groups")
  pi_grouped_subckt "pi_$prefix" "$firsts" || return 1
  for i in $firsts; do words+=" ${prefix}_w$i"; done
  echo "X$name ck0 ck90 ck180 ck270 ${prefix}_s1 ${prefix}_s0$words $outp $outn nb_pi vpi 0 pi_$prefix"
}

# DECK PARTS
deck_head() {
  echo "$1"
  deck_prologue
  echo ".param period=${period_ps}p"
  echo ".param swing=0.4"
  echo
  multiplied_subckt slicer slicer_three 3 || return 1
  cat <<'DECK'

* CLOCK LOAD
* Every clock of the lane drives 40 um of wire, three slicers, a dff, a dff_mux and one inverter.
* The slicers see a small fixed input, so they resolve on every cycle. The flops hold vss. One
* slicer resolves the other way,
* but the slicer is a mirror image of itself and draws the same clock current either way, so
* the three are one cell of three.
.subckt clock_load clk vdd vss
Cwire clk vss {8f*cfac*wl}
Xs sip sin sref sref clk sq sqb vdd vss slicer_three
Xf vss clk fq vdd vss dff
Xfm vss vss vss clk fmq vdd vss dff_mux
Ninv_n inv clk vss vss nmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Ninv_p inv clk vdd vdd pmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
Cinv inv vss {0.15f*cfac*wl}
Vsip sip vss {vdd-0.19}
Vsin sin vss {vdd-0.21}
Vsref sref vss {vdd-0.2}
.ends clock_load

* SUPPLIES
Vdd vdd 0 {vdd}
Vpi vpi 0 {vdd}
Vc2c vc2c 0 {vdd}

* BIAS
Iref 0 iref 25u
Rref iref 0 1meg
Cref iref 0 10f
Xbias iref vtt nb_ctle nb_pi nb_c2c nb_dac vdd 0 bias

* BENCH PHASES
* Each phase starts from its mid level and ramps onto its trapezoid in the first 25 ps. The
* operating point then has no differential at the PI outputs, which is their mean once the
* clocks run, so the AC-coupled cml2cmos inputs start settled.
V0 pulse0 0 PULSE({vdd-swing} {vdd} 0 25p 25p 37.5p {period})
V90 pulse90 0 PULSE({vdd-swing} {vdd} 31.25p 25p 25p 37.5p {period})
V180 pulse180 0 PULSE({vdd} {vdd-swing} 0 25p 25p 37.5p {period})
V270 pulse270 0 PULSE({vdd} {vdd-swing} 31.25p 25p 25p 37.5p {period})
Vmid0 src0 pulse0 PWL(0 {swing/2} 25p 0)
Vmid90 src90 pulse90 PWL(0 {swing/2} 25p 0)
Vmid180 src180 pulse180 PWL(0 {-swing/2} 25p 0)
Vmid270 src270 pulse270 PWL(0 {-swing/2} 25p 0)
R0 src0 ck0 {50*rfac}
R90 src90 ck90 {50*rfac}
R180 src180 ck180 {50*rfac}
R270 src270 ck270 {50*rfac}
DECK
}

deck_paths() {
  echo
  echo "* CODES"
  code_sources "$1.groups" < "$1"
  echo
  echo "* DATA PATH"
  pi_instance pi_data d pd_p pd_n "$1.groups"
  cat <<'DECK'
Cw_pdp pd_p 0 {2f*cfac*wl}
Cw_pdn pd_n 0 {2f*cfac*wl}
Xc2c_data pd_p pd_n ckd ckdb vc2c 0 cml2cmos
DECK
  if (( paths == 2 )); then
    echo
    echo "* EDGE PATH"
    pi_instance pi_edge e pe_p pe_n "$1.groups"
    cat <<'DECK'
Cw_pep pe_p 0 {2f*cfac*wl}
Cw_pen pe_n 0 {2f*cfac*wl}
Xc2c_edge pe_p pe_n cke ckeb vc2c 0 cml2cmos
DECK
  fi
}

deck_loads() {
  echo
  echo "* LOADS"
  local clock
  for clock in ${clocks//,/ }; do
    clock=${clock#v(}
    clock=${clock%)}
    echo "Xload_$clock $clock vdd 0 clock_load"
  done
}

# start_state NAME SCHEDULE: operating point of the deck without its clock loads, as .ic lines.
# Two or more slvt flops on one stopped clock have no operating point that gmin or source
# stepping finds at -20 C, so the transient starts from this one and the loads settle from zero
# within the settling periods.
start_state() {
  local name=$1 schedule=$2 deck=$SIGNOFF_DIR/$1_op.sp log=$SIGNOFF_DIR/$1_op.log
  {
    deck_head "pi operating point without clock loads"
    deck_paths "$schedule"
    printf '.control\nop\nprint all\n.endc\n.end\n'
  } > "$deck"
  run_ngspice "$deck" "$log"
  awk '$2 == "=" && $1 !~ /#/ && $3 ~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ { printf ".ic v(%s)=%s\n", $1, $3 }' "$log" > "$SIGNOFF_DIR/$name.ic"
  local node
  for node in iref nb_pi vtt pd_p ckd; do
    grep -q "^\.ic v($node)=" "$SIGNOFF_DIR/$name.ic" || { echo "no operating point for $node (see $log)" >&2; return 1; }
  done
}

# SWEEP DECK
ticks=$(getconf CLK_TCK)
cpu_start=$(awk '{print $16 + $17}' /proc/$$/stat)
schedule=$SIGNOFF_DIR/pi_sweep.codes
awk -v windows="$windows" -v step="$code_step" -v start="$start_ps" -v hold="$hold_periods" -v period="$period_ps" \
  'BEGIN { print 0, 0; for (m = 1; m < windows; m++) print start + m * hold * period, m * step }' > "$schedule"
start_state pi_sweep "$schedule"
{
  deck_head "pi code sweep"
  deck_paths "$schedule"
  deck_loads
  echo ".include pi_sweep.ic"
  cat <<DECK

.options maxstep=1p
.save v(pulse0) ${clocks//,/ } i(vpi) i(vc2c)
.tran 1p ${end_ps}p uic
.control
run
let sweep_end_ps = 1e12 * time[length(time) - 1]
print sweep_end_ps
let pi_power_uw = -1e6 * mean(i(vpi)) * $SIGNOFF_VDD / $paths
let c2c_power_uw = -1e6 * mean(i(vc2c)) * $SIGNOFF_VDD / $paths
print pi_power_uw c2c_power_uw
option numdgt=12
set wr_singlescale
set wr_vecnames
wrdata pi_sweep.txt v(pulse0) ${clocks//,/ }
.endc
.end
DECK
} > "$deck"

rm -f "$waves"
run_ngspice "$deck" "$log"
cpu_end=$(awk '{print $16 + $17}' /proc/$$/stat)

reached=$(sed -n 's/^sweep_end_ps = //p' "$log")
[[ -n $reached ]] && awk -v r="$reached" -v e="$end_ps" 'BEGIN { exit !(r >= e - 0.5) }' \
  || { echo "transient stopped at '${reached:-nothing}' of $end_ps ps (see $log)" >&2; exit 1; }
[[ -s "$waves" ]] || { echo "no waveforms from $deck" >&2; exit 1; }

# EDGES AND STEPS
vth=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
reference_vth=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v - 0.2 }')
"$meas_pi" --wave "$waves" --reference "v(pulse0)" --reference-vth "$reference_vth" \
  --outputs "$clocks" --vth "$vth" --period-ps "$period_ps" \
  --start-ps "$start_ps" --hold-periods "$hold_periods" --codes "$codes" --code-step "$code_step" \
  --edge-code-offset "$edge_offset" --table-out "$table_dir/pi.txt"

for name in pi_power_uw c2c_power_uw; do
  value=$(sed -n "s/^$name = //p" "$log")
  [[ -n $value ]] || { echo "no $name in $log" >&2; exit 1; }
  echo "$name = $value"
done
awk -v ticks="$ticks" -v used=$(( cpu_end - cpu_start )) 'BEGIN { printf "sweep_cpu_s = %.1f\n", used / ticks }'
(( table_only )) && exit 0

# BOUNDARY STEPS
# Each PI steps across 31/32, 63/64, 95/96 and 127/0 and back while the clocks run (the edge PI
# crosses its boundary when the data PI crosses the one before). The logic updates the codes on
# clk2g, which rises about 120 ps after ckd in the lane at tt, so every step lands 120 ps after a
# ckd edge of the old code, and once more half a period later. Each step has five periods, so its
# new code is steady before the next one lands.
landings_ps="120 182.5"
paths=2
clocks="v(ckd),v(ckdb),v(cke),v(ckeb)"
slot_periods=5
jump_periods=4
boundary_deck=$SIGNOFF_DIR/pi_boundary.sp
boundary_log=$SIGNOFF_DIR/pi_boundary.log
boundary_waves=$SIGNOFF_DIR/pi_boundary.txt
boundary_schedule=$SIGNOFF_DIR/pi_boundary.codes
changes=$SIGNOFF_DIR/pi_boundary.changes
awk -v start="$start_ps" -v period="$period_ps" -v landings="$landings_ps" -v slot="$slot_periods" -v jump="$jump_periods" \
    -v schedule="$boundary_schedule" -v changes="$changes" '
  function wrap(x) { x = x % period; return x < 0 ? x + period : x }
  !/^#/ { ckd[$1] = $2 }
  END {
    # the table times ckd from the reference crossing, 12.5 ps into each period
    count = split(landings, landing, " ")
    code = 31; t = start
    print 0, code > schedule
    for (b = 32; b <= 128; b += 32) {
      upper = b % 128; lower = b - 1
      if (code != lower) { print t, lower > schedule; code = lower; t += jump * period }
      for (j = 1; j <= count; j++)
        for (direction = 0; direction < 2; direction++) {
          target = direction == 0 ? upper : lower
          change = t + wrap(12.5 + ckd[code] + landing[j] - t)
          printf "%.1f %d\n", change, target > schedule
          printf "%.1f\n", change > changes
          code = target; t += slot * period
        }
    }
    print t > (schedule ".end")
  }' "$table_dir/pi.txt"
boundary_end_ps=$(cat "$boundary_schedule.end")

start_state pi_boundary "$boundary_schedule"
{
  deck_head "pi quadrant boundary steps"
  deck_paths "$boundary_schedule"
  deck_loads
  echo ".include pi_boundary.ic"
  cat <<DECK

.options maxstep=1p
.save ${clocks//,/ }
.tran 1p ${boundary_end_ps}p uic
.control
run
let boundary_end_ps = 1e12 * time[length(time) - 1]
print boundary_end_ps
option numdgt=12
set wr_singlescale
set wr_vecnames
wrdata pi_boundary.txt ${clocks//,/ }
.endc
.end
DECK
} > "$boundary_deck"
rm -f "$boundary_waves"
run_ngspice "$boundary_deck" "$boundary_log"
reached=$(sed -n 's/^boundary_end_ps = //p' "$boundary_log")
[[ -n $reached ]] && awk -v r="$reached" -v e="$boundary_end_ps" 'BEGIN { exit !(r >= e - 0.5) }' \
  || { echo "transient stopped at '${reached:-nothing}' of $boundary_end_ps ps (see $boundary_log)" >&2; exit 1; }

# The divider is shown to toggle at 10 GHz at ss, so a high or low time under 50 ps is flagged.
"$meas_pi" --wave "$boundary_waves" --outputs "$clocks" --vth "$vth" --period-ps "$period_ps" \
  --changes "$changes" --divider-half-ps 50
awk -v ticks="$ticks" -v used=$(( $(awk '{print $16 + $17}' /proc/$$/stat) - cpu_end )) \
  'BEGIN { printf "boundary_cpu_s = %.1f\n", used / ticks }'
