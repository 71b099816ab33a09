#!/usr/bin/env bash
set -euo pipefail
shopt -s inherit_errexit
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SLACK_DIR:-$root/build/slack}
corners=(${SLACK_CORNERS:-tt ss ff})
loads=(${SLACK_LOADS:-1 2})
mkdir -p "$out"

fail() { echo "slack_table: $*" >&2; exit 1; }

# FLOP TIMING
# One run of the flop timing bench a corner and wire load, each with its sweeps side by side
for corner in "${corners[@]}"; do
  for wl in "${loads[@]}"; do
    echo "flop timing at $corner, wl $wl" >&2
    WL=$wl SIGNOFF_DIR=$out/flop-$corner-wl$wl bash "$root/benches/flop_timing.sh" "$corner" > "$out/flop-$corner-wl$wl.txt" ||
      fail "the flop timing bench failed at $corner with wl $wl"
  done
done

# figure FILE NAME: one printed figure, failing when it is missing
figure() {
  awk -v name="$2" '$1 == name && $2 == "=" && $3 ~ /^-?[0-9.]+$/ { found = $3 } END { if (found == "") exit 1; printf "%.1f", found }' "$1" ||
    fail "no $2 in $1"
}

echo "| flop | corner | wl | settled clock-to-q, rise, fall (ps) | setup, rise, fall (ps) | hold, rise, fall (ps) |"
echo "|---|---|---|---|---|---|"
for kind in rank1 select capture retimer latch; do
  for corner in "${corners[@]}"; do
    for wl in "${loads[@]}"; do
      file=$out/flop-$corner-wl$wl.txt
      hold="not swept"
      [[ $kind == latch ]] || hold="$(figure "$file" ${kind}_hold_rise_ps), $(figure "$file" ${kind}_hold_fall_ps)"
      echo "| $kind | $corner | $wl | $(figure "$file" ${kind}_settled_rise_ps), $(figure "$file" ${kind}_settled_fall_ps) |" \
        "$(figure "$file" ${kind}_setup_rise_ps), $(figure "$file" ${kind}_setup_fall_ps) | $hold |"
    done
  done
done

# DFE SLACK
# The setup slack at ss with doubled wire loads and the hold slack at ff with nominal ones, each
# less its mismatch allowance, as the dfe_timing bench gates them
echo
WL=2 SLACK_SWEEPS=setup SLACK_MISMATCH=1 SIGNOFF_DIR=$out/dfe-ss-wl2 bash "$root/benches/dfe_slack.sh" ss ||
  fail "the DFE slack bench failed at ss"
WL=1 SLACK_SWEEPS=hold SLACK_MISMATCH=1 SIGNOFF_DIR=$out/dfe-ff-wl1 bash "$root/benches/dfe_slack.sh" ff ||
  fail "the DFE slack bench failed at ff"
