#!/usr/bin/env bash
# neeradix logic flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

# Run the stock flow outside the source tree
# Yosys's abc writes its scratch files under TMPDIR.
mkdir -p "$work"
echo "flow: neeradix_logic on sky130hd in $work"
start=$(date +%s)
set +e
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    finish 2>&1 | tee "$work/flow.log" | grep --line-buffered -E '^(Running|Log|Elapsed|Error|\[ERROR)'
status=${PIPESTATUS[0]}
set -e

echo "flow: make exited with $status after $(( $(date +%s) - start )) s"
exit "$status"
