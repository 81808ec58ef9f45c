#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
work=$PWD/build/flow
rm -rf "$work"
mkdir -p "$work"

make -f "$FLOW_HOME/Makefile" --no-print-directory \
  DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" \
  finish 2>&1 | tee "$work/flow.log"
