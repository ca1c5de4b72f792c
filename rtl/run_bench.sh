#!/usr/bin/env bash
set -euo pipefail

rtl="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  out="$SIGNOFF_DIR"
else
  out="$(mktemp -d)"
  trap 'rm -rf "$out"' EXIT
fi

"$rtl/build.sh" "$out"

status=0
for bench in mt_cal_tb:failures mt_cal_reset_tb:reset_unknowns; do
  name="${bench%%:*}"
  figure="${bench##*:}"
  if ! vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1; then
    echo "run_bench.sh: $name did not run, see $out/$name.log" >&2
    status=1
  fi
  if ! grep -E "^$figure = [0-9]+$" "$out/$name.log"; then
    echo "run_bench.sh: $name printed no $figure line" >&2
    status=1
  fi
done
exit "$status"
