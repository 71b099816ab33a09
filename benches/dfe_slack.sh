#!/usr/bin/env bash
set -euo pipefail
shopt -s inherit_errexit
corner=${1:?usage: benches/dfe_slack.sh CORNER [--lane LANE_RUN_FOLDER], CORNER as in scripts/corner.sh}
lane=
if [[ ${2:-} == --lane ]]; then
  lane=$(cd "${3:?--lane needs the folder of a finished lane bench run}" && pwd)
  [[ -f $lane/lane.sp ]] || { echo "dfe_slack: no lane.sp in $lane" >&2; exit 1; }
fi
root=$(cd "$(dirname "$0")/.." && pwd)
export ROOT=$root
source "$root/scripts/corner.sh"
corner_values "$corner" > /dev/null
dir=${SIGNOFF_DIR:-$root/build/slack-$corner}
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)

fail() { echo "dfe_slack: $*" >&2; exit 1; }
number='^-?[0-9.]+([eE][-+]?[0-9]+)?$'

# value NAME LOG: the number echoed as "NAME = value", failing when it is missing
value() {
  awk -v name="$1" -v number="$number" '$1 == name && $2 == "=" && $3 ~ number { found = $3 } END { if (found == "") exit 1; print found + 0 }' "$2" ||
    fail "no $1 in $2"
}

# taken NAME LOG: 1 when the flop holds the new value at the end, 0 when it kept the old one
taken() {
  local q high
  q=$(value "$1_new" "$2")
  high=$(awk -v q="$q" -v vdd="$SIGNOFF_VDD" 'BEGIN { print (q > vdd / 2) }')
  if [[ $1 == rise ]]; then echo "$high"; else echo $((1 - high)); fi
}

make -s --no-print-directory -C "$root/meas" tools >&2

# SETUP TIMES
# Both data directions are searched together, one flop each, behind a dfe_mux as in the slice.
# The first clock edge loads the old value and the second one is searched. The clock carries
# the load of ckeb (two flops and an edge slicer). The retimer and demux flop (dff_rt) takes
# its ckb from a second driver on the inverted source.
setup_dir=$dir/setup
mkdir -p "$setup_dir"
setup_corner "$corner" "$setup_dir"
write_spiceinit "$setup_dir"
end_ps=340

