#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# pump_spread_test.sh   Deviations and worst seed of the spread tool
# ---------------------------------------------------------------------------
set -euo pipefail

root=$PWD
tool=$root/benches/spread.sh
cases=$root/tests/cases
work=$root/build/tests/pump_spread
failures=0

[ -e "$tool" ] || { echo "pump_spread_test: missing $tool" >&2; exit 1; }
rm -rf "$work"
mkdir -p "$work"

fail() { echo "pump_spread_test: $*"; failures=$((failures + 1)); }

run_case() {   # name table current...: sets status and log
    local name=$1
    shift
    log=$work/$name.log
    status=0
    bash "$tool" "$@" > "$log" 2>&1 || status=$?
}

expect() {   # case key value: the key printed once with exactly that text
    local values
    values=$(sed -nE "s/^$2 = (.*)$/\1/p" "$log")
    if [ "$(wc -l <<< "$values")" -ne 1 ] || [ -z "$values" ]; then
        fail "$1: $2 missing or printed twice"
    elif [ "$values" != "$3" ]; then
        fail "$1: $2 = $values, expected $3"
    fi
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
# Seed 3 holds the worst pump deviation (DN +9 % at v325) and seed 1 the
# DAC's +10 %, which must stay out of the worst figure. The reversed file
# lists the same rows backwards, and the swapped one moves the worst to the
# first seed.

known() {   # case worst_seed other_seed
    [ "$status" -eq 0 ] || { fail "$1: exited with $status: $(head -1 "$log")"; return; }
    expect "$1" "seed$3_up_dev_pct" 5.000
    expect "$1" "seed$3_dn_dev_pct" -5.000
    expect "$1" "seed$3_offset_dev_pct" 2.000
    expect "$1" "seed$3_dac_dev_pct" 10.000
    expect "$1" seed2_up_dev_pct -3.000
    expect "$1" seed2_dn_dev_pct 0.000
    expect "$1" seed2_offset_dev_pct 8.000
    expect "$1" "seed$2_dn_dev_pct" 9.000
    expect "$1" up_dev_worst_pct 5.000
    expect "$1" up_worst_seed "$3"
    expect "$1" dn_dev_worst_pct 9.000
    expect "$1" dn_worst_seed "$2"
    expect "$1" offset_dev_worst_pct 8.000
    expect "$1" offset_worst_seed 2
    expect "$1" dac_dev_worst_pct 10.000
    expect "$1" dac_worst_seed "$3"
    expect "$1" worst_dev_pct 9.000
    expect "$1" worst_seed "$2"
}

run_case known "$cases/spread_known.txt" up dn offset
known known 3 1
run_case reversed "$cases/spread_reversed.txt" up dn offset
known reversed 3 1
run_case swapped "$cases/spread_swapped.txt" up dn offset
known swapped 1 3

# With the DAC named, its +10 % at seed 1 becomes the worst
run_case with_dac "$cases/spread_known.txt" up dn offset dac
expect with_dac worst_dev_pct 10.000
expect with_dac worst_seed 1

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

must_fail() {   # case
    if [ "$status" -eq 0 ]; then
        fail "$1: the tool passed"
    elif grep -qE '^worst_dev_pct = ' "$log"; then
        fail "$1: the tool printed a worst figure"
    fi
}

run_case missing_file "$work/absent.txt" up dn offset
must_fail missing_file
for name in missing_point garbled short_row no_nominal zero_nominal no_header twice; do
    run_case "$name" "$cases/spread_$name.txt" up dn offset
    must_fail "$name"
done
run_case unknown_current "$cases/spread_known.txt" up dn bogus
must_fail unknown_current
run_case no_current "$cases/spread_known.txt"
must_fail no_current

if [ "$failures" -ne 0 ]; then
    echo "pump_spread_test: $failures failures"
    exit 1
fi
echo "pump_spread_test: PASS"
