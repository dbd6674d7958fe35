#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# flow_figures_test.sh  Flow figures from a finished flow of known values
# ---------------------------------------------------------------------------
set -euo pipefail

root=$PWD
good=$root/tests/cases/flow_finished
work=$root/build/tests/flow_figures
finish=reports/asap7/bausyn_logic/base/6_finish.rpt
stage=logs/asap7/bausyn_logic/base
failures=0

rm -rf "$work"
mkdir -p "$work"

fail() { echo "flow_figures_test: FAIL $*"; failures=$((failures + 1)); }

# A copy of the finished case, changed by the command given
variant() {   # name command...
    local folder=$work/$1
    shift
    cp -r "$good" "$folder"
    (cd "$folder" && "$@")
}

# ---------------------------------------------------------------------------
# Known figures
# ---------------------------------------------------------------------------
# The slow corner's power is 1.0 mW and the fast one's 2.5 mW, the antenna
# count is the last check's (1, after 4 before repair), and the violations
# add DRC, antennas, slew and capacitance: 3 + 1 + 2 + 1.

expect() {   # folder name value
    local got
    got=$(sed -nE "s/^$2 = (.*)$/\1/p" "$1/figures.txt")
    [ "$got" = "$3" ] || fail "$(basename "$1"): $2 is '$got', expected $3"
}

check_known() {   # folder
    bash "$root/flow/figures.sh" "$1" > "$1/figures.txt" || { fail "$(basename "$1") did not run"; return; }
    expect "$1" setup_slack_ps -12.5
    expect "$1" hold_slack_ps 8.25
    expect "$1" drc_violations 3
    expect "$1" antenna_violations 1
    expect "$1" max_slew_violations 2
    expect "$1" max_cap_violations 1
    expect "$1" route_violations 7
    expect "$1" power_slow_uw 1000.00
    expect "$1" power_fast_uw 2500.00
}

cp -r "$good" "$work/known"
check_known "$work/known"

# The fast corner first in the power report
variant corners_swapped python3 -c "
import re
path = '$finish'
text = open(path).read()
head, rest = text.split('Corner: slow', 1)
slow, fast = rest.split('Corner: fast', 1)
open(path, 'w').write(head + 'Corner: fast' + fast.rstrip() + '\n\nCorner: slow' + slow)"
check_known "$work/corners_swapped"

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

must_fail() {   # name
    if bash "$root/flow/figures.sh" "$work/$1" > "$work/$1.out" 2>&1; then
        fail "$1 gave figures"
    elif grep -qE '^[a-z_]+ = ' "$work/$1.out" && grep -qE '^(setup|hold)_slack_ps = ' "$work/$1.out"; then
        fail "$1 printed slack before failing"
    fi
}

variant no_cap_section sed -i '/^finish max_cap_violation_count$/,+3d' "$finish"
must_fail no_cap_section
variant slack_twice sed -i 's/^worst slack max -12.5$/worst slack max -12.5\nworst slack max -3.0/' "$finish"
must_fail slack_twice
variant slack_garbled sed -i 's/^worst slack max -12.5$/worst slack max n\/a/' "$finish"
must_fail slack_garbled
variant no_fast_power sed -i '/^Corner: fast$/,$d' "$finish"
must_fail no_fast_power
variant no_metrics rm "$stage/6_report.json"
must_fail no_metrics
variant hold_twice sed -i 's/^\(\s*"finish__timing__hold__ws": 8.25,\)$/\1\n\1/' "$stage/6_report.json"
must_fail hold_twice
variant no_antenna sed -i '/ANT-0002/d' "$stage/5_2_route.log"
must_fail no_antenna
variant no_route_metrics rm "$stage/5_2_route.json"
must_fail no_route_metrics
must_fail missing_folder

if (( failures > 0 )); then
    echo "flow_figures_test: $failures failures"
    exit 1
fi
echo "flow_figures_test: PASS"
