#!/usr/bin/env bash
# pi_held against pi: the lane and S-curve decks run each PI as pi_held at its code, which must be
# the same circuit as pi with its 32 cells. One short transient of each at tt, at a code of every
# quadrant, compares the differential outputs; a deck that fails or a missing output fails.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/scripts/corner.sh"
work=$root/build/test/pi_held
rm -rf "$work"
mkdir -p "$work"
unset SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER
setup_corner tt "$work" || exit 1
source "$root/benches/stimulus.sh"
source "$root/tests/check.sh"

# deck CODE CELL OUT: the PI at CODE as CELL, with 5 fF per output, 6 periods from mid level
deck() {
  local levels on
  read -r -a levels <<<"$(pi_levels "$1")"
  on=$(( $1 & 31 )); (( ($1 >> 5) % 2 == 1 )) && on=$((32 - on))
  {
    echo "pi_held against pi, code $1, $2"
    deck_prologue
    echo "Vpi vdd 0 {vdd}"
    echo "Vhi hi 0 {vdd}"
    echo "Vlo lo 0 0"
    echo "Iref 0 iref 25u"
    echo "Xbias iref vtt nb_ctle nb_pi nb_c2c nb_dac vdd 0 bias"
    bench_clocks 12.5
    if [[ $2 == pi ]]; then
      echo "Xpi ck0 ck90 ck180 ck270 ${levels[*]} outp outn nb_pi vdd 0 pi"
    else
      pi_held_subckt
      echo "Xpi ck0 ck90 ck180 ck270 ${levels[*]} outp outn nb_pi vdd 0 pi_held on=$on"
    fi
    echo "Cp outp 0 5f"
    echo "Cn outn 0 5f"
    echo ".options method=gear reltol=1e-3 klu"
    echo ".tran 0.5p 750p 0 1p"
    echo ".control"
    echo "run"
    echo "linearize v(outp) v(outn)"
    echo "wrdata $3 v(outp)-v(outn)"
    echo ".endc"
    echo ".end"
  } > "$work/$3.sp"
  run_ngspice "$work/$3.sp" "$work/$3.log" > /dev/null 2>&1 && [[ -s $work/$3 ]]
}

# largest difference of two outputs, in mV
diff_mv() {
  paste "$work/$1" "$work/$2" | awk '
    NF != 4 || $1 != $3 { bad = 1; exit }
    { d = $2 - $4; if (d < 0) d = -d; if (d > m) m = d; n++ }
    END { if (bad || n < 100) exit 1; printf "%.4f", 1000 * m }'
}

for code in 5 45 83 120; do
  full=full_$code held=held_$code
  check "pi at code $code runs" "deck $code pi $full"
  check "pi_held at code $code runs" "deck $code held $held"
  d=$(diff_mv "$full" "$held") || d=""
  echo "code $code: largest output difference ${d:-none} mV"
  check "pi_held matches pi within 0.1 mV at code $code" "[[ -n '$d' ]] && awk -v d='$d' 'BEGIN { exit !(d < 0.1) }'"
done

# A held PI at another code than its controls must differ, or the comparison shows nothing.
check "pi_held at code 45 with the cells of code 40 differs" \
  "deck 40 pi full_40 && awk -v d=\"\$(diff_mv full_40 held_45)\" 'BEGIN { exit !(d > 5) }'"

echo "pi_held: $passed passed, $failed failed"
(( failed == 0 ))
