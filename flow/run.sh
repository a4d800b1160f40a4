#!/usr/bin/env bash
# Runs cal_ctrl through the stock OpenROAD flow on ihp-sg13g2 into build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${NUM_CORES:-2}

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
mkdir -p "$work"
export TMPDIR=/tmp

flow() {
    make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" "$@"
}

flow finish
flow drc
flow run RUN_SCRIPT="$root/flow/corners.tcl" RUN_LOG_NAME_STEM=7_corner_slack
