#!/usr/bin/env bash
# pll_ctrl through the stock ORFS flow for ASAP7, then STA of the routed design at each corner
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

# clean folder, one thread
rm -rf "$work"/{logs,objects,reports,results}
cd "$work"
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)

"${flow[@]}"

# STA of the routed design, one corner loaded at a time
for corner in slow fast; do
  STA_CORNER=$corner "${flow[@]}" run RUN_SCRIPT="$root/flow/sta.tcl" RUN_LOG_NAME_STEM="7_sta_$corner"
done
