#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# preset_test.sh   Preset bench and fit deck against a preset of known values
# ---------------------------------------------------------------------------
set -euo pipefail

test_name=preset_test
source "$PWD/tests/deck_check.sh"

root=$PWD
bench=$root/benches/preset.sp
fit=$root/benches/fit_preset.sp
model=$root/tests/cases/preset_model.sp
filter=$root/spice/lf.sp
work=$root/build/tests/preset

command -v ngspice > /dev/null || { echo "preset_test: ngspice is missing" >&2; exit 1; }
: "${PDK_ROOT:?preset_test: PDK_ROOT is not set}"
for file in "$bench" "$fit" "$model" "$filter" "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm" \
            "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"; do
    [ -e "$file" ] || { echo "preset_test: missing $file" >&2; exit 1; }
done
rm -rf "$work"
mkdir -p "$work"

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

header() {   # stand-in file, then .param settings
    local setting
    echo ".include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
    echo ".temp 25"
    echo ".param vdd=0.7 rscale=1.0 cscale=1.0 cwire=0.15e-15"
    echo ".include $1"
    echo ".include $filter"
    shift
    for setting in "$@"; do echo ".param $setting"; done
}

folder() {   # name
    mkdir -p "$work/$1"
    printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s\n' \
        "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > "$work/$1/.spiceinit"
    log=$work/$1/run.log
}

run_bench() {   # name stand-in param=value...: the bench with the cells spliced in
    local name=$1
    shift
    folder "$name"
    {
        head -1 "$bench"
        header "$@"
        tail -n +2 "$bench" | grep -v '^\.include spice/'
    } > "$work/$name/run.sp"
    status=0
    (cd "$work/$name" && ngspice -b run.sp > run.log 2>&1) || status=$?
}

run_fit() {   # name stand-in param=value...: the fit deck on fit.inc
    local name=$1
    shift
    folder "$name"
    header "$@" > "$work/$name/fit.inc"
    status=0
    (cd "$work/$name" && ngspice -b "$fit" > run.log 2>&1) || status=$?
}

# ---------------------------------------------------------------------------
# Known answers of the stand-in on the filter
# ---------------------------------------------------------------------------
# C1 and C2 carry the coupling share and the sensor's and wires' loads. The
# settling time is integrated here from the three starts, each lifted by the
# coupling's step as pre rises, and the time constant is the filter's slow
# mode with rpreset into v1.

c1="16.5e-12 * (1 + share) + 150e-15 + 0.15e-15"
c2="1.1e-12 * (1 + share) + 10e-15 + 0.6e-15"

settle_ns() {   # level rpreset share
    awk -v level="$1" -v r="$2" -v share="$3" "BEGIN {
        c1 = $c1; c2 = $c2; rz = 3850; dt = 1e-12; worst = 0
        split(\"0 0.2 0.45\", starts, \" \")
        for (k = 1; k <= 3; k++) {
            v1 = starts[k] + 0.7 * share * 16.5e-12 / c1
            vc = starts[k] + 0.7 * share * 1.1e-12 / c2
            last = 0
            for (t = 0; t < 1e-6; t += dt) {
                i1 = (level - v1) / r; iz = (vc - v1) / rz
                v1 += dt * (i1 + iz) / c1
                vc -= dt * iz / c2
                if ((v1 - level) ^ 2 > 25e-6 || (vc - level) ^ 2 > 25e-6) last = t + dt
            }
            if (last > worst) worst = last
        }
        printf \"%.3f\", worst * 1e9
    }"
}

slow_tau() {   # rpreset share
    awk -v r="$1" -v share="$2" "BEGIN {
        c1 = $c1; c2 = $c2; rz = 3850
        a = -(1 / r + 1 / rz) / c1; b = 1 / (rz * c1); c = 1 / (rz * c2); d = -1 / (rz * c2)
        tr = a + d; det = a * d - b * c
        printf \"%.6e\", -2 / (tr + sqrt(tr * tr - 4 * det))
    }"
}

release_v() {   # release share: the step of v1, which sets the worst
    awk -v release="$1" -v share="$2" "BEGIN { c1 = $c1; printf \"%.6e\", -release * 0.7 * share * 16.5e-12 / c1 }"
}

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

run_bench bench_typical "$model"
expect_clean bench_typical
expect bench_typical level_mv        300    0.1
expect bench_typical level_error_mv  11     0.1
expect bench_typical settle_ns       "$(settle_ns 0.30 5e3 0.01)"  "$(awk -v s="$(settle_ns 0.30 5e3 0.01)" 'BEGIN { print 0.02 * s }')"
expect bench_typical release_mv      "$(awk -v v="$(release_v 1 0.01)" 'BEGIN { print -v * 1000 }')"  0.15
expect bench_typical idd_on_ua       30     0.3
expect bench_typical idd_off_ua      10     0.3
expect bench_typical win_delay_ps    10     1
expect bench_typical win_width_ps    0      1

# Other level, resistance, release sign, delay and currents
run_bench bench_other "$model" level=0.34 rpreset=2k release=-1 delay=20p ron_load=70k roff_load=35k
expect_clean bench_other
expect bench_other level_mv          340    0.1
expect bench_other level_error_mv    29     0.1
expect bench_other settle_ns         "$(settle_ns 0.34 2e3 0.01)"  "$(awk -v s="$(settle_ns 0.34 2e3 0.01)" 'BEGIN { print 0.02 * s }')"
expect bench_other release_mv        "$(awk -v v="$(release_v -1 0.01)" 'BEGIN { print v * 1000 }')"  0.15
expect bench_other idd_on_ua         30     0.3
expect bench_other idd_off_ua        20     0.3
expect bench_other win_delay_ps      20     1
expect bench_other win_width_ps      0      1

# A filter that starts at the level gives no settling time
run_bench bench_settled "$model" level=0.2 share=0
expect_failure bench_settled

# No preset cell
sed '/^\.subckt preset/,/^\.ends preset/d' "$model" > "$work/no_preset.sp"
run_bench bench_missing "$work/no_preset.sp"
expect_failure bench_missing

# ---------------------------------------------------------------------------
# Fit deck
# ---------------------------------------------------------------------------

run_fit fit_typical "$model"
expect_clean fit_typical
expect fit_typical preset_level_v          0.30  0.0001
expect fit_typical preset_tau_s            "$(slow_tau 5e3 0.01)"  "$(awk -v t="$(slow_tau 5e3 0.01)" 'BEGIN { print 0.02 * t }')"
expect fit_typical preset_release_vctrl_v  "$(release_v 1 0.01)"   0.15e-3
expect fit_typical preset_release_v1_v     "$(release_v 1 0.01)"   0.15e-3

run_fit fit_other "$model" level=0.34 rpreset=2k release=-1
expect_clean fit_other
expect fit_other preset_level_v            0.34  0.0001
expect fit_other preset_tau_s              "$(slow_tau 2e3 0.01)"  "$(awk -v t="$(slow_tau 2e3 0.01)" 'BEGIN { print 0.02 * t }')"
expect fit_other preset_release_vctrl_v    "$(release_v -1 0.01)"  0.15e-3
expect fit_other preset_release_v1_v       "$(release_v -1 0.01)"  0.15e-3

# A ramp into v1 in place of the level never settles
run_fit fit_ramp "$model" rpreset=1e15 ramp=10u
expect_failure fit_ramp

run_fit fit_missing "$work/no_preset.sp"
expect_failure fit_missing

finish
