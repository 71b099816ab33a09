# Bench stimulus shared by the lane and S-curve decks, sourced after scripts/corner.sh
source "$ROOT/benches/lane_levels.sh"

# pwl_source NAME NODE FILE: a piecewise-linear source from a two-column file. It is a behavioural
# source, which sets no breakpoints: a PWL source sets one at every corner, two for each
# transition of each of the three streams, and each is followed by a few short steps. The solver
# then sees a corner only at the time points around it, at most 1 ps apart on a 15 ps edge, and
# the transmitter's 7.5 ps RC and the channel smooth what that cuts off.
pwl_source() {
  echo "B$1 $2 0 V = pwl(time,"
  awk '{ printf "+ %s%.6e, %.6f\n", (NR > 1 ? ", " : ""), $1, $2 }' "$3"
  echo "+ )"
}

# transmitter_files DIR BITS T0_PS: victim PRBS7 and two PRBS15 aggressors at 0.3 and 0.7 UI,
# with the victim's bits in DIR/victim_bits.txt
transmitter_files() {
  local dir=$1 bits=$2 t0_ps=$3 name prbs seed shift_ps side t0 extra
  while read -r name prbs seed shift_ps; do
    t0=$(awk -v t="$t0_ps" -v s="$shift_ps" 'BEGIN { print t + s }')
    for side in p n; do
      extra=()
      [[ $side == n ]] && extra+=(--invert)
      [[ $name == victim && $side == p ]] && extra+=(--bits-out "$dir/victim_bits.txt")
      "$ROOT/build/bin/tx_pwl" --prbs "$prbs" --seed "$seed" --bits "$bits" --ui-ps 62.5 --edge-ps 15 --t0-ps "$t0" \
        --high 0.4 --low -0.4 --out "$dir/${name}_$side.pwl" "${extra[@]}" > /dev/null
    done
  done <<'STREAMS'
victim 7 7f 0
aggressor1 15 1 18.75
aggressor2 15 5a5 43.75
STREAMS
}

# supplies: the lane supply, control levels and the bias reference
supplies() {
  echo "* SUPPLIES AND LEVELS"
  # The lane's supply node must not be named vdd: ngspice substitutes a parameter's value for a
  # node of the same name in a long subcircuit call, which left the lane unpowered.
  echo "Vlane vdd_lane 0 {vdd}"
  echo "Vhi hi 0 {vdd}"
  echo "Vlo lo 0 0"
  echo "Iref 0 iref 25u"
  echo "Rref iref 0 1meg"
  echo "Cref iref 0 10f"
}

# bench_clocks TCK_PS: ck0 to ck270 through 50 ohm, ck0's source crossing mid level at TCK_PS
bench_clocks() {
  local phase=0 ck delay
  echo "* BENCH CLOCKS"
  for ck in ck0 ck90 ck180 ck270; do
    delay=$(awk -v t="$1" -v p="$phase" 'BEGIN { d = t - 12.5 + p * 31.25; while (d < 0) d += 125; printf "%.3f", d }')
    echo "V$ck ${ck}_src 0 PULSE({vdd-0.4} {vdd} ${delay}p 25p 25p 37.5p 125p)"
    echo "R$ck ${ck}_src $ck 50"
    phase=$((phase + 1))
  done
}

# pi_held_subckt: the interpolator held at one code, for decks that never change it. The cells
# that share a code bit then sit at the same nodes, so the on cells (w0 upwards, on of them) and
# the off cells act as two cells with a multiplier: the same circuit in fewer device evaluations.
# It takes the same ports as pi (cells/pi.sp, whose core and cells it uses) and reads only w0 and
# w31; on must lie from 1 to 31, because a cell with a multiplier of 0 leaves its tail node
# floating. It is written into each deck that uses it, because a cell's netlist holds only what
# that cell reaches.
pi_held_subckt() {
  local ports="" i
  for i in $(seq 0 31); do ports+=" w$i"; done
  echo ".subckt pi_held ck0 ck90 ck180 ck270 s1 s0$ports outp outn nbias vdd vss on=16"
  echo "Xcore ck0 ck90 ck180 ck270 s1 s0 si sq outp outn vdd vss pi_core"
  echo "Xon w0 si sq nbias vdd vss pi_unit units={on}"
  echo "Xoff w31 si sq nbias vdd vss pi_unit units={32-on}"
  echo ".ends pi_held"
}

# held_front OUT CODE_DATA CODE_EDGE: netlists/rx_front.sp with each PI held at its code
# (pi_held), for decks that never change the codes, followed by pi_held itself. A code whose
# thermometer is all on or all off keeps the full pi.
held_front() {
  local out=$1 name code nq args=()
  for name in data edge; do
    if [[ $name == data ]]; then code=$2; else code=$3; fi
    (( code >= 0 && code <= 127 )) || { echo "PI code $code out of range" >&2; return 1; }
    nq=$((code & 31)); (( (code >> 5) % 2 == 1 )) && nq=$((32 - nq))
    args+=("$name" "$nq")
  done
  awk -v n1="${args[0]}" -v q1="${args[1]}" -v n2="${args[2]}" -v q2="${args[3]}" '
    function hold(line, q) { if (q > 0 && q < 32) { sub(/ pi$/, " pi_held on=" q, line) } return line }
    $1 == "Xpi_" n1 && $NF == "pi" { print hold($0, q1); found1++; next }
    $1 == "Xpi_" n2 && $NF == "pi" { print hold($0, q2); found2++; next }
    { print }
    END { if (found1 != 1 || found2 != 1) { print "held_front: no single PI instance line for each path" > "/dev/stderr"; exit 1 } }
  ' "$ROOT/netlists/rx_front.sp" > "$out"
  pi_held_subckt >> "$out"
}

# transmitters DIR CHANNEL: the three pairs from their files into the channel, ending at padp padn
transmitters() {
  local name side
  echo "* TRANSMITTERS: 50 ohm and 150 fF per side"
  for name in victim aggressor1 aggressor2; do
    for side in p n; do
      pwl_source "${name}_$side" "${name}_${side}_src" "$1/${name}_$side.pwl"
      echo "R${name}_$side ${name}_${side}_src ${name}_$side 50"
      echo "C${name}_$side ${name}_$side 0 150f"
    done
  done
  echo "Xchannel victim_p victim_n padp padn aggressor1_p aggressor1_n aggressor2_p aggressor2_n channel_$2"
}

# receiver_inputs DIR BITS T0_PS CODE_DATA CODE_EDGE H1 ERR_A ERR_B BOOST IC [FRONT]: the transmitter
# files, the initial conditions in IC and the control levels data_pi, edge_pi, b1 and b0
receiver_inputs() {
  local dir=$1
  transmitter_files "$dir" "$2" "$3"
  read -r -a data_pi <<<"$(pi_levels "$4")"
  read -r -a edge_pi <<<"$(pi_levels "$5")"
  b1=$(level $(($9 >> 1 & 1))) b0=$(level $(($9 & 1)))
  bash "$ROOT/benches/lane_ic.sh" "${10}" "$6" "$7" "$8" "$9" "$dir/ic" ${11:-}
}
