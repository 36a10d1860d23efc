#!/bin/bash
# usage: flow/run_flow.sh [WORK_HOME], default build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit, whose Liberty the corners read}"
cores=${NUM_CORES:-1}

mkdir -p "$work"

# stops at the final database and its report; the rows read no GDS, so it is not streamed
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
    "$work/logs/ihp-sg13g2/control/base/6_report.log"
