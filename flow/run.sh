#!/usr/bin/env bash
# rtl/sequencer.sv through the stock ORFS flow, work folders under build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SEQUENCER_FLOW_WORK:-$root/build/flow}
cores=${NUM_CORES:-2}

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    SEQUENCER_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES="$cores" \
    finish > "$work/flow.log" 2>&1 || {
    echo "flow: ORFS failed, see $work/flow.log" >&2
    tail -n 30 "$work/flow.log" >&2
    exit 1
}
echo "flow: finished in $(( $(date +%s) - start )) s, log in $work/flow.log"
