#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/corner.sh
setup_corner
out=${1:?usage: blocks.sh OUT}
mkdir -p "$out"
out=$(cd "$out" && pwd)
limit=${BLOCK_JOBS:-$(nproc)}
[[ $limit =~ ^[1-9][0-9]*$ ]] || { echo "BLOCK_JOBS must be a positive integer, got '$limit'" >&2; exit 1; }

tables=(ctle_b0.txt ctle_b1.txt ctle_b2.txt ctle_b3.txt ctle_dc_b0.txt ctle_dc_b1.txt ctle_dc_b2.txt ctle_dc_b3.txt
        ctle_low_b3.txt ctle_dc_low_b3.txt dac.txt noise.txt slicers.txt pi.txt)
parts=(aperture pi frontend offset)
for table in "${tables[@]}"; do rm -f "$out/$table"; done
for part in "${parts[@]}"; do rm -rf "${out:?}/$part" "$out/$part.log" "$out/$part.rc"; done

# PARTS
# Each part runs in a folder of its own, because every script rewrites its folder's .spiceinit
# and an ngspice run that starts meanwhile may read it empty.
part_aperture() {
  SIGNOFF_DIR=$out/aperture bash benches/slicer_aperture.sh "$out/aperture" aperture
}

part_offset() {
  SIGNOFF_DIR=$out/offset bash benches/slicer_aperture.sh "$out/offset" offset
}

# One path at every fourth code, the rest interpolated. The data and edge paths carry equal loads,
# so the edge columns are the data path's rows at code + 32. The pi bench sweeps all 128 codes.
part_pi() {
  PI_TABLE_ONLY=1 PI_CODE_STEP=${PI_CODE_STEP:-4} PI_TABLE_DIR=$out SIGNOFF_DIR=$out/pi bash benches/pi.sh
}

part_frontend() {
  SIGNOFF_DIR=$out/frontend bash benches/frontend_table.sh "$out"
}

# RUNS
# The longest parts start first. Each part is one chain of ngspice runs, so at most BLOCK_JOBS
# simulations run at once.
running=0
for part in "${parts[@]}"; do
  if (( running >= limit )); then
    wait -n || true
    running=$((running - 1))
  fi
  ( set +e; "part_$part" > "$out/$part.log" 2>&1; echo $? > "$out/$part.rc" ) &
  running=$((running + 1))
done
wait

failed=0
for part in "${parts[@]}"; do
  [[ $(cat "$out/$part.rc" 2>/dev/null) == 0 ]] || { echo "block table part $part failed (see $out/$part.log)" >&2; failed=1; }
done
(( failed == 0 )) || exit 1
cat "$out/aperture/slicers.txt" "$out/offset/slicers.txt" > "$out/slicers.txt"

for table in "${tables[@]}"; do
  [[ -s $out/$table ]] || { echo "block table $table missing in $out" >&2; exit 1; }
done
