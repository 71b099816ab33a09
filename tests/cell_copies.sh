#!/usr/bin/env bash
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/scripts/corner.sh"
work=$root/build/test/cell_copies
rm -rf "$work"
mkdir -p "$work"
unset SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER
setup_corner tt "$work" || exit 1
source "$root/scripts/cell_copies.sh"
source "$root/tests/check.sh"

# copy CELL NAME COUNT [NETLIST]: into $work/NAME.sp
copy() {
  SIGNOFF_NETLIST=${4:-$SIGNOFF_NETLIST} multiplied_subckt "$1" "$2" "$3" > "$work/$2.sp" 2> "$work/$2.err"
}
devices() { awk '/^[Nn]/' "$1"; }

# COPIES
copy dff dff_three 3
check "every flop device gets m=3" \
  "[[ \$(devices '$work/dff_three.sp' | wc -l) == \$(awk '/^\.subckt dff /,/^\.ends/' '$root/cells/dff.sp' | devices /dev/stdin | wc -l) ]] && ! devices '$work/dff_three.sp' | grep -qv ' m=3\$'"
check "every flop capacitor is tripled" \
  "[[ \$(awk '/^Cw_s /' '$work/dff_three.sp') == 'Cw_s s vss {3*(0.15f*cfac*wl)}' ]]"
check "the ports and the end keep the cell's" \
  "[[ \$(head -n 1 '$work/dff_three.sp') == '.subckt dff_three d clk q vdd vss' && \$(tail -n 1 '$work/dff_three.sp') == '.ends dff_three' ]]"

# Four slicers at clk high and the cell of four draw the same supply and clock current.
copy slicer slicer_four 4
{
  echo "four slicers against slicer_four"
  deck_prologue
  cat "$work/slicer_four.sp"
  echo "Vdd vdd 0 {vdd}"
  echo "Vsingle vdd vdd_single 0"
  echo "Vfour vdd vdd_four 0"
  echo "Vck ck 0 {vdd}"
  echo "Vin in 0 {vdd-0.175}"
  echo "Vref ref 0 {vdd-0.170}"
  for i in 1 2 3 4; do echo "Xs$i in in ref ref ck q$i qb$i vdd_single 0 slicer"; done
  echo "Xf in in ref ref ck qf qbf vdd_four 0 slicer_four"
  echo ".control"
  echo "op"
  echo "echo supply \$&i(vsingle) \$&i(vfour)"
  echo ".endc"
  echo ".end"
} > "$work/four.sp"
run_ngspice "$work/four.sp" "$work/four.log"
check "slicer_four draws what four slicers draw" \
  "awk '\$1 == \"supply\" && NF == 3 { d = \$2 - \$3; if (d < 0) d = -d; s = \$2 < 0 ? -\$2 : \$2; ok = s > 1e-5 && d < 1e-6 * s } END { exit !ok }' '$work/four.log'"

# REFUSALS
check "a cell that calls another cell fails" "! copy pi pi_two 2 '$root/cells/pi.sp'"
check "a device that has m already fails" "! copy pi_unit pi_unit_two 2 '$root/cells/pi.sp'"
check "a missing cell fails" "! copy nosuch nosuch_two 2"
check "zero copies fail" "! copy dff dff_none 0"
check "the missing cell is named" "grep -q 'no cell nosuch' '$work/nosuch_two.err'"

echo "cell copies: $passed passed, $failed failed"
(( failed == 0 ))
