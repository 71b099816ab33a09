#!/usr/bin/env bash
set -euo pipefail
packages=(build-essential make gawk bc)
missing=()
for package in "${packages[@]}"; do
  dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if (( ${#missing[@]} )); then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -q
  apt-get install -y -q --no-install-recommends "${missing[@]}"
fi
for tool in ngspice verilator iverilog yosys openroad signoff; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[[ -d "${PDK_ROOT:-}/asap7" ]] || { echo "missing ASAP7 kit under PDK_ROOT" >&2; exit 1; }
