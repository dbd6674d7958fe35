#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# fit_sensor_test.sh   Sensor fit deck against a sensor of known keys
# ---------------------------------------------------------------------------
set -euo pipefail

test_name=fit_sensor_test
source "$PWD/tests/deck_check.sh"

root=$PWD
deck=$root/benches/fit_sensor.sp
model=$root/tests/cases/sensor_model.sp
work=$root/build/tests/fit_sensor

command -v ngspice > /dev/null || { echo "fit_sensor_test: ngspice is missing" >&2; exit 1; }
for file in "$deck" "$model"; do
    [ -e "$file" ] || { echo "fit_sensor_test: missing $file" >&2; exit 1; }
done
rm -rf "$work"
mkdir -p "$work"

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

run_case() {   # name param=value...: runs the deck, sets status and log
    local name=$1 setting
    shift
    mkdir -p "$work/$name"
    {
        echo ".temp 25"
        echo ".param vdd=0.7 rscale=1.0 cscale=1.0 cwire=0.15e-15"
        echo ".include $model"
        for setting in "$@"; do echo ".param $setting"; done
    } > "$work/$name/fit.inc"
    log=$work/$name/run.log
    status=0
    (cd "$work/$name" && ngspice -b "$deck" > run.log 2>&1) || status=$?
}

# ---------------------------------------------------------------------------
# Known keys
# ---------------------------------------------------------------------------
# Keys are the stand-in's values over its step of u for 1 V on vq, follower
# gain 0.8 times integrator gain 0.25. The noise of a sample is 2 kT/C of
# 30 fF and kT C of the 0.37 fF feedback node over 30 fF squared, referred
# by the follower gain.

noise=$(awk 'BEGIN { kt = 1.380649e-23 * 298.15;
                     printf "%.6e", sqrt(2 * kt / 30e-15 + kt * 0.37e-15 / 30e-15^2) / 0.8 }')

run_case typical
expect_clean typical
expect typical sensor_gain_v1          0.9       0.005
expect typical sensor_gain_vctrl       0.1       0.005
expect typical sensor_feedback_v       3.0e-3    0.03e-3
expect typical sensor_offset_ahead_v   300e-6    5e-6
expect typical sensor_offset_after_v   -200e-6   5e-6
expect typical sensor_noise_v          "$noise"  "$(awk -v n="$noise" 'BEGIN { print 0.02 * n }')"

# Other shares and signs, so that a swap of two keys or of a sign shows
run_case swapped share_v1=0.25 share_vctrl=0.75 feedback_step=0.4m offset_ahead=-30u offset_after=50u
expect_clean swapped
expect swapped sensor_gain_v1          0.25      0.005
expect swapped sensor_gain_vctrl       0.75      0.005
expect swapped sensor_feedback_v       2.0e-3    0.02e-3
expect swapped sensor_offset_ahead_v   -150e-6   5e-6
expect swapped sensor_offset_after_v   250e-6    5e-6

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

run_case dead integrator_gain=0
expect_failure dead

run_case reversed feedback_step=-0.6m
expect_failure reversed

mkdir -p "$work/missing"
log=$work/missing/run.log
status=0
(cd "$work/missing" && ngspice -b "$deck" > run.log 2>&1) || status=$?
expect_failure missing

finish
