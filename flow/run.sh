#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}

: "${FLOW_HOME:?FLOW_HOME must name the folder of the OpenROAD flow scripts}"
mkdir -p "$work"

# One thread, since other runs share the machine
flow() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 "$@"
}

flow finish

# Power of the routed block at the typical library
flow run RUN_SCRIPT="$root/flow/power.tcl" RUN_LOG_NAME_STEM=6_hueds_power CORNERS=typical
