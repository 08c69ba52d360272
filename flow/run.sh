#!/bin/sh
# Runs rtl/gec.sv through the stock OpenROAD flow for ihp-sg13g2 and prints its slack and violations.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
cores=${FLOW_CORES:-2}

for tool in make yosys openroad; do
  command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
test -n "${FLOW_HOME:-}" && test -f "$FLOW_HOME/Makefile" || { echo "flow: FLOW_HOME does not hold the flow" >&2; exit 1; }
test -f "$FLOW_HOME/platforms/ihp-sg13g2/config.mk" || { echo "flow: no ihp-sg13g2 platform" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"
export KEIVO_ROOT="$root" WORK_HOME="$work" NUM_CORES="$cores"

# FLOW
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" finish > "$work/flow.log" 2>&1; then
  tail -20 "$work/flow.log" >&2
  echo "flow: the stock flow failed, log in $work/flow.log" >&2
  exit 1
fi

# SIGN-OFF TIMING AND ROUTING
openroad -exit -no_init "$root/flow/report.tcl" > "$work/report.log" 2>&1 || {
  tail -20 "$work/report.log" >&2
  echo "flow: timing report failed" >&2
  exit 1
}
grep -E '^(setup_slack_ns|hold_slack_ns|violations) = ' "$work/report.log" > "$work/figures.txt" || true
test "$(wc -l < "$work/figures.txt")" -eq 3 || { echo "flow: figures missing from $work/report.log" >&2; exit 1; }
cat "$work/figures.txt"
