# pi_grouped_subckt NAME FIRSTS: the pi cell of $SIGNOFF_NETLIST as subcircuit NAME, in which every
# weight cell i whose control is the same line as that of cell FIRSTS[i] merges into that cell as
# one cell with a multiplier (units, as in pi_held). The cells of a group sit at the same nodes, so
# it is the same circuit in fewer device evaluations. FIRSTS holds 32 cell numbers, and the ports
# stay those of pi.
pi_grouped_subckt() {
  local name=$1 firsts=$2
  awk -v name="$name" -v firsts="$firsts" '
    BEGIN {
      if (split(firsts, first, " ") != 32) { print "pi_grouped_subckt: 32 cells needed, got " firsts > "/dev/stderr"; exit 1 }
      for (i = 0; i < 32; i++) {
        f = first[i + 1]
        if (f !~ /^[0-9]+$/ || f > i || first[f + 1] != f) { print "pi_grouped_subckt: cell " i " cannot merge into " f > "/dev/stderr"; exit 1 }
        size[f]++
      }
    }
    tolower($1) == ".subckt" && $2 == "pi" { inside = 1; $2 = name; print; next }
    !inside { next }
    $1 ~ /^Xu[0-9]+$/ {
      cell = substr($1, 3) + 0
      if (NF != 8 || $2 != "w" cell || $8 != "pi_unit" || cell > 31 || seen[cell]++) { print "pi_grouped_subckt: unexpected weight cell line: " $0 > "/dev/stderr"; exit 1 }
      cells++
      if (cell in size) print $0 " units=" size[cell]
      next
    }
    { print }
    tolower($1) == ".ends" { done = 1; exit }
    END { if (!done || cells != 32) { print "pi_grouped_subckt: no pi cell with 32 weight cells in the netlist" > "/dev/stderr"; exit 1 } }
  ' "$SIGNOFF_NETLIST"
}

# pi_firsts LINE...: for 32 control lines of the weight cells, the first cell on the same line
pi_firsts() {
  (( $# == 32 )) || { echo "pi_firsts: 32 control lines needed, got $#" >&2; return 1; }
  printf '%s\n' "$@" | awk '!($1 in first) { first[$1] = NR - 1 } { printf "%s%d", (NR > 1 ? " " : ""), first[$1] } END { printf "\n" }'
}
