#!/usr/bin/env bash
set -euo pipefail

rtl="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(dirname "$rtl")"
out="${1:-$root/build/logic}"
mkdir -p "$out"

# benches
iverilog -g2012 -s mt_cal_tb -o "$out/mt_cal_tb.vvp" \
  "$rtl/bench/mt_cal_tb.sv" "$rtl/mt_cal.sv"
iverilog -g2012 -s mt_cal_reset_tb -o "$out/mt_cal_reset_tb.vvp" \
  "$rtl/bench/mt_cal_reset_tb.sv" "$rtl/mt_cal.sv"

# d_cosim model, with MT_CAL_TARGET overriding TARGET
target=()
if [[ -n "${MT_CAL_TARGET:-}" ]]; then
  if [[ ! "$MT_CAL_TARGET" =~ ^[0-9]+$ ]]; then
    echo "build.sh: MT_CAL_TARGET must be a whole number, not '$MT_CAL_TARGET'" >&2
    exit 2
  fi
  target=(-P "mt_cal.TARGET=$MT_CAL_TARGET")
fi
iverilog -g2012 -s mt_cal "${target[@]}" -o "$out/mt_cal.vvp" "$rtl/mt_cal.sv"
