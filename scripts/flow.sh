#!/bin/bash
# Runs irotrip_ctrl through the stock OpenROAD flow on sky130hd into build/flow.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"

mkdir -p "$work"
export IROTRIP_ROOT=$root
export NUM_CORES=${NUM_CORES:-2}

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base finish \
  > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow: the stock flow failed, see $work/flow.log" >&2; exit 1; }
