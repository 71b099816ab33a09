ROOT=${ROOT:-$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)}
WL=${WL:-1}

corner_values() {
  case "$1" in
    tt) echo "tt 0.70 25 1.00 1.00" ;;
    ss) echo "ss 0.665 110 1.15 1.10" ;;
    ff) echo "ff 0.735 -20 0.85 0.90" ;;

    # crossed corners, run outside signoff by scripts/crossed.sh
    ss_cold) echo "ss 0.665 -20 1.15 1.10" ;;
    ff_hot_low) echo "ff 0.665 110 0.85 0.90" ;;
    ss_rc_low) echo "ss 0.665 110 0.85 0.90" ;;
    ff_rc_high) echo "ff 0.735 -20 1.15 1.10" ;;
    *) echo "unknown corner '$1': valid corners are tt ss ff ss_cold ff_hot_low ss_rc_low ff_rc_high" >&2; return 1 ;;
  esac
}

# OSDI models and one thread for every ngspice run in a folder
write_spiceinit() {
  cat > "$1/.spiceinit" <<INIT
set num_threads=1
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
INIT
}

# Signoff sets SIGNOFF_HEADER and SIGNOFF_NETLIST but writes no .spiceinit. Outside signoff the
# same header and cell netlist are built here, so a bench runs the same way in both places.
setup_corner() {
  local corner=${1:-${SIGNOFF_CORNER:-tt}} dir=${2:-${SIGNOFF_DIR:-}}
  if [[ -z "${SIGNOFF_HEADER:-}" ]]; then
    local values process vdd temp rfac cfac model
    values=$(corner_values "$corner") || return 1
    read -r process vdd temp rfac cfac <<<"$values"
    [[ -n "$dir" ]] || dir="$ROOT/build/run/$corner"
    mkdir -p "$dir"
    model=$(tr a-z A-Z <<<"$process")
    cat > "$dir/header.spice" <<HEAD
* $corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_$model.pm
.option seed=1
.temp $temp
.param vdd=$vdd
.param rfac=$rfac
.param cfac=$cfac
HEAD
    cat "$ROOT"/cells/*.sp > "$dir/cells.spice"
    export SIGNOFF_CORNER=$corner SIGNOFF_PROCESS=$process SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp
    export SIGNOFF_RFAC=$rfac SIGNOFF_CFAC=$cfac SIGNOFF_DIR=$dir
    export SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/cells.spice
  fi
  mkdir -p "$SIGNOFF_DIR"
  write_spiceinit "$SIGNOFF_DIR"
}

# deck_prologue FILE: models, corner, wire-load factor and cells for a deck written by a script
deck_prologue() {
  printf '.include %s\n.param wl=%s\n.include %s\n' "$SIGNOFF_HEADER" "$WL" "$SIGNOFF_NETLIST"
}

# run_ngspice DECK LOG: fails on an ngspice error or a transient that stops short
run_ngspice() {
  local deck dir log
  deck=$(readlink -f "$1") log=$(readlink -f "$2")
  dir=$(dirname "$deck")
  [[ -f $dir/.spiceinit ]] || write_spiceinit "$dir"
  (cd "$dir" && ngspice -b "$(basename "$deck")" > "$log" 2>&1) || { echo "ngspice failed: $deck (see $log)" >&2; return 1; }
  if grep -qiE '^(error|.*fatal)|simulation interrupted|timestep too small|aborted|transient solution failed' "$log"; then
    echo "ngspice error in $deck (see $log)" >&2; return 1
  fi
}

# device_table CELL: name, fin count and threshold parameter of every device of a cell in
# $SIGNOFF_NETLIST, failing on a device without nfin or delvtrand
device_table() {
  awk -v cell="$1" '
    tolower($1) == ".subckt" && $2 == cell { inside = 1; next }
    inside && tolower($1) == ".ends" { exit }
    inside && /^[Nn]/ {
      nfin = 0; nf = 1; param = ""
      for (i = 2; i <= NF; i++) {
        if ($i ~ /^nfin=/) nfin = substr($i, 6)
        if ($i ~ /^nf=/) nf = substr($i, 4)
        if ($i ~ /^delvtrand=\{[a-z_0-9]+\}$/) param = substr($i, 12, length($i) - 12)
      }
      if (nfin == 0 || param == "") { print cell " device without nfin or delvtrand parameter: " $1 > "/dev/stderr"; exit 1 }
      print $1, nfin * nf, param
    }' "$SIGNOFF_NETLIST"
}

# copies_supply: supply and bias of a deck of many flop copies. The deck starts from rest with the
# supply ramped, because a deck of many copies at ff has no operating point: its static mux and
# slicer inputs leave stack nodes between two off devices. The edge slicers that load the clocks
# see 50 mV, because a slicer balanced exactly on its inputs also left it none.
copies_supply() {
  cat <<'DECK'
.param vcm={vdd-0.175*rfac}
.csparam half={vdd/2}
Vdd vdd 0 PWL(0 0 5p {vdd})
Vcm cm 0 {vcm}
Vcmp cmp 0 {vcm+25m}
Vcmn cmn 0 {vcm-25m}
DECK
}
