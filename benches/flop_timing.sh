#!/usr/bin/env bash
set -euo pipefail
shopt -s inherit_errexit
usage="usage: benches/flop_timing.sh CORNER, with WL, FLOP_KINDS (rank1 select capture retimer latch), FLOP_SWEEPS (setup hold), RANK1_CELL, CAPTURE_CELL, RETIMER_CELL and LATCH_CELL from the environment
       benches/flop_timing.sh --points KIND SWEEP DIRECTION COPIES VDD LOG"
root=$(cd "$(dirname "$0")/.." && pwd)
export ROOT=$root
source "$root/scripts/corner.sh"

# With --points, only the points of one direction are read from a finished deck's log.
if [[ ${1:-} == --points ]]; then
  (( $# == 7 )) || { echo "$usage" >&2; exit 2; }
  report=("${@:2}")
  set -- tt
fi
corner=${1:?$usage}
corner_values "$corner" > /dev/null
kinds=${FLOP_KINDS:-rank1 select capture retimer latch}
sweeps=${FLOP_SWEEPS:-setup hold}
rank1_cell=${RANK1_CELL:-dff_mux}
capture_cell=${CAPTURE_CELL:-dff}
retimer_cell=${RETIMER_CELL:-dff_rt}
jobs=${FLOP_JOBS:-${BLOCK_JOBS:-2}}
dir=${SIGNOFF_DIR:-$root/build/flop_timing/$corner-wl$WL}
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
setup_corner "$corner" "$dir"
write_spiceinit "$dir"

fail() { echo "flop_timing: $*" >&2; exit 1; }

# The latch is a cell once the retimer has one, and until then the retimer's own devices.
if [[ -z ${LATCH_CELL:-} ]]; then
  if grep -qi '^\.subckt latch_rt ' "$SIGNOFF_NETLIST"; then LATCH_CELL=latch_rt; else LATCH_CELL=retimer_latch; fi
fi
latch_cell=$LATCH_CELL

make -s --no-print-directory -C "$root/meas" tools >&2
pushout=$root/build/bin/meas_pushout

# TIMING
# The supply ramps up in 5 ps and every measure starts at settle_ps. The clock sources cross half
# supply at 40, 165 and 290 ps. The first edge loads the old value
# and the second one is measured. q is read 100 ps after the measured edge reaches the flop, ahead
# of the next one. The latch closes 62.5 ps after the rising edge.
edge_ps=165
step_ps=${FLOP_STEP_PS:-0.5}
settle_ps=20
read_after_ps=100
half=$(awk -v vdd="$SIGNOFF_VDD" 'BEGIN { print vdd / 2 }')

# Offsets are set at the sources, on a coarse grid first and then on a fine one about each
# push-out, and measured at the pins. The data reaches its pin 20 to 40 ps after its source against
# about 25 ps for the clock, so the source grids are shifted by that much. The hold pulse starts
# hold_lead_ps before the edge at the source, clear of both edges' windows.
coarse_step=8
fine_step=2
setup_offsets=$(seq -s ' ' 112 -$coarse_step 16)
hold_offsets=$(seq -s ' ' 24 -$coarse_step -40)
# Only the retimer flop sets up early. The slice flops' inputs reach their pins with little delay.
late_setup_offsets=$(seq -s ' ' 72 -$coarse_step -24)
hold_lead_ps=100

# SHARED PARTS
# clock_driver is the slack bench's copy of the last two cml2cmos stages.
clock_driver() { sed -n '/^\.subckt clock_driver /,/^\.ends clock_driver/p' "$root/benches/dfe_slack.sp"; }

# The retimer's latch, taken from its netlist with the nets renamed to the latch_rt pins
retimer_latch() {
  echo ".subckt retimer_latch d ck ckb q vdd vss"
  awk '/^\.subckt retimer /{ inside = 1; next } inside && /^\.ends/ { exit }
    inside && /^(N|Cw_)le_/ { print }' "$root/netlists/retimer.sp" |
    sed -e 's/\be_even2\b/q/g' -e 's/\be_even\b/d/g' -e 's/\bck8b\b/ckb/g' -e 's/\bck8\b/ck/g'
  echo ".ends retimer_latch"
}

# Bench inverter behind a 50 ohm source, 2 fins, that shapes the source edge
bench_parts() {
  cat <<'PARTS'
.subckt source_inverter src out vdd vss nf=1
Rsrc src in {50*rfac}
Nn out in vss vss nmos_rvt l=20n nfin=2 nf={nf} adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Np out in vdd vdd pmos_rvt l=20n nfin=2 nf={nf} adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Cw_in in vss {0.15f*cfac*wl}
.ends source_inverter

* rank-1 flop output stage, 12 fins a side, as the data of the retimer sees it
.subckt rank1_output in out vdd vss
Nn out in vss vss nmos_slvt l=20n nfin=4 nf=3 adej=7.344e-15 asej=7.344e-15 pdej=5.68e-07 psej=5.68e-07
Np out in vdd vdd pmos_slvt l=20n nfin=4 nf=3 adej=7.344e-15 asej=7.344e-15 pdej=5.68e-07 psej=5.68e-07
.ends rank1_output

* slicer output stage, 8 fins a side, which drives a dff_mux input
.subckt slicer_output in out vdd vss
Nn out in vss vss nmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Np out in vdd vdd pmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
.ends slicer_output

* ck8 buffer for one pair of retimer flops: a 3-fin rvt input as in the retimer, then 8 lvt fins,
* about the share of the retimer's 48-fin last stage that two of its 27 flops get
.subckt retimer_clock src out vdd vss
Rsrc src in {50*rfac}
N1n mid in vss vss nmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
N1p mid in vdd vdd pmos_rvt l=20n nfin=3 adej=2.754e-15 asej=2.754e-15 pdej=2.3e-07 psej=2.3e-07
N2n out mid vss vss nmos_lvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
N2p out mid vdd vdd pmos_lvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Cw_in in vss {0.15f*cfac*wl}
Cw_mid mid vss {0.15f*cfac*wl}
Cw_out out vss {0.5f*cfac*wl}
.ends retimer_clock
PARTS
}

# pwl_source NAME SWEEP DIRECTION OFFSET EDGE: the data source of one copy. Every source is
# inverted twice on its way to the flop, so it moves with DIRECTION at the pin. Setup: the new value
# crosses OFFSET ps before the edge. Hold: the new value arrives hold_lead_ps before the edge and
# leaves OFFSET ps after it.
pwl_source() {
  local name=$1 sweep=$2 direction=$3 offset=$4 edge=$5
  if [[ $direction == rise ]]; then direction=fall; else direction=rise; fi
  awk -v name="$name" -v sweep="$sweep" -v dir="$direction" -v o="$offset" -v e="$edge" -v lead="$hold_lead_ps" 'BEGIN {
    old = dir == "rise" ? "{vdd}" : "0"; new = dir == "rise" ? "0" : "{vdd}"
    if (sweep == "setup")
      printf "V%s %s 0 PWL(0 %s %.4fp %s %.4fp %s)\n", name, name, old, e - o - 7.5, old, e - o + 7.5, new
    else
      printf "V%s %s 0 PWL(0 %s %.4fp %s %.4fp %s %.4fp %s %.4fp %s)\n", name, name, old, e - lead - 7.5, old, e - lead + 7.5, new,
        e + o - 7.5, new, e + o + 7.5, old
  }'
}

# COPIES
# copy KIND K PARAMETERS: one flop with its data driver and next-stage load, the parameters added to
# the flop's instance. Nets end in _K.
# The rank-1 data flop takes a slicer output on a over 5 um, with b low and its select high from
# another rank-1 flop that captures a high a on every edge. The select copies sweep the select
# behind a rank-1 output stage over 10 um with a high and b low, so q follows the select. The
# error and edge captures take a slicer output on d.
slicer_input() {
  local k=$1
  echo "Xsrc_$k src_$k in_$k vdd 0 source_inverter"
  echo "Xout_$k in_$k d_$k vdd 0 slicer_output"
  echo "Cw_in_$k in_$k 0 {0.15f*cfac*wl}"
  echo "Cw_d_$k d_$k 0 {max(1f, 0.2f*5)*cfac*wl}"
}
copy_rank1() {
  local k=$1 params=${2:-}
  slicer_input "$k"
  # b holds the old value, so the first edge loads it before the select has settled high.
  echo "Xhold_$k vdd 0 vdd clk_$((k / 2)) sel_$k vdd 0 $rank1_cell"
  echo "Cw_sel_$k sel_$k 0 {2f*cfac*wl}"
  echo "Xff_$k d_$k $([[ $((k % 2)) == 1 ]] && echo vdd || echo 0) sel_$k clk_$((k / 2)) q_$k vdd 0 $rank1_cell $params"
  rank1_load "$k"
}
copy_select() {
  local k=$1 params=${2:-}
  echo "Xsrc_$k src_$k in_$k vdd 0 source_inverter"
  echo "Xout_$k in_$k d_$k vdd 0 rank1_output"
  echo "Cw_in_$k in_$k 0 {0.15f*cfac*wl}"
  echo "Cw_d_$k d_$k 0 {2f*cfac*wl}"
  echo "Xff_$k vdd 0 d_$k clk_$((k / 2)) q_$k vdd 0 $rank1_cell $params"
  rank1_load "$k"
}
copy_capture() {
  local k=$1 params=${2:-}
  slicer_input "$k"
  echo "Xff_$k d_$k clk_$((k / 2)) q_$k vdd 0 $capture_cell $params"
  echo "Cw_q_$k q_$k 0 {2f*cfac*wl}"
  echo "Xret_$k q_$k 0 vdd r_$k vdd 0 $retimer_cell"
  echo "Cw_r_$k r_$k 0 {0.15f*cfac*wl}"
}

# rank1_load K: q drives the other slice's select, whose flop has its master open, and a retimer
# flop with its master open
rank1_load() {
  local k=$1
  echo "Cw_q_$k q_$k 0 {2f*cfac*wl}"
  echo "Xsel_$k 0 vdd q_$k 0 y_$k vdd 0 $rank1_cell"
  echo "Cw_y_$k y_$k 0 {0.15f*cfac*wl}"
  echo "Xret_$k q_$k 0 vdd r_$k vdd 0 $retimer_cell"
  echo "Cw_r_$k r_$k 0 {0.15f*cfac*wl}"
}

# The retimer's flop and latch both take a rank-1 output on d and drive the next retimer flop.
retimer_copy() {
  local k=$1 cell=$2 params=${3:-}
  echo "Xsrc_$k src_$k a_$k vdd 0 source_inverter"
  echo "Xout_$k a_$k d_$k vdd 0 rank1_output"
  echo "Cw_a_$k a_$k 0 {0.15f*cfac*wl}"
  echo "Cw_d_$k d_$k 0 {max(1f, 0.2f*10)*cfac*wl}"
  echo "Xff_$k d_$k clk_$((k / 2)) clkb_$((k / 2)) q_$k vdd 0 $cell $params"
  echo "Cw_q_$k q_$k 0 {max(1f, 0.2f*10)*cfac*wl}"
  echo "Xnext_$k q_$k 0 vdd r_$k vdd 0 $retimer_cell"
  echo "Cw_r_$k r_$k 0 {0.15f*cfac*wl}"
}
copy_retimer() { retimer_copy "$1" "$retimer_cell" "${2:-}"; }
copy_latch() { retimer_copy "$1" "$latch_cell" "${2:-}"; }

# clocks KIND PAIR: the clock of one pair of copies. The slice clock also carries an edge slicer,
# as ckeb and cke do in the slices. The retimer cells take ck and ckb from two equal buffers on
# complementary sources.
in_slice() { [[ $1 == rank1 || $1 == select || $1 == capture ]]; }
clocks() {
  local kind=$1 pair=$2
  if in_slice "$kind"; then
    echo "Xdrv_$pair ck_src clk_$pair vdd 0 clock_driver"
    echo "Xedge_$pair cmp cmn cm cm clk_$pair eq_$pair eqb_$pair vdd 0 slicer"
    echo "Cw_eq_$pair eq_$pair 0 {0.15f*cfac*wl}"
    echo "Cw_eqb_$pair eqb_$pair 0 {0.15f*cfac*wl}"
  else
    echo "Xck_$pair ck_src clk_$pair vdd 0 retimer_clock"
    echo "Xckb_$pair ckb_src clkb_$pair vdd 0 retimer_clock"
  fi
}

# DECK
# Each pair of copies shares one clock, one with rising and one with falling data. An entry of
# OFFSETS is one offset for both, or RISE:FALL:PARAMETERS with the flop's instance parameters
# separated by commas.
# write_deck KIND SWEEP OFFSETS DECK
write_deck() {
  local kind=$1 sweep=$2 deck=$4 pair=0 k entry offset direction edge=$edge_ps edge_name="RISE=2" end
  local rise_offset fall_offset params
  end=$(end_of "$kind")
  local -a offsets
  read -ra offsets <<<"$3"
  # The latch closes on the falling ck, 62.5 ps after the rising edge at the source.
  if [[ $kind == latch ]]; then edge=$(awk -v e="$edge_ps" 'BEGIN { print e + 62.5 }'); edge_name="FALL=2"; fi
  {
    echo "$kind $sweep sweep"
    deck_prologue
    copies_supply
    cat <<'DECK'
Vck ck_src 0 PULSE(0 {vdd} 30p 20p 20p 42.5p 125p)
Vckb ckb_src 0 PULSE({vdd} 0 30p 20p 20p 42.5p 125p)
DECK
    in_slice "$kind" && clock_driver
    [[ $kind == latch && $latch_cell == retimer_latch ]] && retimer_latch
    bench_parts
    for entry in "${offsets[@]}"; do
      IFS=: read -r rise_offset fall_offset params <<<"$entry"
      echo
      clocks "$kind" "$pair"
      for direction in rise fall; do
        if [[ $direction == fall ]]; then k=$((2 * pair + 1)) offset=${fall_offset:-$rise_offset}; else k=$((2 * pair)) offset=$rise_offset; fi
        pwl_source "src_$k" "$sweep" "$direction" "$offset" "$edge"
        "copy_$kind" "$k" "${params//,/ }"
      done
      pair=$((pair + 1))
    done
    echo
    echo ".control"
    echo "tran ${step_ps}p ${end}p 0 ${step_ps}p uic"
    # The data crosses once after its start from rest for setup and twice for hold, so the last
    # crossing of the right direction is the measured one.
    for ((k = 0; k < 2 * ${#offsets[@]}; k++)); do
      local crossing=RISE=LAST
      [[ $sweep == setup && $((k % 2)) == 1 || $sweep == hold && $((k % 2)) == 0 ]] && crossing=FALL=LAST
      echo "let edge_$k = -1"
      echo "let data_$k = -1"
      echo "let move_$k = -1"
      echo "meas tran edge_$k WHEN v(clk_$((k / 2)))=\$&half TD=${settle_ps}p $edge_name"
      echo "meas tran data_$k WHEN v(d_$k)=\$&half TD=${settle_ps}p $crossing"
      if (( k % 2 == 0 )); then
        echo "meas tran move_$k WHEN v(q_$k)=\$&half RISE=LAST"
      else
        echo "meas tran move_$k WHEN v(q_$k)=\$&half FALL=LAST"
      fi
      echo "let read_at_$k = edge_$k + ${read_after_ps}e-12"
      echo "let before_at_$k = edge_$k - 5e-12"
      echo "let last_$k = -1000"
      echo "let old_$k = -1000"
      echo "meas tran last_$k FIND v(q_$k) AT=\$&read_at_$k"
      echo "meas tran old_$k FIND v(q_$k) AT=\$&before_at_$k"
      echo "echo \"copy $k \$&edge_$k \$&data_$k \$&move_$k \$&old_$k \$&last_$k\""
    done
    echo "let end_ps = 1e12*time[length(time)-1]"
    echo "echo \"end_ps = \$&end_ps\""
    echo ".endc"
    echo ".end"
  } > "$deck"
}

# POINTS
# points KIND SWEEP OFFSETS LOG DIRECTION: the meas_pushout file of one direction. The offset is
# measured at the pins, and a copy that did not end at the new value has no clock-to-q. The latch
# has no clock-to-q about its closing edge, so its data to q stands in.
points() {
  local kind=$1 sweep=$2 offsets=$3 log=$4 direction=$5
  awk -v kind="$kind" -v sweep="$sweep" -v want="$direction" -v vdd="$SIGNOFF_VDD" -v count="$(wc -w <<<"$offsets")" \
    -v number='^-?[0-9.]+([eE][-+]?[0-9]+)?$' '
    $1 == "copy" && NF == 7 {
      k = $2
      for (i = 3; i <= 7; i++) if ($i !~ number) { print "garbled line: " $0 > "/dev/stderr"; bad = 1; exit }
      seen[k] = 1
      if ((k % 2 == 0) != (want == "rise")) next
      edge = $3; data = $4; move = $5; old = $6; last = $7
      if (edge < 0 || data < 0 || old < -100 || last < -100) { print "copy " k " missed a measure" > "/dev/stderr"; bad = 1; exit }
      rising = k % 2 == 0
      # old value before the edge: the hold copies have already loaded the pulse into the master,
      # which the latch passes while it is open
      if (kind != "latch" && (rising ? old > vdd / 2 : old < vdd / 2)) { print "copy " k " lost its old value" > "/dev/stderr"; bad = 1; exit }
      offset = sweep == "setup" ? edge - data : data - edge
      taken = rising ? last > vdd / 2 : last < vdd / 2
      if (!taken || move < 0) printf "%.4f none\n", 1e12 * offset
      else printf "%.4f %.4f\n", 1e12 * offset, 1e12 * (move - (kind == "latch" ? data : edge))
    }
    END { if (bad) exit 1; n = 0; for (k in seen) n++; if (n != 2 * count) { print "found " n " copies of " 2 * count > "/dev/stderr"; exit 1 } }' "$log"
}

if [[ -n ${report[*]:-} ]]; then
  SIGNOFF_VDD=${report[4]} points "${report[0]}" "${report[1]}" "$(seq -s ' ' "${report[3]}")" "${report[5]}" "${report[2]}"
  exit
fi

# SWEEPS
end_of() { if [[ $1 == latch ]]; then echo 370; else echo 300; fi; }

# simulate DECK LOG KIND: the measures of a copy that never moved fail by design, and every other
# ngspice error fails the deck
simulate() {
  local deck=$1 log=$2 end
  end=$(end_of "$3")
  (cd "$dir" && ngspice -b "$(basename "$deck")" > "$log" 2>&1) || { echo "flop_timing: ngspice failed on $deck" >&2; return 1; }
  if grep -v '^Error: measure ' "$log" | grep -qiE '^(error|.*fatal)|simulation interrupted|timestep too small|aborted|transient solution failed'; then
    echo "flop_timing: ngspice error in $deck (see $log)" >&2; return 1
  fi
  awk -v end="$end" '$1 == "end_ps" && $3 + 0 >= end - 0.01 { reached = 1 } END { exit !reached }' "$log" ||
    { echo "flop_timing: $deck stopped short (see $log)" >&2; return 1; }
}

# fine_offsets COARSE_OFFSETS POINTS PUSHOUT: source offsets on the fine grid inside the coarse
# step whose pin offsets bracket the push-out
fine_offsets() {
  paste -d ' ' <(tr ' ' '\n' <<<"$1") "$2" | awk -v p="$3" -v step="$fine_step" '
    { source[NR] = $1; pin[NR] = $2 }
    END {
      for (i = 1; i < NR; i++)
        if (pin[i] >= p && pin[i + 1] < p)
          for (o = source[i] - step; o > source[i + 1] + step / 2; o -= step) printf "%s ", o
    }'
}

# run_sweep KIND SWEEP: a coarse deck, then a fine one about both push-outs, and the push-out of
# both decks' copies together
run_sweep() {
  local kind=$1 sweep=$2 coarse fine="" direction name=$1-$2 pushout_ps
  case $kind-$sweep in
    retimer-setup) coarse=$setup_offsets ;;
    *-setup) coarse=$late_setup_offsets ;;
    *-hold) coarse=$hold_offsets ;;
  esac
  write_deck "$kind" "$sweep" "$coarse" "$dir/$name-coarse.sp"
  simulate "$dir/$name-coarse.sp" "$dir/$name-coarse.log" "$kind" || return 1
  for direction in rise fall; do
    points "$kind" "$sweep" "$coarse" "$dir/$name-coarse.log" "$direction" > "$dir/$name-coarse-$direction.txt" ||
      { echo "flop_timing: unreadable $dir/$name-coarse.log" >&2; return 1; }
    pushout_ps=$("$pushout" --points "$dir/$name-coarse-$direction.txt" | awk '$1 == "pushout_ps" { print $3 }') ||
      { echo "flop_timing: no push-out in $dir/$name-coarse-$direction.txt" >&2; return 1; }
    fine+=$(fine_offsets "$coarse" <(cut -d ' ' -f 1 "$dir/$name-coarse-$direction.txt") "$pushout_ps")
  done
  fine=$(tr ' ' '\n' <<<"$fine" | awk 'NF' | sort -g -r -u | tr '\n' ' ')
  [[ -n $fine ]] || { echo "flop_timing: no fine offsets for $name" >&2; return 1; }
  write_deck "$kind" "$sweep" "$fine" "$dir/$name-fine.sp"
  simulate "$dir/$name-fine.sp" "$dir/$name-fine.log" "$kind" || return 1
  for direction in rise fall; do
    points "$kind" "$sweep" "$fine" "$dir/$name-fine.log" "$direction" > "$dir/$name-fine-$direction.txt" ||
      { echo "flop_timing: unreadable $dir/$name-fine.log" >&2; return 1; }
    cat "$dir/$name-coarse-$direction.txt" "$dir/$name-fine-$direction.txt" > "$dir/$name-$direction.txt"
    tr ' ' '\n' <<<"$coarse $fine" | awk 'NF' > "$dir/$name-$direction.sources"
    "$pushout" --points "$dir/$name-$direction.txt" > "$dir/$name-$direction.out" ||
      { echo "flop_timing: no push-out in $dir/$name-$direction.txt" >&2; return 1; }
  done
}

# SHIFTED PAIRS
# With FLOP_PAIRS, one deck of the first kind and sweep runs the pairs listed in that file, one a
# line as RISE_OFFSET FALL_OFFSET [PARAMETERS], and prints every copy as
# "pair P DIRECTION OFFSET_PS CLOCK_TO_Q_PS".
if [[ -n ${FLOP_PAIRS:-} ]]; then
  [[ -s $FLOP_PAIRS ]] || fail "no pairs in '$FLOP_PAIRS'"
  read -r kind _ <<<"$kinds"
  read -r sweep _ <<<"$sweeps"
  entries=$(awk 'NF { printf "%s:%s:%s ", $1, $2, $3 }' "$FLOP_PAIRS")
  write_deck "$kind" "$sweep" "$entries" "$dir/$kind-$sweep-pairs.sp"
  simulate "$dir/$kind-$sweep-pairs.sp" "$dir/$kind-$sweep-pairs.log" "$kind" || exit 1
  for direction in rise fall; do
    points "$kind" "$sweep" "$entries" "$dir/$kind-$sweep-pairs.log" "$direction" | awk -v d="$direction" '{ print "pair", NR - 1, d, $1, $2 }'
  done
  exit 0
fi

# The latch's hold about its closing edge has no clock-to-q to push out, so only its setup is swept.
cases=()
for kind in $kinds; do
  case $kind in rank1 | select | capture | retimer | latch) ;; *) fail "unknown flop kind $kind" ;; esac
  for sweep in $sweeps; do
    case $sweep in setup | hold) ;; *) fail "unknown sweep $sweep" ;; esac
    [[ $kind == latch && $sweep == hold ]] && continue
    cases+=("$kind-$sweep")
  done
