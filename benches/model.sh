#!/usr/bin/env bash
# Command bench `model`: fits the Python model from this corner's block runs and prints its figures.
#
# Runs benches/model/{relax,ota,comparator}.spice with signoff's header and netlist in
# $SIGNOFF_DIR/model, fits the parameters (model/fit.py), calibrates the model's own DAC with the
# logic's search, then holds the calibration pair in transistors at the radix found
# (benches/model/pair.sh) for the agreement. Exits non-zero when any run or fit fails.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
PYTHON=${PYTHON:-/usr/bin/python3}
PAIR=$ROOT/benches/model/pair.sh

fail() {
    echo "model.sh: $*" >&2
    exit 1
}

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP; do
    [ -n "${!name:-}" ] || fail "$name is not set: run under signoff"
done
[ -f "$SIGNOFF_HEADER" ] || fail "no header at $SIGNOFF_HEADER"
[ -f "$SIGNOFF_NETLIST" ] || fail "no netlist at $SIGNOFF_NETLIST"
[ -f "$PAIR" ] || fail "benches/model/pair.sh is missing: without the transistor run of the calibration pair there is no agree_lsb"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
"$PYTHON" -c "import numpy, scipy" || fail "$PYTHON lacks numpy or scipy"

RUN=$SIGNOFF_DIR/model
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

# BLOCK RUNS
END=$(cd "$ROOT" && "$PYTHON" -m model.fit frames "$RUN" --vdd "$SIGNOFF_VDD") || fail "frames not written"
for deck in relax ota comparator; do
    sed -e "s|SIGNOFF_HEADER|$SIGNOFF_HEADER|" -e "s|SIGNOFF_NETLIST|$SIGNOFF_NETLIST|" \
        -e "s|FRAMES_END|$END|" -e "s|PROJECT_ROOT|$ROOT|" "$ROOT/benches/model/$deck.spice" > "$RUN/$deck.sp"
    status=0
    (cd "$RUN" && ngspice -b "$deck.sp" > "$deck.log" 2>&1) || status=$?
    [ "$status" -eq 0 ] || fail "ngspice exited with $status on $deck at $SIGNOFF_CORNER (see $RUN/$deck.log)"
    PROBLEMS=$(grep -inE '(^|[^a-z_])(error|fail|abort|singular|timestep too small)' "$RUN/$deck.log" || true)
    if [ -n "$PROBLEMS" ]; then
        printf '%s\n' "$PROBLEMS" | head -5 >&2
        fail "ngspice reported a problem on $deck at $SIGNOFF_CORNER (see $RUN/$deck.log)"
    fi
done

# FIT AND FIGURES
(cd "$ROOT" && "$PYTHON" -m model.fit fit "$RUN" --corner "$SIGNOFF_CORNER" --vdd "$SIGNOFF_VDD" \
    --temp "$SIGNOFF_TEMP") || fail "the fit failed at $SIGNOFF_CORNER"
RADIX=$("$PYTHON" -c "import json, sys; print(json.load(open(sys.argv[1]))['radix_code'])" \
    "$RUN/model_result.json") || fail "no radix in $RUN/model_result.json"

# TRANSISTOR PAIR
(cd "$RUN" && bash "$PAIR" "$RADIX" > pair.log 2> pair.err) \
    || { tail -5 "$RUN/pair.err" >&2; fail "the transistor pair at radix $RADIX failed (see $RUN/pair.err)"; }
(cd "$ROOT" && "$PYTHON" -m model.fit agree "$RUN") || fail "no agreement figure at $SIGNOFF_CORNER"