# setup_deck FLOP NAME RISE_PS FALL_PS: data source edges centred at the given times
setup_deck() {
  local flop=$1
  shift
  local pins=clk
  [[ $flop == dff_rt ]] && pins="clk clkb"
  {
    echo "$flop setup search, $1"
    deck_prologue
    cat <<'DECK'
.param vcm={vdd-0.175*rfac}
.csparam half={vdd/2}
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}

* CLOCK
* rises at 100 and 225 ps at the source
Vck ck_src 0 PULSE(0 {vdd} 90p 20p 20p 42.5p 125p)
Xdrv ck_src clk vdd 0 clock_driver
Xedge cm cm cm cm clk edge_q edge_qb vdd 0 slicer
Cw_edge_q edge_q 0 {0.15f*cfac*wl}
Cw_edge_qb edge_qb 0 {0.15f*cfac*wl}
Vckb ckb_src 0 PULSE({vdd} 0 90p 20p 20p 42.5p 125p)
Xdrvb ckb_src clkb vdd 0 clock_driver
DECK
    sed -n '/^\.subckt clock_driver /,/^\.ends clock_driver/p' "$root/benches/dfe_slack.sp"
    cat <<DECK

* DATA
* The source is inverted once on its way to the mux.
Vrise rise_src 0 PWL(0 {vdd} $(awk -v t="$2" 'BEGIN { printf "%.4fp {vdd} %.4fp 0", t - 7.5, t + 7.5 }'))
Vfall fall_src 0 PWL(0 0 $(awk -v t="$3" 'BEGIN { printf "%.4fp 0 %.4fp {vdd}", t - 7.5, t + 7.5 }'))
DECK
    cat <<'DECK'
Rrise rise_src rise_in {50*rfac}
Rfall fall_src fall_in {50*rfac}
Nrise_n rise_a rise_in 0 0 nmos_rvt l=20n nfin=2 nf=1 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nrise_p rise_a rise_in vdd vdd pmos_rvt l=20n nfin=2 nf=1 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nfall_n fall_a fall_in 0 0 nmos_rvt l=20n nfin=2 nf=1 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nfall_p fall_a fall_in vdd vdd pmos_rvt l=20n nfin=2 nf=1 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Cw_rise_in rise_in 0 {0.15f*cfac*wl}
Cw_fall_in fall_in 0 {0.15f*cfac*wl}
Cw_rise_a rise_a 0 {1f*cfac*wl}
Cw_fall_a fall_a 0 {1f*cfac*wl}
Xmux_rise rise_a 0 vdd d_rise vdd 0 dfe_mux
Xmux_fall fall_a 0 vdd d_fall vdd 0 dfe_mux
Cw_d_rise d_rise 0 {2f*cfac*wl}
Cw_d_fall d_fall 0 {2f*cfac*wl}

* FLOPS AND RETIMER INPUTS
DECK
    cat <<DECK
Xff_rise d_rise $pins q_rise vdd 0 $flop
Xff_fall d_fall $pins q_fall vdd 0 $flop
DECK
    cat <<'DECK'
Cw_q_rise q_rise 0 {2f*cfac*wl}
Cw_q_fall q_fall 0 {2f*cfac*wl}
Xret_rise q_rise 0 ret_rise vdd 0 dff
Xret_fall q_fall 0 ret_fall vdd 0 dff
Cw_ret_rise ret_rise 0 {0.15f*cfac*wl}
Cw_ret_fall ret_fall 0 {0.15f*cfac*wl}
DECK
    cat <<DECK

.control
tran 0.25p ${end_ps}p 0 0.25p
meas tran clock_at WHEN v(clk)=\$&half RISE=2
meas tran rise_at WHEN v(d_rise)=\$&half RISE=1
meas tran fall_at WHEN v(d_fall)=\$&half FALL=1
meas tran rise_old FIND v(q_rise) AT=200p
meas tran fall_old FIND v(q_fall) AT=200p
meas tran rise_new FIND v(q_rise) AT=$((end_ps - 10))p
meas tran fall_new FIND v(q_fall) AT=$((end_ps - 10))p
let rise_setup_ps = 1e12*(clock_at - rise_at)
let fall_setup_ps = 1e12*(clock_at - fall_at)
let end_ps = 1e12*time[length(time)-1]
echo "rise_setup_ps = \$&rise_setup_ps"
echo "fall_setup_ps = \$&fall_setup_ps"
echo "rise_old = \$&rise_old"
echo "fall_old = \$&fall_old"
echo "rise_new = \$&rise_new"
echo "fall_new = \$&fall_new"
echo "end_ps = \$&end_ps"
.endc
.end
DECK
  } > "$setup_dir/$flop-$1.sp"
  run_ngspice "$setup_dir/$flop-$1.sp" "$setup_dir/$flop-$1.log"
  local log=$setup_dir/$flop-$1.log
  awk -v end="$end_ps" '$1 == "end_ps" && $3 + 0 >= end - 0.01 { reached = 1 } END { exit !reached }' "$log" ||
    fail "$flop $1 stopped short (see $log)"
  local rise_old fall_old
  rise_old=$(value rise_old "$log")
  fall_old=$(value fall_old "$log")
  awk -v r="$rise_old" -v f="$fall_old" -v vdd="$SIGNOFF_VDD" 'BEGIN { exit !(r < vdd / 2 && f > vdd / 2) }' ||
    fail "$flop $1: the first clock edge did not load the old value"
}