done
(( ${#cases[@]} )) || fail "nothing to sweep"

running=0
pids=()
for item in "${cases[@]}"; do
  if (( running >= jobs )); then
    wait -n || fail "a sweep failed"
    running=$((running - 1))
  fi
  run_sweep "${item%-*}" "${item#*-}" &
  pids+=($!)
  running=$((running + 1))
done
for pid in "${pids[@]}"; do wait "$pid" || fail "a sweep failed"; done

# FIGURES
cell_of() { case $1 in rank1 | select) echo "$rank1_cell" ;; capture) echo "$capture_cell" ;; retimer) echo "$retimer_cell" ;; latch) echo "$latch_cell" ;; esac; }
value() {
  awk -v name="$1" '$1 == name && $2 == "=" && $3 ~ /^-?[0-9.]+$/ { found = $3 } END { if (found == "") exit 1; print found }' "$2" ||
    fail "no $1 in $2"
}
for item in "${cases[@]}"; do
  kind=${item%-*} sweep=${item#*-}
  for direction in rise fall; do
    out=$dir/$item-$direction.out
    printf '%s_%s_%s_ps = %s\n' "$kind" "$sweep" "$direction" "$(value pushout_ps "$out")"
    [[ $sweep == setup ]] && printf '%s_settled_%s_ps = %s\n' "$kind" "$direction" "$(value settled_ps "$out")"
  done
done
for kind in $kinds; do echo "$kind is $(cell_of "$kind")" >&2; done
