#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# gain_steps_test.sh   Gain steps of laws with known steps
# ---------------------------------------------------------------------------
set -euo pipefail

test_name=gain_steps_test
source "$PWD/tests/deck_check.sh"

root=$PWD
tool=$root/benches/gain_steps.sh
cases=$root/tests/cases
work=$root/build/tests/gain_steps
rm -rf "$work"
mkdir -p "$work"

run_case() {   # name: runs the tool on its case, sets status and log
    log=$work/$1.log
    status=0
    bash "$tool" "$cases/gain_steps_$1.params" > "$log" 2>&1 || status=$?
}

expect_exit() {   # case
    [ "$status" -eq 0 ] || fail "$1: exited with $status: $(head -1 "$log")"
}

expect_failure() {   # case
    [ "$status" -ne 0 ] || fail "$1: exited 0 on an input that must fail"
    if grep -qE '^gain_step_' "$log"; then
        fail "$1: printed a step on an input that must fail"
    fi
}

# ---------------------------------------------------------------------------
# Known steps
# ---------------------------------------------------------------------------
# Every step is 0.003 but two, whose sum keeps the mean step at 0.003.

run_case rising
expect_exit rising
expect rising gain_lsb_factor      3.0e-3  1e-9
expect rising gain_step_min_lsb    0.5     0.001
expect rising gain_step_min_code   64      0
expect rising gain_step_max_lsb    1.5     0.001
expect rising gain_step_max_code   200     0
expect rising gain_factor_0        0.6     1e-6
expect rising gain_factor_255      1.365   1e-6

# Same steps at swapped codes
run_case reversed
expect_exit reversed
expect reversed gain_step_min_lsb  0.5     0.001
expect reversed gain_step_min_code 200     0
expect reversed gain_step_max_lsb  1.5     0.001
expect reversed gain_step_max_code 64      0

# A fall at a carry
run_case falling
expect_exit falling
expect falling gain_step_min_lsb   -0.35   0.001
expect falling gain_step_min_code  224     0
expect falling gain_step_max_lsb   2.35    0.001
expect falling gain_step_max_code  10      0

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

for name in short garbled missing; do
    run_case "$name"
    expect_failure "$name"
done

log=$work/absent.log
status=0
bash "$tool" "$cases/gain_steps_absent.params" > "$log" 2>&1 || status=$?
expect_failure absent

finish