# setup_search FLOP: sets rise_setup and fall_setup. The clock reaches the flops near 250 ps.
# Data centred at 150 ps must be taken and data at 270 ps must not, then eight halvings of each
# window leave 0.5 ps.
setup_search() {
  local flop=$1 rise fall step log rise_mid fall_mid
  local rise_low=150 rise_high=270 fall_low=150 fall_high=270
  setup_deck "$flop" bound_early $rise_low $fall_low
  log=$setup_dir/$flop-bound_early.log
  rise=$(taken rise "$log")
  fall=$(taken fall "$log")
  [[ $rise == 1 && $fall == 1 ]] || fail "early data is not taken by $flop (see $log)"
  rise_setup=$(value rise_setup_ps "$log")
  fall_setup=$(value fall_setup_ps "$log")
  setup_deck "$flop" bound_late $rise_high $fall_high
  log=$setup_dir/$flop-bound_late.log
  rise=$(taken rise "$log")
  fall=$(taken fall "$log")
  [[ $rise == 0 && $fall == 0 ]] || fail "late data is still taken by $flop (see $log)"

  for step in $(seq 1 8); do
    rise_mid=$(awk -v a="$rise_low" -v b="$rise_high" 'BEGIN { printf "%.4f", (a + b) / 2 }')
    fall_mid=$(awk -v a="$fall_low" -v b="$fall_high" 'BEGIN { printf "%.4f", (a + b) / 2 }')
    setup_deck "$flop" step$step "$rise_mid" "$fall_mid"
    log=$setup_dir/$flop-step$step.log
    rise=$(taken rise "$log")
    fall=$(taken fall "$log")
    if [[ $rise == 1 ]]; then
      rise_low=$rise_mid
      rise_setup=$(value rise_setup_ps "$log")
    else
      rise_high=$rise_mid
    fi
    if [[ $fall == 1 ]]; then
      fall_low=$fall_mid
      fall_setup=$(value fall_setup_ps "$log")
    else
      fall_high=$fall_mid
    fi
  done
  rise_setup=$(awk -v t="$rise_setup" 'BEGIN { printf "%.2f", t }')
  fall_setup=$(awk -v t="$fall_setup" 'BEGIN { printf "%.2f", t }')
}

setup_search dff

# BOTH SLICES
# ngrun supplies the corner's models and cells, and the deck reaches the slice through $ROOT.
"$root/scripts/ngrun" "$corner" "$root/benches/dfe_slack.sp" "$dir" > /dev/null || fail "ngspice failed (see $dir/run.log)"
if grep -qiE '^(error|.*fatal)|simulation interrupted|timestep too small|aborted' "$dir/run.log"; then
  fail "ngspice error (see $dir/run.log)"
fi
[[ $(awk -v end=3100 '$1 == "end_ps" && $3 + 0 >= end - 0.01 { print "reached" }' "$dir/run.log") == reached ]] ||
  fail "the transient stopped short (see $dir/run.log)"

# Captures are counted from 600 ps, after four cycles of settling.
vth=$(awk -v vdd="$SIGNOFF_VDD" 'BEGIN { print vdd / 2 }')
"$root/build/bin/meas_slack" --wave "$dir/dfe_slack.txt" --vth "$vth" --setup-rise-ps "$rise_setup" --setup-fall-ps "$fall_setup" --from-ps 600 \
  --capture clock_eb,clock_e --data m_even,m_odd --a plus_even,plus_odd --b minus_even,minus_odd \
  --input-launch clock_d,clock_db --select data_odd,data_even --select-launch clock_e,clock_eb > "$dir/slack.txt" ||
  fail "meas_slack failed"
edges=$(value capture_edges "$dir/slack.txt")
(( edges >= 16 )) || fail "only $edges captures per flop after settling"

cat "$dir/slack.txt"
# The slack takes each data direction's own setup time; the larger one is the flop's figure.
awk -v r="$rise_setup" -v f="$fall_setup" 'BEGIN { printf "dff_setup_ps = %.2f\n", (r > f ? r : f) }'
printf 'dff_setup_rise_ps = %s\ndff_setup_fall_ps = %s\n' "$rise_setup" "$fall_setup"

# LANE CAPTURES
# With --lane, the deck of a finished lane bench run (its codes, cells and wire loads) runs again
# with the clock and data net of every capture in the slice, retimer and demux saved, and each
# capture gets its window and setup slack. Rank-1 flops take the dff setup above and every other
# capture the dff_rt setup, which also stands for the retimer's even edge latch (the same stage as
# the flop's master).
[[ -n $lane ]] || exit 0
dff_setup=$(awk -v r="$rise_setup" -v f="$fall_setup" 'BEGIN { print (r > f ? r : f) }')
setup_search dff_rt
rt_setup=$(awk -v r="$rise_setup" -v f="$fall_setup" 'BEGIN { print (r > f ? r : f) }')
printf 'dff_rt_setup_ps = %s\ndff_rt_setup_rise_ps = %s\ndff_rt_setup_fall_ps = %s\n' "$rt_setup" "$rise_setup" "$fall_setup"

