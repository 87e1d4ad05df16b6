#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
results=$root/build/flow/results/sky130hd/yucca_logic/base
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd

fail() {
  echo "active: $*" >&2
  exit 1
}

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_PROCESS:?}" "${SIGNOFF_VDDD:?}"
for file in 6_final.v 6_final.odb 6_final.sdc 6_final.spef; do
  test -s "$results/$file" || fail "missing $results/$file: run make flow"
done
cd "$SIGNOFF_DIR"

# a figure printed exactly once in a log, and a number
figure() {
  local name=$1 log=$2 lines value
  lines=$(grep -E "^ *$name *= " "$log" || true)
  [ "$(printf '%s\n' "$lines" | grep -c .)" = 1 ] || fail "$name: not printed once in $log"
  value=$(printf '%s\n' "$lines" | sed -E "s/^ *$name *= *//")
  [[ $value =~ ^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]] || fail "$name: unparsed value '$value' in $log"
  printf '%s\n' "$value"
}

# ANALOG
sed -e "s|\$SIGNOFF_HEADER|$SIGNOFF_HEADER|" -e "s|\$SIGNOFF_NETLIST|$SIGNOFF_NETLIST|" \
  -e "s|\$ROOT|$root|g" "$root/benches/active.spice" > active.sp
ngspice -b active.sp > active.log 2>&1 || { tail -20 active.log >&2; fail "ngspice failed"; }
if grep -qiE '^(error|.*fatal)' active.log; then
  grep -iE '^(error|.*fatal)' active.log | head -5 >&2
  fail "ngspice reported errors"
fi
analog_cal=$(figure i_cal_ua active.log)
analog_ramp=$(figure i_ramp_ua active.log)

# LOGIC
# the routed netlist in Icarus, the kit's cells functional with unit delays
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o power_tb \
  "$root/benches/power_tb.sv" "$root/benches/cal_stim.sv" "$results/6_final.v" \
  "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" > iverilog.log 2>&1 \
  || { tail -20 iverilog.log >&2; fail "iverilog failed"; }

case $SIGNOFF_PROCESS in
  tt) liberty=sky130_fd_sc_hd__tt_025C_1v80.lib ;;
  ss) liberty=sky130_fd_sc_hd__ss_100C_1v60.lib ;;
  ff) liberty=sky130_fd_sc_hd__ff_100C_1v95.lib ;;
  *)  fail "no Liberty for process $SIGNOFF_PROCESS" ;;
esac

for window in calibration ramp; do
  vvp -n power_tb +window=$window +vcd=$window.vcd > $window.sim.log 2>&1 \
    || { tail -20 $window.sim.log >&2; fail "gate-level run of the $window window failed"; }
  figure window_start_us $window.sim.log > /dev/null
  figure window_end_us $window.sim.log > /dev/null

  POWER_RESULTS=$results POWER_LIBERTY=$cells/lib/$liberty POWER_VCD=$window.vcd \
    openroad -no_init -no_splash -exit -threads 1 "$root/benches/power.tcl" > $window.power.log 2>&1 \
    || { tail -20 $window.power.log >&2; fail "power of the $window window failed"; }
done
logic_cal=$(awk -v p="$(figure power_w calibration.power.log)" -v v="$SIGNOFF_VDDD" 'BEGIN { print p / v * 1e6 }')
logic_ramp=$(awk -v p="$(figure power_w ramp.power.log)" -v v="$SIGNOFF_VDDD" 'BEGIN { print p / v * 1e6 }')

# FIGURES
# the larger of the windows' sums, with the parts of that window
awk -v ac="$analog_cal" -v ar="$analog_ramp" -v lc="$logic_cal" -v lr="$logic_ramp" 'BEGIN {
  printf "i_cal_analog_ua = %.3f\ni_ramp_analog_ua = %.3f\n", ac, ar
  printf "i_cal_logic_ua = %.3f\ni_ramp_logic_ua = %.3f\n", lc, lr
  if (ac + lc >= ar + lr) { a = ac; l = lc } else { a = ar; l = lr }
  printf "i_analog_ua = %.3f\ni_logic_ua = %.3f\ni_total_ua = %.3f\n", a, l, a + l
}'
