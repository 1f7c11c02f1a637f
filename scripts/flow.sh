#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD flow scripts in $FLOW_HOME" >&2; exit 1; }
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"

# Every run starts clean, since the stock flow does not track its configuration.
rm -rf "$work"
mkdir -p "$work"
export IROTRIP_ROOT=$root
export NUM_CORES=${NUM_CORES:-2}

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base finish \
  > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow: the stock flow failed, see $work/flow.log" >&2; exit 1; }
