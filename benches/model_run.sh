#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/corner.sh

# --check stops after the arguments, and --tables and --acquire run one half each, so that make
# can build the model while the tables run.
step=all
case ${1:-} in
  --check | --tables | --acquire) step=${1#--}; shift ;;
esac
(( $# == 4 )) || { echo "usage: model_run.sh [--check | --tables | --acquire] CORNER CHANNEL PPM SEED" >&2; exit 2; }
corner=$1 channel=$2 ppm=$3 seed=$4

# ARGUMENTS
corner_values "$corner" > /dev/null || exit 2
[[ $channel =~ ^[a-z0-9_]+$ && -f channels/$channel.rlgc ]] \
  || { echo "unknown channel '$channel': valid channels are $(cd channels && ls *.rlgc | sed 's/\.rlgc$//' | xargs)" >&2; exit 2; }
[[ $ppm =~ ^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)$ ]] && awk -v p="$ppm" 'BEGIN { exit !(p >= -1000 && p <= 1000) }' \
  || { echo "PPM must be a decimal number from -1000 to 1000, got '$ppm'" >&2; exit 2; }
[[ $seed =~ ^[1-9][0-9]{0,17}$ ]] || { echo "SEED must be a positive integer (1, 2, 3, ...), got '$seed'" >&2; exit 2; }
[[ ${BLOCK_JOBS:-1} =~ ^[1-9][0-9]*$ ]] || { echo "BLOCK_JOBS must be a positive integer, got '$BLOCK_JOBS'" >&2; exit 2; }
[[ $step == check ]] && exit 0

setup_corner "$corner" "$ROOT/build/model_run/$corner"
blocks=$SIGNOFF_DIR/blocks
[[ $step == acquire ]] || bash benches/blocks.sh "$blocks"
[[ $step == tables ]] && exit 0

build/bin/gopar_model --channel "channels/$channel.rlgc" --blocks "$blocks" \
  --rfac "$SIGNOFF_RFAC" --cfac "$SIGNOFF_CFAC" --t0-ps 100 --tck-ps 50 \
  --ppm "$ppm" --seed "$seed" --bits 720000 --trace "$SIGNOFF_DIR/trace_${channel}_${ppm}_${seed}.txt"
