# multiplied_subckt CELL NAME COUNT: CELL of $SIGNOFF_NETLIST as subcircuit NAME, COUNT copies side by
# side at the same nodes. Every device gets m=COUNT and every capacitor COUNT times its value.
# ngspice ignores m on a subcircuit call, so the copy is written out, and a cell with any other
# element is refused.
multiplied_subckt() {
  [[ $3 =~ ^[1-9][0-9]*$ ]] || { echo "multiplied_subckt: the count must be a positive integer, got '$3'" >&2; return 1; }
  awk -v cell="$1" -v name="$2" -v count="$3" '
    tolower($1) == ".subckt" && tolower($2) == cell { inside = 1; $2 = name; print; next }
    !inside { next }
    { sub(/[ \t]+\$.*/, "") }
    tolower($1) == ".ends" { print ".ends " name; done = 1; exit }
    /^[+*]/ || NF == 0 { print; next }
    /^[Nn]/ && !/[ \t]m=/ { print $0 " m=" count; next }
    /^[Cc]/ && NF == 4 && $4 ~ /^\{.*\}$/ { $4 = "{" count "*(" substr($4, 2, length($4) - 2) ")}"; print; next }
    { print "multiplied_subckt: cannot multiply this line of " cell ": " $0 > "/dev/stderr"; failed = 1; exit }
    END {
      if (failed) exit 1
      if (!done) { print "multiplied_subckt: no cell " cell " in the netlist" > "/dev/stderr"; exit 1 }
    }
  ' "$SIGNOFF_NETLIST"
}
