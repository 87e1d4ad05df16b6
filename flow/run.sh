#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$work"

# the flow's own Makefile, with every result and log under build/flow
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  PROJECT_ROOT="$root" \
  finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }

test -f "$work/results/sky130hd/yucca_logic/base/6_final.odb"
