#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
corner=$1 channel=$2 ppm=$3 seed=$4
source scripts/corner.sh
setup_corner "$corner" "$ROOT/build/model_run/$corner"
blocks=$SIGNOFF_DIR/blocks
bash benches/blocks.sh "$blocks"
build/bin/gopar_model --channel "channels/$channel.rlgc" --blocks "$blocks" \
  --rfac "$SIGNOFF_RFAC" --cfac "$SIGNOFF_CFAC" --t0-ps 100 --tck-ps 50 \
  --ppm "$ppm" --seed "$seed" --bits 720000 --trace "$SIGNOFF_DIR/trace_${channel}_${ppm}_${seed}.txt"