labels=() clocks=() nets=() setups=()
capture() { labels+=("$1"); clocks+=("v(xlane.$2)"); nets+=("v($3)"); setups+=("$4"); }
for side in even odd; do
  if [[ $side == even ]]; then late=ckeb own=ckd; else late=cke own=ckdb; fi
  capture "${side}_data" $late "xlane.xfront.x$side.m" "$dff_setup"
  capture "${side}_err" $late "xlane.xfront.x$side.q_err" "$dff_setup"
  capture "${side}_edge" $own "xlane.xfront.x$side.q_edge" "$dff_setup"
done
capture retimer_d_even2 ck8 xlane.d_even "$rt_setup"
capture retimer_r_even2 ck8 xlane.r_even "$rt_setup"
capture retimer_e_even_latch ck8b xlane.e_even "$rt_setup"
capture retimer_d_even3 ck8 xlane.xretimer.d_even2 "$rt_setup"
capture retimer_r_even3 ck8 xlane.xretimer.r_even2 "$rt_setup"
capture retimer_e_even3 ck8 xlane.xretimer.e_even2 "$rt_setup"
for group in d r e; do capture "retimer_${group}_odd" ck8 "xlane.${group}_odd" "$rt_setup"; done
for group in d r e; do
  for side in even odd; do
    capture "demux_${group}_${side}_1" ck8 "xlane.rt_${group}_$side" "$rt_setup"
    capture "demux_${group}_${side}_2" ck8 "xlane.xdemux.${group}_${side}_1" "$rt_setup"
    capture "demux_${group}_${side}_3" ck8 "xlane.xdemux.${group}_${side}_2" "$rt_setup"
  done
done
# output i of each group takes stage 3, 2 or 1 or the retimer output, even and odd alternating
for name in data edge err; do
  case $name in data) group=d ;; edge) group=e ;; err) group=r ;; esac
  for i in 0 1 2 3 4 5 6 7; do
    side=$([[ $(( i % 2 )) == 0 ]] && echo even || echo odd)
    stage=$(( 3 - i / 2 ))
    if (( stage == 0 )); then source=xlane.rt_${group}_$side; else source=xlane.xdemux.${group}_${side}_$stage; fi
    capture "demux_$name$i" xdemux.ck2 "$source" "$rt_setup"
  done
done

saved=$(printf '%s\n' "${clocks[@]}" "${nets[@]}" | sort -u | tr '\n' ' ')
lane_dir=$dir/lane
mkdir -p "$lane_dir"
write_spiceinit "$lane_dir"
awk -v saved="$saved" '
  /^save / { if (!done++) print "save time " saved; next }
  /^wrdata / { print "wrdata captures.txt " saved; next }
  { print }' "$lane/lane.sp" > "$lane_dir/lane.sp"
run_ngspice "$lane_dir/lane.sp" "$lane_dir/lane.log" || fail "the lane deck failed (see $lane_dir/lane.log)"
end_ps=$(awk '$1 == "lane_end_ps" && $2 == "=" { print $3 }' "$lane_dir/lane.log")
tend_ps=$(awk '$1 == ".tran" { sub(/p$/, "", $3); print $3 }' "$lane_dir/lane.sp")
awk -v e="${end_ps:-0}" -v t="${tend_ps:-1}" 'BEGIN { exit !(e >= t - 1) }' || fail "the lane deck stopped short (see $lane_dir/lane.log)"

# Captures count from 4 ns, after the lane's start from rest.
join() { local IFS=,; echo "$*"; }
"$root/build/bin/meas_capture" --wave "$lane_dir/captures.txt" --vth "$vth" --from-ps 4000 --label "$(join "${labels[@]}")" \
  --capture "$(join "${clocks[@]}")" --data "$(join "${nets[@]}")" --setup-ps "$(join "${setups[@]}")" > "$dir/captures.txt" ||
  fail "meas_capture failed"
cat "$dir/captures.txt"
