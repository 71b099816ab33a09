#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${SIGNOFF_CORNER:?signoff sets SIGNOFF_CORNER}

# Only the cases that the rows gate run here: the setup slack at ss with doubled wire loads and
# the hold slack at ff with nominal ones. make slack prints the rest.
case $corner in
  ss) WL=2 SLACK_SWEEPS=setup SLACK_MISMATCH=1 exec bash "$root/benches/dfe_slack.sh" ss ;;
  ff) WL=1 SLACK_SWEEPS=hold SLACK_MISMATCH=1 exec bash "$root/benches/dfe_slack.sh" ff ;;
  *)
    # No row is gated here, so only the cells under test are counted from the netlist.
    for cell in slicer dff_mux dff dff_rt; do
      awk -v cell="$cell" 'tolower($1) == ".subckt" && $2 == cell { inside = 1; next }
        inside && tolower($1) == ".ends" { inside = 0 } inside && /^[Nn]/ { count++ }
        END { if (!count) exit 1; printf "%s_devices = %d\n", cell, count }' "${SIGNOFF_NETLIST:?signoff sets SIGNOFF_NETLIST}" ||
        { echo "dfe_timing: no $cell in $SIGNOFF_NETLIST" >&2; exit 1; }
    done ;;
esac
