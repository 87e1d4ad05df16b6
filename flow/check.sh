#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
results=$root/build/flow/results/sky130hd/yucca_logic/base
reports=$root/build/flow/reports/sky130hd/yucca_logic/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
check_dir=$root/build/flow/check

fail() {
  echo "flow check: $*" >&2
  exit 1
}

for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef"; do
  test -s "$file" || fail "missing $file: run make flow"
done
# empty when the router ends clean, but always written
test -f "$reports/5_route_drc.rpt" || fail "missing $reports/5_route_drc.rpt: run make flow"
mkdir -p "$check_dir"

# SESSIONS
# slow ss_100C_1v60 for setup, fast ff_n40C_1v95 for hold, one corner loaded in each
session() {
  local corner=$1 liberty=$2
  CHECK_RESULTS=$results CHECK_CORNER=$corner CHECK_LIBERTY=$lib_dir/$liberty CHECK_DIR=$check_dir \
    openroad -no_init -no_splash -exit -threads 2 "$root/flow/check.tcl" > "$check_dir/$corner.log" 2>&1 \
    || { tail -20 "$check_dir/$corner.log" >&2; fail "openroad failed at the $corner corner"; }
  grep -q '^check_done = 1$' "$check_dir/$corner.log" || fail "the $corner session did not finish"
}

session slow sky130_fd_sc_hd__ss_100C_1v60.lib
session fast sky130_fd_sc_hd__ff_n40C_1v95.lib

# FIGURES
# each figure exactly once in its session's log, and a number
figure() {
  local name=$1 corner=$2 pattern=$3 lines
  lines=$(grep -E "^$name = " "$check_dir/$corner.log" || true)
  [ "$(printf '%s\n' "$lines" | grep -c .)" = 1 ] || fail "$name: not printed once at the $corner corner"
  value=${lines#"$name = "}
  [[ $value =~ ^$pattern$ ]] || fail "$name: unparsed value '$value'"
  printf '%s\n' "$value"
}

real='-?[0-9]+(\.[0-9]+)?'
count='[0-9]+'

setup=$(figure setup_slack_ns slow "$real")
hold=$(figure hold_slack_ns fast "$real")
antennas=$(figure antenna_violations slow "$count")
placement=$(figure placement_failed slow "$count")
cells=$(figure cells slow "$count")
area=$(figure area_um2 slow "$real")
electrical=0
for corner in slow fast; do
  for kind in slew cap fanout; do
    electrical=$((electrical + $(figure ${kind}_violations $corner "$count")))
  done
done

# the detailed router's last report lists each violation under a 'violation type:' line
routing=$(grep -c '^ *violation type:' "$reports/5_route_drc.rpt" || true)
[[ $routing =~ ^$count$ ]] || fail "unparsed routing report"

echo "routing_drc = $routing"
echo "antenna_violations = $antennas"
echo "placement_failed = $placement"
echo "electrical_violations = $electrical"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((routing + antennas + placement + electrical))"
echo "cells = $cells"
echo "area_um2 = $area"
