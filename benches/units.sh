#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# units.sh         Logic unit tests as sign-off figures
# ---------------------------------------------------------------------------
# Each test prints "tb_NAME: PASS" or "tb_NAME: N errors" as its verdict, and
# a test without a verdict fails the bench.
set -euo pipefail

for test in mash requant dac_word lms ssc band_search lock_detect sequencer regs cdc_bundle bausyn_logic reset; do
    make -s "build/tests/logic/tb_$test.vvp" >&2
    log=${SIGNOFF_DIR:?run from signoff}/tb_$test.log
    vvp -n "build/tests/logic/tb_$test.vvp" > "$log" 2>&1 || true
    if grep -qx "tb_$test: PASS" "$log"; then
        errors=0
    else
        errors=$(sed -nE "s/^tb_$test: ([0-9]+) errors$/\1/p" "$log")
    fi
    [ -n "$errors" ] || { echo "tb_$test gave no verdict; see $log" >&2; exit 1; }
    echo "${test}_errors = $errors"
done
