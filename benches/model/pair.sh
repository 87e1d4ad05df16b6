#!/usr/bin/env bash
# The calibration pair in transistors at a loaded radix: benches/model/pair.sh RADIX_CODE
#
# RADIX_CODE is the radix in Q2.12 (6758 for 1.65). Run by the model's command bench inside a
# signoff run: it fills in benches/model/pair.spice with signoff's header and netlist, runs it with
# ngspice in $SIGNOFF_DIR/pair_RADIX_CODE, and prints the figures as `name = number`. It exits
# non-zero when anything fails: a missing library, an ngspice error, a measure that failed, a
# radix that the logic did not take, or a pair whose top bit did not check out.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
LIBRARY=$ROOT/build/cosim/pair_cosim.so
TEMPLATE=$ROOT/benches/model/pair.spice

fail() {
    echo "pair.sh: $*" >&2
    exit 1
}

[ $# -eq 1 ] || fail "usage: benches/model/pair.sh RADIX_CODE"
RADIX_CODE=$1
[[ $RADIX_CODE =~ ^[0-9]+$ ]] || fail "RADIX_CODE must be a whole number, got '$RADIX_CODE'"
# the logic takes radices above 1 (4096) in 14 bits
(( RADIX_CODE > 4096 && RADIX_CODE < 16384 )) || fail "RADIX_CODE $RADIX_CODE is outside 4097..16383"

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER; do
    [ -n "${!name:-}" ] || fail "$name is not set: run under signoff"
done
[ -f "$SIGNOFF_HEADER" ] || fail "no header at $SIGNOFF_HEADER"
[ -f "$SIGNOFF_NETLIST" ] || fail "no netlist at $SIGNOFF_NETLIST"
[ -f "$LIBRARY" ] || fail "no $LIBRARY: build it with 'make cosim'"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"

RUN=$SIGNOFF_DIR/pair_$RADIX_CODE
rm -rf "$RUN"
mkdir -p "$RUN"

# the settings that signoff's own runs start from; ngbehavior must be set before the kit is read
cat > "$RUN/.spiceinit" <<'EOF'
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
EOF

sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$ROOT|g" \
    -e "s|@RADIX_CODE@|$RADIX_CODE|" "$TEMPLATE" > "$RUN/pair.sp"
if grep -q '@[A-Z_]*@' "$RUN/pair.sp"; then
    fail "template field left unfilled in $RUN/pair.sp"
fi

status=0
(cd "$RUN" && ngspice -b pair.sp > pair.log 2>&1) || status=$?
LOG=$RUN/pair.log
[ "$status" -eq 0 ] || fail "ngspice exited with $status at $SIGNOFF_CORNER (see $LOG)"

# The run must end at the stimulus's `done`. ngspice then reports the pause as an interrupted run,
# under the last message that its solver left standing (a Newton loop that a shorter step had
# passed, as the run went on); those two lines right after the stop are not errors. Anything else
# that says error, warning, failed, abort, singular or interrupted is.
grep -q 'condition met: stop  *when v(done) > 0.5' "$LOG" \
    || fail "the run ended before the stimulus's last mark at $SIGNOFF_CORNER (see $LOG)"
PROBLEMS=$(awk '
    /condition met: stop/ && index($0, "v(done)") { after = NR; next }
    after && NR == after + 1 && /^doAnalyses:/ { next }
    after && /^run simulation interrupted$/ { next }
    tolower($0) ~ /(^|[^a-z_])(error|warning|fail|abort|singular|interrupt|timestep too small)/ {
        print NR ": " $0
    }
' "$LOG")
if [ -n "$PROBLEMS" ]; then
    printf '%s\n' "$PROBLEMS" | head -5 >&2
    fail "ngspice reported a problem at $SIGNOFF_CORNER (see $LOG)"
fi

# a figure is the last `name = number` line of its name: the deck's closing prints come after the
# measure lines, which show the same value with fewer digits
figure() {
    local value
    value=$(sed -n "s/^$1 *= *\([^ ]*\) *$/\1/p" "$LOG" | tail -1)
    [ -n "$value" ] || fail "figure $1 missing in $LOG"
    [[ $value =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "figure $1 unparsed: '$value'"
    printf '%s\n' "$value"
}

v0000=$(figure v0000)
v1023=$(figure v1023)
v_pair_a=$(figure v_pair_a)
v_pair_b=$(figure v_pair_b)
step_error_lsb=$(figure step_error_lsb)
pair_code_b=$(figure pair_code_b)
m_bits=$(figure m_bits)
radix_used=$(figure radix_used)
pair_ok=$(figure pair_ok)

# the logic's read-backs are whole numbers of logic levels
whole() {
    awk -v x="$1" 'BEGIN { n = int(x + 0.5); if (x - n > 0.01 || n - x > 0.01) exit 1; print n }' \
        || fail "read-back $2 = $1 is not a whole number"
}
radix_used=$(whole "$radix_used" radix_used)
pair_code_b=$(whole "$pair_code_b" pair_code_b)
m_bits=$(whole "$m_bits" m_bits)
pair_ok=$(whole "$pair_ok" pair_ok)

[ "$radix_used" -eq "$RADIX_CODE" ] || fail "the logic holds radix $radix_used, not $RADIX_CODE"
[ "$pair_ok" -eq 1 ] || fail "the pair's top bit did not check out within the retries (pair_code_b = $pair_code_b)"
awk -v a="$v0000" -v b="$v1023" 'BEGIN { exit !(b > a) }' || fail "code 1023 ($v1023 V) is not above code 0 ($v0000 V)"

echo "v0000 = $v0000"
echo "v1023 = $v1023"
echo "v_pair_a = $v_pair_a"
echo "v_pair_b = $v_pair_b"
echo "pair_code_b = $pair_code_b"
echo "m_bits = $m_bits"
echo "step_error_lsb = $step_error_lsb"
