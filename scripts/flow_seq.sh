#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
netlist=$root/build/seq/ammof_seq.v
platform=ihp-sg13g2

for tool in make openroad yosys python3; do
    command -v "$tool" > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
test -n "${FLOW_HOME:-}" && test -f "$FLOW_HOME/Makefile" || { echo "flow: FLOW_HOME does not hold the flow" >&2; exit 1; }
test -s "$netlist" || { echo "flow: $netlist missing, run make seq" >&2; exit 1; }

# FLOW
# Every run starts from an empty work folder, so that a changed netlist is never mixed with an old floorplan.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        route > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the stock flow stopped, see $work/flow.log" >&2
    exit 1
fi
echo "flow: stock flow took $(( $(date +%s) - start )) s"

results=$work/results/$platform/ammof_seq/base
logs=$work/logs/$platform/ammof_seq/base

# TIMING
# Both corners are loaded in one session after extraction. The derate comes from the SDC. The report stops
# with an error when a reset pin has no recovery or removal check that the SDC does not explain.
RESULTS_DIR=$results SDC=$root/flow/ammof_seq.sdc PLATFORM_DIR=$FLOW_HOME/platforms/$platform \
    openroad -no_init -threads 2 -exit "$root/flow/report_timing.tcl" > "$work/timing.log" 2>&1 || {
    tail -n 40 "$work/timing.log" >&2
    echo "flow: timing report failed, see $work/timing.log" >&2
    exit 1
}
slack() {
    sed -n "s/^worst $1 slack \([-0-9.eE+]*\)\$/\1/p" "$work/timing.log"
}
setup=$(slack setup)
hold=$(slack hold)
recovery=$(slack recovery)
removal=$(slack removal)
for value in "$setup" "$hold" "$recovery" "$removal"; do
    test -n "$value" || { echo "flow: a slack is missing from $work/timing.log" >&2; exit 1; }
done
grep '^corner ' "$work/timing.log"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "recovery_slack_ns = $recovery"
echo "removal_slack_ns = $removal"

# ROUTING
violations=$(python3 - "$logs/5_2_route.json" <<'PYTHON'
import json
import sys

with open(sys.argv[1]) as handle:
    metrics = json.load(handle)
print(int(metrics["detailedroute__route__drc_errors"]))
PYTHON
) || { echo "flow: no violation count in $logs/5_2_route.json" >&2; exit 1; }
echo "route_violations = $violations"
