#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# noise_test.sh   Pump noise deck and noise bench inputs
# ---------------------------------------------------------------------------
set -euo pipefail

test_name=noise_test
source "$PWD/tests/deck_check.sh"

root=$PWD
deck=$root/benches/noise_pump.sp
model=$root/tests/cases/noise_pump_model.sp
work=$root/build/tests/noise

command -v ngspice > /dev/null || { echo "noise_test: ngspice is missing" >&2; exit 1; }
: "${PDK_ROOT:?noise_test: PDK_ROOT is not set}"
for file in "$deck" "$model" "$root/benches/noise.sh" "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"; do
    [ -e "$file" ] || { echo "noise_test: missing $file" >&2; exit 1; }
done
rm -rf "$work"
mkdir -p "$work"

# The deck's sensor diode is a kit device, loaded from every case's folder
init="osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

run_case() {   # name param=value...: runs the pump deck on case_model, sets status and log
    local name=$1 setting
    shift
    mkdir -p "$work/$name"
    echo "$init" > "$work/$name/.spiceinit"
    {
        echo ".include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
        echo ".temp 25"
        echo ".param vdd=0.7 rscale=1.0 cscale=1.0 cwire=0.15e-15"
        echo ".include ${case_model:-$model}"
        for setting in "$@"; do echo ".param $setting"; done
    } > "$work/$name/fit.inc"
    log=$work/$name/run.log
    status=0
    (cd "$work/$name" && SPICE_USERINIT_DIR=. ngspice -b "$deck" > run.log 2>&1) || status=$?
}

# ---------------------------------------------------------------------------
# Known noise
# ---------------------------------------------------------------------------
# A diode's current noise is 2qI white and kf I/f flicker. The window run
# holds the offset and the DAC diodes together, and its DAC part is its
# current less the offset run's.

known() {   # case kf_up kf_dn kf_offset kf_dac
    local up dn offset window
    up=$(figure pump_up_a)
    dn=$(figure pump_dn_a)
    offset=$(figure pump_offset_a)
    window=$(figure pump_window_a)
    if [ -z "$up" ] || [ -z "$dn" ] || [ -z "$offset" ] || [ -z "$window" ]; then
        fail "$1: a current is missing"
        return
    fi
    q=1.602176634e-19
    expect_percent "$1" pump_up_white_a2hz       "$(awk -v i="$up" -v q="$q" 'BEGIN { printf "%.6e", 2 * q * i }')" 1
    expect_percent "$1" pump_dn_white_a2hz       "$(awk -v i="$dn" -v q="$q" 'BEGIN { printf "%.6e", 2 * q * i }')" 1
    expect_percent "$1" pump_offset_white_a2hz   "$(awk -v i="$offset" -v q="$q" 'BEGIN { printf "%.6e", 2 * q * i }')" 1
    expect_percent "$1" pump_window_white_a2hz   "$(awk -v i="$window" -v q="$q" 'BEGIN { printf "%.6e", 2 * q * i }')" 1
    expect_percent "$1" pump_up_flicker_a2       "$(awk -v i="$up" -v k="$2" 'BEGIN { printf "%.6e", k * i }')" 1
    expect_percent "$1" pump_dn_flicker_a2       "$(awk -v i="$dn" -v k="$3" 'BEGIN { printf "%.6e", k * i }')" 1
    expect_percent "$1" pump_offset_flicker_a2   "$(awk -v i="$offset" -v k="$4" 'BEGIN { printf "%.6e", k * i }')" 1
    expect_percent "$1" pump_window_flicker_a2 \
        "$(awk -v o="$offset" -v w="$window" -v a="$4" -v b="$5" 'BEGIN { printf "%.6e", a * o + b * (w - o) }')" 1
}

run_case typical
expect_clean typical
known typical 1e-12 3e-12 5e-13 2e-12

# The flicker coefficients in another order, so that a swap of two runs shows
run_case swapped kf_up=4e-12 kf_dn=2e-13 kf_offset=3e-12 kf_dac=6e-13
expect_clean swapped
known swapped 4e-12 2e-13 3e-12 6e-13

# ---------------------------------------------------------------------------
# Decks that must fail
# ---------------------------------------------------------------------------

# A DAC that never turns on
sed 's/V(th0) > 0.35/V(th0) > 9/' "$model" > "$work/dead_model.sp"
case_model=$work/dead_model.sp run_case dead
expect_failure dead

# An UP source that never turns on
sed 's/V(up) > 0.35/V(up) > 9/' "$model" > "$work/no_up_model.sp"
case_model=$work/no_up_model.sp run_case no_up
expect_failure no_up

# No fit.inc
mkdir -p "$work/missing"
log=$work/missing/run.log
status=0
(cd "$work/missing" && ngspice -b "$deck" > run.log 2>&1) || status=$?
expect_failure missing

# ---------------------------------------------------------------------------
# Bench inputs that must fail before any run
# ---------------------------------------------------------------------------

bench_fails() {   # name args...: noise.sh must exit non-zero
    local name=$1
    shift
    if (cd "$root" && SIGNOFF_HEADER=/dev/null SIGNOFF_NETLIST=/dev/null SIGNOFF_CORNER=tt \
            SIGNOFF_VDD=0.7 SIGNOFF_TEMP=25 bash benches/noise.sh "$@" > "$work/$name.log" 2>&1); then
        fail "$name: noise.sh passed"
    fi
}

bench_fails no_arguments
bench_fails band_high "$work/out" 16 0.3
bench_fails band_word "$work/out" eight 0.3
bench_fails vctrl_word "$work/out" 8 high
bench_fails vctrl_above_supply "$work/out" 8 0.9
bench_fails vctrl_missing "$work/out" 8
if (cd "$root" && env -u SIGNOFF_HEADER SIGNOFF_NETLIST=/dev/null SIGNOFF_CORNER=tt SIGNOFF_VDD=0.7 \
        SIGNOFF_TEMP=25 bash benches/noise.sh "$work/out" 8 0.3 > "$work/no_header.log" 2>&1); then
    fail "no_header: noise.sh passed"
fi
if (cd "$root" && SIGNOFF_HEADER=/dev/null SIGNOFF_NETLIST=/dev/null SIGNOFF_CORNER=tt SIGNOFF_VDD=0.7 \
        SIGNOFF_TEMP=25 bash benches/noise.sh "$work/out" 8 0.3 > "$work/no_cells.log" 2>&1); then
    fail "no_cells: noise.sh passed on a netlist without the divider and detector"
fi

finish
