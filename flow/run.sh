#!/usr/bin/env bash
set -euo pipefail

flow="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(dirname "$flow")"
out="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$out"
out="$(cd "$out" && pwd)"

die() {
  echo "run.sh: $*" >&2
  exit 1
}

for tool in make yosys openroad; do
  command -v "$tool" > /dev/null || die "$tool is not installed"
done
[[ -f "${FLOW_HOME:-}/Makefile" ]] || die "FLOW_HOME does not hold OpenROAD-flow-scripts"
lib="${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib"
[[ -d "$lib" ]] || die "PDK_ROOT does not hold sky130_fd_sc_hd"

# stock flow, from synthesis to the final report
work="$out/orfs"
rm -rf "$work"
start=$SECONDS
if ! MT_CAL_ROOT="$root" make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  die "the flow failed, see $out/flow.log"
fi
echo "flow: finished in $(( (SECONDS - start) / 60 )) min" >&2

results="$work/results/sky130hd/mt_cal/base"
for file in 6_final.odb 6_final.sdc 6_final.spef; do
  [[ -s "$results/$file" ]] || die "the flow wrote no $file"
done

# routed violations, from the router's metrics after its last antenna check
metrics="$work/logs/sky130hd/mt_cal/base/5_2_route.json"
[[ -f "$metrics" ]] || die "the router wrote no metrics"
violations=$(python3 - "$metrics" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"] + metrics["detailedroute__antenna__violating__nets"])
PY
) || die "no DRC or antenna count in $metrics"
[[ "$violations" =~ ^[0-9]+$ ]] || die "no DRC or antenna count in $metrics"

# sign-off timing, one corner at a time
# Synthesis takes the kit's sky130_fd_sc_hd__dlclkp_1 from mt_cal.sv, so the
# clock gate is timed by the cell's own gating checks.
openroad_run() {
  FLOW_LIB="$1" FLOW_RESULTS="$results" FLOW_MODE="$2" \
    openroad -no_init -no_splash -exit "$flow/timing.tcl" > "$out/$3.log" 2>&1 ||
    die "OpenROAD stopped on $3, see $out/$3.log"
}

read_result() {
  local value
  value=$(sed -n "s/^result $1 \(.*\)\$/\1/p" "$out/$2.log")
  [[ "$value" =~ ^-?[0-9.]+(e-?[0-9]+)?$ ]] || die "no $1 figure in $out/$2.log"
  echo "$value"
}

setups=()
holds=()
for corner in slow fast; do
  case "$corner" in
    slow) liberty="$lib/sky130_fd_sc_hd__ss_100C_1v60.lib" ;;
    fast) liberty="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" ;;
  esac
  openroad_run "$liberty" timing "timing_$corner"
  setups+=("$(read_result setup "timing_$corner")")
  holds+=("$(read_result hold "timing_$corner")")
  printf "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns\n" \
    "$corner" "${setups[-1]}" "${holds[-1]}" >&2
done

# With nothing timed OpenSTA gives a huge slack, which must not pass.
worst() {
  printf "%s\n" "$@" | sort -g | head -n 1
}
setup=$(worst "${setups[@]}")
hold=$(worst "${holds[@]}")
for value in "$setup" "$hold"; do
  awk -v slack="$value" 'BEGIN { exit !(slack < 100) }' || die "no path was timed"
done

# power at typical after done, with the gated clock and ring_div given no activity
openroad_run "$lib/sky130_fd_sc_hd__tt_025C_1v80.lib" power power_done
power=$(read_result power power_done)

echo "violations = $violations"
printf "setup_slack_ns = %.3f\n" "$setup"
printf "hold_slack_ns = %.3f\n" "$hold"
printf "power_done_mw = %.6f\n" "$power"
