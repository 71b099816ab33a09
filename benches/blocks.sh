#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/corner.sh
setup_corner
out=${1:?usage: blocks.sh OUT}
mkdir -p "$out"

bash benches/frontend_table.sh "$out" > "$out/frontend_table.log" 2>&1 \
  || { echo "front-end tables failed (see $out/frontend_table.log)" >&2; exit 1; }
bash benches/slicer_aperture.sh "$out" > "$out/aperture.log" 2>&1 \
  || { echo "slicer aperture failed (see $out/aperture.log)" >&2; exit 1; }

# One path at every fourth code, the rest interpolated. The data and edge paths carry equal loads,
# so the edge columns are the data path's rows at code + 32. The pi bench sweeps both paths over
# all 128 codes.
PI_TABLE_ONLY=1 PI_CODE_STEP=${PI_CODE_STEP:-4} PI_TABLE_DIR=$out SIGNOFF_DIR=$out/pi bash benches/pi.sh > "$out/pi_table.log" 2>&1 \
  || { echo "PI table failed (see $out/pi_table.log)" >&2; exit 1; }

for table in ctle_b0.txt ctle_b1.txt ctle_b2.txt ctle_b3.txt ctle_dc_b0.txt ctle_dc_b1.txt ctle_dc_b2.txt ctle_dc_b3.txt \
  ctle_low_b3.txt ctle_dc_low_b3.txt dac.txt noise.txt slicers.txt pi.txt; do
  [[ -s $out/$table ]] || { echo "block table $table missing in $out" >&2; exit 1; }
done
