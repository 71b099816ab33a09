#!/usr/bin/env bash
set -euo pipefail
shopt -s inherit_errexit
usage="usage: benches/dfe_mismatch.sh CORNER setup|hold FLOP_DIR, FLOP_DIR holding the flop timing bench's rank1 and select sweeps, and for the hold its capture sweep"
corner=${1:?$usage}
mode=${2:?$usage}
flop_dir=$(cd "${3:?$usage}" && pwd)
[[ $mode == setup || $mode == hold ]] || { echo "$usage" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
export ROOT=$root
source "$root/scripts/corner.sh"
corner_values "$corner" > /dev/null
dir=${SIGNOFF_DIR:-$root/build/mismatch/$corner-wl$WL}
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
setup_corner "$corner" "$dir"
write_spiceinit "$dir"
rank1_cell=${RANK1_CELL:-dff_mux}
capture_cell=${CAPTURE_CELL:-dff}
jobs=${FLOP_JOBS:-${BLOCK_JOBS:-2}}
mismatch=$root/build/bin/meas_mismatch
pushout_tool=$root/build/bin/meas_pushout
make -s --no-print-directory -C "$root/meas" tools >&2

fail() { echo "dfe_mismatch: $*" >&2; exit 1; }

# Every device is shifted alone by shift_sigmas of its own sigma, 12 mV/sqrt(nfin*nf). Only
# differences between copies of one deck are taken, and the copies share their time points, so a
# 1 ps step serves.
shift_sigmas=3
end_ps=405
step_ps=1

# DEVICE TABLES
# devices CELL: instance parameter, sigma and shift (V) of every device of the cell
devices() {
  device_table "$1" | awk -v k="$shift_sigmas" '{ sigma = 0.012 / sqrt($2); printf "%s %.6e %.6e\n", $3, sigma, k * sigma }'
}
devices slicer > "$dir/slicer.devices" || fail "no slicer device table"
devices "$rank1_cell" > "$dir/flop.devices" || fail "no $rank1_cell device table"
devices "$capture_cell" > "$dir/capture.devices" || fail "no $capture_cell device table"
for table in slicer flop capture; do [[ -s $dir/$table.devices ]] || fail "no devices with a delvtrand parameter in the $table"; done

# copies: one line a copy, "CELL PARAMETER SIGMA SHIFT", the nominal copy first. A cell after the
# first gets its own nominal copy, with "-" for its parameter.
copies() {
  echo "nominal - 0 0"
  local cell
  for cell in "$@"; do
    [[ $cell == "$1" ]] || echo "$cell - 0 0"
    awk -v cell="$cell" '{ print cell, $1, $2, $3 }' "$dir/$cell.devices"
  done
}

# CLOCK AND INPUTS
# The clock sources cross half supply at 30, 155 and 280 ps, and the measures start at 15 ps. The
# first edge sets the old value, the second one a rising and the third one a falling output.
clock_source() {
  copies_supply
  cat <<'DECK'
Vck ck_src 0 PULSE(0 {vdd} 20p 20p 20p 42.5p 125p)
DECK
  sed -n '/^\.subckt clock_driver /,/^\.ends clock_driver/p' "$root/benches/dfe_slack.sp"
}

# param_of CELL PARAMETER SHIFT TARGET [DRAWS...]: the instance parameters of TARGET in one copy,
# its one shifted device, or a seed's draws given as TARGET:PARAMETER=VALUE,...
param_of() {
  local cell=$1 param=$2 amount=$3 target=$4 draw
  shift 4
  if [[ $cell == seed ]]; then
    for draw in "$@"; do [[ $draw == "$target:"* ]] && { draw=${draw#*:}; echo "${draw//,/ }"; }; done
    true
  else
    [[ $cell == "$target" && $param != - ]] && echo "$param=$amount" || true
  fi
}

# SLICER PATH
# Three copies share a clock driver, as the three slicers of a slice do, with the edge flop's clock
# pin. Each slicer drives the a input of a rank-1 flop whose master is open with its select high.
# yp - yn is -100, +100 and -100 mV at the three edges against +20 mV of h1.
slicer_deck() {
  local k=0 group cell param sigma shift
  {
    echo "slicer path with one device shifted a copy"
    deck_prologue
    clock_source
    cat <<'DECK'
Vyp yp_src 0 PWL(0 {vcm-50m} 82.5p {vcm-50m} 97.5p {vcm+50m} 207.5p {vcm+50m} 222.5p {vcm-50m})
Vyn yn_src 0 PWL(0 {vcm+50m} 82.5p {vcm+50m} 97.5p {vcm-50m} 207.5p {vcm-50m} 222.5p {vcm+50m})
Vh1p h1p_src 0 {vcm+10m}
Vh1n h1n_src 0 {vcm-10m}
DECK
    while read -r cell param sigma shift draws; do
      group=$((k / 3))
      if (( k % 3 == 0 )); then
        cat <<DECK

Xdrv_$group ck_src ck_$group vdd 0 clock_driver
Xedge_ff_$group 0 ck_$group eff_$group vdd 0 $capture_cell
Cw_eff_$group eff_$group 0 {0.15f*cfac*wl}
Rp_$group yp_src yp_$group {175*rfac}
Rn_$group yn_src yn_$group {175*rfac}
Cw_yp_$group yp_$group 0 {8f*cfac*wl}
Cw_yn_$group yn_$group 0 {8f*cfac*wl}
Rh1p_$group h1p_src h1p_$group {2.5k*rfac}
Rh1n_$group h1n_src h1n_$group {2.5k*rfac}
Cdec_h1p_$group h1p_$group 0 {100f*cfac}
Cdec_h1n_$group h1n_$group 0 {100f*cfac}
Cw_h1p_$group h1p_$group 0 {6f*cfac*wl}
Cw_h1n_$group h1n_$group 0 {6f*cfac*wl}
DECK
      fi
      cat <<DECK
Xs_$k yp_$group yn_$group h1p_$group h1n_$group ck_$group sq_$k sqb_$k vdd 0 slicer $(param_of "$cell" "$param" "$shift" slicer $draws)
Cw_sq_$k sq_$k 0 {max(1f, 0.2f*5)*cfac*wl}
Cw_sqb_$k sqb_$k 0 {0.15f*cfac*wl}
Xcap_$k sq_$k 0 vdd 0 r_$k vdd 0 $rank1_cell
Cw_r_$k r_$k 0 {0.15f*cfac*wl}
DECK
      measures "$k" "ck_$group" "sq_$k" "sq_$k" >> "$dir/slicer.control"
      k=$((k + 1))
    done < "$dir/slicer.copies"
    control "$dir/slicer.control"
  } > "$dir/slicer.sp"
}

# LOOP PATH
# Two copies share a clock driver and an edge slicer, as the rank-1 flops of a slice do. Each flop
# takes data on a that changes well ahead of its edges, and drives a retimer flop and the select
# of the other slice's rank-1 flop, whose master is open and whose inputs are held apart. The
# error and edge flops' copies drive a retimer flop alone, and give their safe clock-to-q.
loop_deck() {
  local k=0 pair cell param sigma shift
  {
    echo "loop path with one device shifted a copy"
    deck_prologue
    clock_source
    cat <<'DECK'
* The source is inverted once, so the flop's data rises at 50 ps and falls at 175 ps at the source.
Vdata data_src 0 PWL(0 {vdd} 42.5p {vdd} 57.5p 0 167.5p 0 182.5p {vdd})
.subckt source_inverter src out vdd vss
Rsrc src in {50*rfac}
Nn out in vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Np out in vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Cw_in in vss {0.15f*cfac*wl}
.ends source_inverter
DECK
    while read -r cell param sigma shift; do
      pair=$((k / 2))
      if (( k % 2 == 0 )); then
        cat <<DECK

Xdrv_$pair ck_src ck_$pair vdd 0 clock_driver
Xedge_$pair cmp cmn cm cm ck_$pair eq_$pair eqb_$pair vdd 0 slicer
Cw_eq_$pair eq_$pair 0 {0.15f*cfac*wl}
Cw_eqb_$pair eqb_$pair 0 {0.15f*cfac*wl}
DECK
      fi
      cat <<DECK
Xsrc_$k data_src d_$k vdd 0 source_inverter
Cw_d_$k d_$k 0 {max(1f, 0.2f*5)*cfac*wl}
Cw_q_$k q_$k 0 {2f*cfac*wl}
Xret_$k q_$k 0 vdd rt_$k vdd 0 dff_rt
Cw_rt_$k rt_$k 0 {0.15f*cfac*wl}
DECK
      if [[ $cell == capture ]]; then
        echo "Xff_$k d_$k ck_$pair q_$k vdd 0 $capture_cell $(param_of "$cell" "$param" "$shift" capture)"
      else
        cat <<DECK
Xff_$k d_$k 0 vdd ck_$pair q_$k vdd 0 $rank1_cell $(param_of "$cell" "$param" "$shift" flop)
Xcap_$k vdd 0 q_$k 0 r_$k vdd 0 $rank1_cell
Cw_r_$k r_$k 0 {0.15f*cfac*wl}
DECK
      fi
      measures "$k" "ck_$pair" "q_$k" "q_$k" >> "$dir/loop.control"
      k=$((k + 1))
    done < "$dir/loop.copies"
    control "$dir/loop.control"
  } > "$dir/loop.sp"
}

# measures K CLOCK FIRST SECOND: the second and third clock edges and the rising and falling
# crossings of the two nets along the path
measures() {
  local k=$1 name
  for name in e2 e3 first_rise first_fall second_rise second_fall; do echo "let ${name}_$k = -1"; done
  cat <<CONTROL
meas tran e2_$k WHEN v($2)=\$&half TD=15p RISE=2
meas tran e3_$k WHEN v($2)=\$&half TD=15p RISE=3
meas tran first_rise_$k WHEN v($3)=\$&half RISE=LAST
meas tran first_fall_$k WHEN v($3)=\$&half FALL=LAST
meas tran second_rise_$k WHEN v($4)=\$&half RISE=LAST
meas tran second_fall_$k WHEN v($4)=\$&half FALL=LAST
echo "copy $k \$&e2_$k \$&e3_$k \$&first_rise_$k \$&first_fall_$k \$&second_rise_$k \$&second_fall_$k"
CONTROL
}

control() {
  echo
  echo ".control"
  echo "tran ${step_ps}p ${end_ps}p 0 ${step_ps}p uic"
  cat "$1"
  echo "let end_ps = 1e12*time[length(time)-1]"
  echo "echo \"end_ps = \$&end_ps\""
  echo ".endc"
  echo ".end"
}

simulate() {
  local name=$1
  (cd "$dir" && ngspice -b "$name.sp" > "$name.log" 2>&1) || { echo "dfe_mismatch: ngspice failed on $name.sp" >&2; return 1; }
  if grep -qiE '^(error|.*fatal)|simulation interrupted|timestep too small|aborted|transient solution failed' "$dir/$name.log"; then
    echo "dfe_mismatch: ngspice error in $dir/$name.sp (see $name.log)" >&2; return 1
  fi
  awk -v end="$end_ps" '$1 == "end_ps" && $3 + 0 >= end - 0.01 { reached = 1 } END { exit !reached }' "$dir/$name.log" ||
    { echo "dfe_mismatch: $name.sp stopped short" >&2; return 1; }
}

# delays NAME COLUMN DIRECTION CELLS: "PARAMETER SIGMA SHIFT NOMINAL_PS SHIFTED_PS" for the copies of
# the given cells, the delay from the clock edge to the crossing in COLUMN (first or second).
# Rising crossings follow the second edge and falling ones the third, each within its cycle.
delays() {
  awk -v column="$2" -v dir="$3" -v cells=" $4 " -v number='^-?[0-9.]+([eE][-+]?[0-9]+)?$' '
    NR == FNR { cell[FNR - 1] = $1; param[FNR - 1] = $2; sigma[FNR - 1] = $3; shift[FNR - 1] = $4; copies = FNR; next }
    $1 == "copy" && NF == 8 {
      for (i = 3; i <= 8; i++) if ($i !~ number || $i < 0) { print "copy " $2 " missed a measure" > "/dev/stderr"; bad = 1; exit }
      edge = dir == "rise" ? $3 : $4
      t = column == "first" ? (dir == "rise" ? $5 : $6) : (dir == "rise" ? $7 : $8)
      if (t < edge || t > edge + 125e-12) { print "copy " $2 " moved outside its cycle" > "/dev/stderr"; bad = 1; exit }
      delay[$2] = 1e12 * (t - edge); seen++
    }
    END {
      if (bad) exit 1
      if (seen != copies) { print "found " seen " copies of " copies > "/dev/stderr"; exit 1 }
      for (k = 1; k < copies; k++) if (param[k] == "-") nominal[cell[k]] = delay[k]
      for (k = 1; k < copies; k++)
        if (param[k] != "-" && index(cells, " " cell[k] " "))
          printf "%s.%s %s %s %.4f %.4f\n", cell[k], param[k], sigma[k], shift[k], cell[k] in nominal ? nominal[cell[k]] : delay[0], delay[k]
    }' "$dir/$1.copies" "$dir/$1.log"
}

# CAPTURE FLOPS
# The flop timing bench runs each nominal capture at the source offsets on either side of its
# push-out, and every one of its devices shifted alone at the one on the safe side: the rank-1
# flop's a input for the slicer path and its select for the loop, and for the hold the error and
# edge flops' d as well. Where the nominal sweep misses its capture right past the push-out, no
# slope is there to turn a clock-to-q change into a move of the push-out, and the flop's devices
# count by their clock-to-q change at the last offset that still captures.
# bracket KIND DIRECTION: source offsets just on the safe side of the push-out and just past it,
# and whether the one past it was captured
bracket() {
  local name=$flop_dir/$1-$mode-$2
  local pushout
  pushout=$(awk '$1 == "pushout_ps" { print $3 }' "$name.out" 2>/dev/null)
  [[ -n $pushout ]] || fail "no push-out in $name.out"
  paste -d ' ' "$name.sources" "$name.txt" | awk -v p="$pushout" '
    NF != 3 { exit 1 }
    { source[NR] = $1; pin[NR] = $2; taken[NR] = $3 != "none" }
    taken[NR] && $2 >= p && (near == "" || $2 < near_pin) { near = $1; near_pin = $2 }
    $2 < p && (past == "" || $2 > past_pin) { past = $1; past_pin = $2; captured = taken[NR] }
    END {
      if (near == "" || past == "") exit 1
      # At a cliff the last capturing offset sits on the push-out, where a shifted device can miss
      # its capture, so the devices run one sweep point further out.
      if (!captured) {
        safer = ""
        for (i = 1; i <= NR; i++) if (taken[i] && pin[i] > near_pin && (safer == "" || pin[i] < safer_pin)) { safer = source[i]; safer_pin = pin[i] }
        if (safer == "") exit 1
        near = safer
      }
      print near, past, captured
    }' ||
    fail "no case on both sides of the $2 push-out in $name.txt"
}

# capture_pairs KIND TABLE: the pairs file of one capture, and its slope flags in KIND.sloped
capture_pairs() {
  local kind=$1 table=$2 rise fall
  rise=$(bracket "$kind" rise) || exit 1
  fall=$(bracket "$kind" fall) || exit 1
  read -r rise_near rise_past rise_sloped <<<"$rise"
  read -r fall_near fall_past fall_sloped <<<"$fall"
  echo "$rise_sloped $fall_sloped" > "$dir/$kind.sloped"
  {
    echo "$rise_near $fall_near"
    echo "$rise_past $fall_past"
    awk -v r="$rise_near" -v f="$fall_near" '{ printf "%s %s %s=%s\n", r, f, $1, $3 }' "$dir/$table.devices"
  } > "$dir/$kind.pairs"
}
kinds="rank1 select"
[[ $mode == hold ]] && kinds+=" capture"
for kind in $kinds; do
  if [[ $kind == capture ]]; then capture_pairs capture capture; else capture_pairs "$kind" flop; fi
done

# SEEDS
# With MISMATCH_SEEDS (a list of seed numbers), every slicer and rank-1 flop device is drawn at
# once for each seed instead, and the slicer path's setup slack is measured a seed: its arrival in
# the slicer deck and the capture flop's push-out setup from a sweep about the nominal one. This
# checks the allowance above and stays outside CI.
# draws SEED: CELL:PARAMETER=SHIFT,... for the slicer and flop, from the Park-Miller generator
# and Box-Muller as in slicer_mc.sh, with every device drawn from one stream
draws() {
  local cell
  for cell in slicer flop; do cat "$dir/$cell.devices"; done |
    awk -v seed="$1" -v cells="$(for cell in slicer flop; do printf '%s:%s ' "$cell" "$(wc -l < "$dir/$cell.devices")"; done)" '
      function uniform() { state = (16807 * state) % 2147483647; return state / 2147483647 }
      BEGIN { state = (seed * 7919 + 1) % 2147483647; for (k = 0; k < 8; k++) uniform()
        n = split(cells, part, " "); for (i = 1; i <= n; i++) { split(part[i], f, ":"); name[i] = f[1]; count[i] = f[2] }; c = 1; used = 0 }
      {
        while (used >= count[c]) { c++; used = 0; printf " " }
        if (used == 0) printf "%s:", name[c]; else printf ","
        printf "%s=%.4e", $1, $2 * sqrt(-2 * log(uniform())) * cos(6.283185307179586 * uniform()); used++
      }
      END { printf "\n" }'
}

if [[ -n ${MISMATCH_SEEDS:-} ]]; then
  [[ $mode == setup ]] || fail "the seed check covers the setup"
  {
    echo "nominal - 0 0"
    for seed in $MISMATCH_SEEDS; do echo "seed seed$seed 0 0 $(draws "$seed")"; done
  } > "$dir/slicer.copies"
  : > "$dir/slicer.control"
  slicer_deck

  # The capture flop runs at every source offset of the nominal sweep within 10 ps of either
  # push-out at the pins and at the safest one, nominal and with each seed's draws.
  offsets=$(for direction in rise fall; do
      name=$flop_dir/rank1-setup-$direction
      pushout=$(awk '$1 == "pushout_ps" { print $3 }' "$name.out")
      paste -d ' ' "$name.sources" "$name.txt" | awk -v p="$pushout" '$2 >= p - 10 && $2 <= p + 10 { print $1 }'
      sort -g "$name.sources" | tail -n 1
    done | sort -g -u | tr '\n' ' ')
  {
    for seed in nominal $MISMATCH_SEEDS; do
      params=-
      [[ $seed == nominal ]] || params=$(draws "$seed" | tr ' ' '\n' | sed -n 's/^flop://p')
      for offset in $offsets; do echo "$offset $offset $([[ $params == - ]] || echo "$params")"; done
    done
  } > "$dir/seeds.pairs"
  simulate slicer & slicer_pid=$!
  FLOP_PAIRS=$dir/seeds.pairs FLOP_KINDS=rank1 FLOP_SWEEPS=setup SIGNOFF_DIR=$dir/seeds \
    bash "$root/benches/flop_timing.sh" "$corner" > "$dir/seeds.txt" || fail "the seed flop deck failed"
  wait "$slicer_pid" || fail "the seed slicer deck failed"

  # setup and arrival a seed, then the slack's change against the nominal copy
  count=$(wc -w <<<"$offsets")
  for direction in rise fall; do
    k=0
    for seed in nominal $MISMATCH_SEEDS; do
      awk -v dir="$direction" -v low=$((k * count)) -v high=$(((k + 1) * count)) \
        '$1 == "pair" && $3 == dir && $2 >= low && $2 < high { print $4, $5 }' "$dir/seeds.txt" > "$dir/seed-$seed-$direction.txt"
      setup=$("$pushout_tool" --points "$dir/seed-$seed-$direction.txt" | awk '$1 == "pushout_ps" { print $3 }') ||
        fail "no push-out for seed $seed"
      arrival=$(delays slicer first "$direction" seed | awk -v name="seed.seed$seed" '$1 == name { print $5 - $4 }')
      [[ $seed == nominal ]] && arrival=0
      [[ -n $arrival && -n $setup ]] || fail "no figures for seed $seed"
      echo "$seed $direction $setup $arrival"
      k=$((k + 1))
    done
  done > "$dir/seeds.figures"
  awk '$1 == "nominal" { setup0[$2] = $3; next }
    { change = -$4 - ($3 - setup0[$2]); printf "seed%s_%s_slack_change_ps = %.3f\n", $1, $2, change
      sum[$2] += change * change; n[$2]++; if (change < 0 && -change > worst[$2]) worst[$2] = -change }
    END { for (d in n) printf "%s_rms_change_ps = %.3f\n%s_worst_loss_ps = %.3f\n", d, sqrt(sum[d] / n[d]), d, worst[d] + 0 }' "$dir/seeds.figures"
  exit 0
fi

# RUNS
copies slicer > "$dir/slicer.copies"
if [[ $mode == hold ]]; then copies flop capture; else copies flop; fi > "$dir/loop.copies"
: > "$dir/slicer.control"
: > "$dir/loop.control"
slicer_deck
loop_deck

# pairs_deck KIND: every shifted device of one capture in one flop timing deck
pairs_deck() {
  FLOP_STEP_PS=$step_ps FLOP_PAIRS=$dir/$1.pairs FLOP_KINDS=$1 FLOP_SWEEPS=$mode SIGNOFF_DIR=$dir/capture-$1 \
    bash "$root/benches/flop_timing.sh" "$corner" > "$dir/capture-$1.txt" || { echo "dfe_mismatch: the $1 capture deck failed" >&2; return 1; }
}
running=0
pids=()
for job in slicer loop $kinds; do
  if (( running >= jobs )); then
    wait -n || fail "a deck failed"
    running=$((running - 1))
  fi
  case $job in
    slicer | loop) simulate "$job" & ;;
    *) pairs_deck "$job" & ;;
  esac
  pids+=($!)
  running=$((running + 1))
done
for pid in "${pids[@]}"; do wait "$pid" || fail "a deck failed"; done

# FIGURES
# flop_shifts KIND TABLE DIRECTION SLOPED: one capture's lines for meas_mismatch, its safe
# clock-to-q taken from the loop deck's flops of the same cell, whose data is far from their
# edges. Without a slope they are delay lines of the clock-to-q at the safe side of the push-out.
flop_shifts() {
  local kind=$1 table=$2 direction=$3 sloped=$4
  delays loop first "$direction" "$table" > "$dir/safe-$table-$direction.txt" || return 1
  awk -v dir="$direction" -v sloped="$sloped" -v number='^-?[0-9.]+([eE][-+]?[0-9]+)?$' '
    NR == FNR { safe_nominal[FNR] = $4; safe[FNR] = $5; name[FNR] = $1; sigma[FNR] = $2; shift[FNR] = $3; devices = FNR; next }
    $1 == "pair" && $3 == dir {
      if ($5 !~ number && !($2 == 1 && !sloped)) { print "pair " $2 " missed its capture" > "/dev/stderr"; bad = 1; exit }
      clock_to_q[$2] = $5; offset[$2] = $4; seen++
    }
    END {
      if (bad || seen != devices + 2) { print "found " seen " capture copies of " devices + 2 > "/dev/stderr"; exit 1 }
      if (sloped) printf "%s %s\n%s %s\n", offset[0], clock_to_q[0], offset[1], clock_to_q[1] > slope_file
      for (k = 1; k <= devices; k++)
        if (sloped) printf "%s %s %s %s %s %s %s\n", name[k], sigma[k], shift[k], clock_to_q[0], clock_to_q[k + 1], safe_nominal[k], safe[k]
        else printf "%s %s %s %s %s\n", name[k], sigma[k], shift[k], clock_to_q[0], clock_to_q[k + 1]
    }' slope_file="$dir/slope-$kind-$direction.txt" "$dir/safe-$table-$direction.txt" "$dir/capture-$kind.txt"
}

# allowance DELAYS KIND DIRECTION SLOPED: 3 sigma of the path and its capture flop together
allowance() {
  local shifts=$dir/flop-$2-$3.txt
  local flop=(--flop "$shifts" --slope-points "$dir/slope-$2-$3.txt")
  [[ $4 == 1 ]] || flop=()
  "$mismatch" --delays "$1$([[ $4 == 1 ]] || echo ",$shifts")" "${flop[@]}" 2>> "$dir/mismatch.err" |
    awk '$1 == "allowance_ps" { print $3; found = 1 } END { exit !found }'
}

# The slicer path is the slicer's clock to q with the a input's setup or hold, the loop the rank-1
# flop's clock to q with the select's, and the error and edge path the slicer with the dff's.
for direction in rise fall; do
  delays slicer first "$direction" slicer > "$dir/slicer-$direction.txt" || fail "unreadable slicer path deck"
  delays loop first "$direction" flop > "$dir/loop-$direction.txt" || fail "unreadable loop path deck"
  for kind in $kinds; do
    read -r rise_sloped fall_sloped < "$dir/$kind.sloped"
    if [[ $direction == rise ]]; then sloped=$rise_sloped; else sloped=$fall_sloped; fi
    case $kind in
      rank1) path=slicer table=flop delays_file=$dir/slicer-$direction.txt ;;
      select) path=loop table=flop delays_file=$dir/loop-$direction.txt ;;
      capture) path=capture table=capture delays_file=$dir/slicer-$direction.txt ;;
    esac
    flop_shifts "$kind" "$table" "$direction" "$sloped" > "$dir/flop-$kind-$direction.txt" || fail "unreadable $kind capture deck"
    value=$(allowance "$delays_file" "$kind" "$direction" "$sloped") || fail "meas_mismatch failed on the $path path $direction"
    printf '%s_%s_allowance_ps = %s\n' "$path" "$direction" "$value"
    [[ $sloped == 1 ]] || echo "dfe_mismatch: no slope past the $direction $mode push-out of $kind, the flop counts by its clock-to-q" >&2
  done
done
