#!/usr/bin/env bash
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/scripts/pi_cells.sh"
source "$root/tests/check.sh"
work=$root/build/test/pi_cells
rm -rf "$work"
mkdir -p "$work"

# merged NAME FIRSTS: the pi of cells/pi.sp merged by FIRSTS, into $work/NAME.sp
merged() {
  SIGNOFF_NETLIST=$root/cells/pi.sp pi_grouped_subckt "pi_$1" "$2" > "$work/$1.sp" 2> "$work/$1.err"
}
units() { awk '$1 ~ /^Xu/ { printf "%s%s:%s", n++ ? " " : "", $1, $NF }' "$work/$1.sp"; }
all_of() { local i out=""; for i in $(seq 0 31); do out+="${out:+ }$1"; done; echo "$out"; }

# GROUPS
check "every cell alone keeps 32 cells of one unit" \
  "merged alone '$(seq -s ' ' 0 31)' && [[ \$(units alone | wc -w) == 32 && \$(units alone) != *units=2* ]]"
check "one control line makes one cell of 32" "merged still '$(all_of 0)' && [[ \$(units still) == 'Xu0:units=32' ]]"
check "three groups as at a quadrant boundary" \
  "merged boundary '0 $(all_of 1 | cut -d' ' -f1-30) 31' && [[ \$(units boundary) == 'Xu0:units=1 Xu1:units=30 Xu31:units=1' ]]"
check "the core and the ports of pi stay" \
  "merged ports '$(all_of 0)' && grep -q '^Xcore ' '$work/ports.sp' && [[ \$(head -n 1 '$work/ports.sp') == \"\$(grep '^.subckt pi ' '$root/cells/pi.sp' | sed 's/ pi / pi_ports /')\" ]]"
check "first cells from control lines" "[[ \$(pi_firsts lo hi lo hi \$(all_of hi | cut -d' ' -f1-28)) == '0 1 0 $(all_of 1 | cut -d' ' -f1-29)' ]]"

# REFUSALS
check "a cell that merges into a later one fails" "! merged later '1 $(seq -s ' ' 1 31)'"
check "a cell that merges into a merged one fails" "! merged chain '0 0 1 $(seq -s ' ' 3 31)'"
check "31 cells fail" "! merged short '$(seq -s ' ' 0 30)'"
check "a netlist without pi fails" "! SIGNOFF_NETLIST=$root/cells/bias.sp pi_grouped_subckt pi_none '$(all_of 0)' > /dev/null 2>&1"
sed '/^Xu17 /d' "$root/cells/pi.sp" > "$work/pi_31.sp"
check "a pi with 31 weight cells fails" "! SIGNOFF_NETLIST=$work/pi_31.sp pi_grouped_subckt pi_31 '$(all_of 0)' > /dev/null 2>&1"
check "pi_firsts needs 32 lines" "! pi_firsts lo hi > /dev/null 2>&1"

# The PI bench merges a slicer that resolves the other way into the two that share its ports,
# which holds only while the slicer is its own mirror image.
mirror_devices() {
  awk -v mirror="$2" '
    BEGIN {
      split("inp:inn xs:xr setb:resetb set:reset q:qb refp:refn", pairs, " ")
      for (i in pairs) { split(pairs[i], side, ":"); swap[side[1]] = side[2]; swap[side[2]] = side[1] }
    }
    function node(n) { return mirror && (n in swap) ? swap[n] : n }
    tolower($1) == ".subckt" && $2 == "slicer" { inside = 1; next }
    inside && tolower($1) == ".ends" { exit }
    inside && /^N/ {
      d = node($2); g = node($3); s = node($4); rest = ""
      delete value
      for (i = 6; i <= NF; i++) {
        if ($i ~ /^delvtrand=/) continue
        rest = rest " " $i
        split($i, pair, "="); value[pair[1]] = pair[2]
      }
      if (d > s && value["adej"] == value["asej"] && value["pdej"] == value["psej"]) { t = d; d = s; s = t }
      print d, g, s, node($5), rest
    }
    inside && /^C/ { print node($2), node($3), $4 }
  ' "$1" | sort
}
check "the slicer is its own mirror image" \
  "[[ -n \$(mirror_devices '$root/cells/slicer.sp' 0) && \$(mirror_devices '$root/cells/slicer.sp' 0) == \$(mirror_devices '$root/cells/slicer.sp' 1) ]]"
sed 's/^\(Ninp .*nfin=4 nf=\)12/\114/' "$root/cells/slicer.sp" > "$work/slicer_lopsided.sp"
check "a slicer with a wider input device is not its mirror image" \
  "[[ \$(mirror_devices '$work/slicer_lopsided.sp' 0) != \$(mirror_devices '$work/slicer_lopsided.sp' 1) ]]"

echo "pi cells: $passed passed, $failed failed"
(( failed == 0 ))
