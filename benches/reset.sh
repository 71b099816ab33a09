#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/reset}
mkdir -p "$work"
work=$(cd "$work" && pwd)

make -C rtl --no-print-directory BUILD="$work" reset > "$work/reset.log" 2>&1 \
  || { cat "$work/reset.log" >&2; echo "the reset test did not run" >&2; exit 1; }

# Only a figure that the test printed is passed on.
figures=$(grep -E '^(unknown_outputs|outputs_checked) = [0-9]+$' "$work/reset.log" || true)
if [ "$(printf '%s\n' "$figures" | grep -c .)" -ne 2 ]; then
  cat "$work/reset.log" >&2
  echo "the reset test printed no figures" >&2
  exit 1
fi
grep '^unknown after release' "$work/reset.log" || true
printf '%s\n' "$figures"
