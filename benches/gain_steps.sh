#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# gain_steps.sh   Least and largest step of the fitted gain law
# ---------------------------------------------------------------------------
# usage: bash benches/gain_steps.sh PARAMS
# A step is the factor's rise into a code, in LSB of the mean step from
# code 0 to 255, and is printed with the code it rises into. The law must
# list every code from 0 to 255 once, in order.
set -euo pipefail

params=${1:?usage: gain_steps.sh PARAMS}
[ -s "$params" ] || { echo "gain_steps: missing $params" >&2; exit 1; }

awk '
function fail(message) { print "gain_steps: " FILENAME ": " message > "/dev/stderr"; failed = 1; exit 1 }
function number(text) { return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }

$1 == "dac_gain_codes" || $1 == "dac_gain_factor" {
    if ($2 != "=") fail("no = after " $1)
    if (seen[$1]++) fail($1 " is given twice")
    count[$1] = NF - 2
    for (i = 3; i <= NF; i++) {
        if (!number($i)) fail($1 " holds \"" $i "\"")
        value[$1, i - 3] = $i + 0
    }
}

END {
    if (failed) exit 1
    if (!seen["dac_gain_codes"]) fail("no dac_gain_codes")
    if (!seen["dac_gain_factor"]) fail("no dac_gain_factor")
    if (count["dac_gain_codes"] != 256) fail(count["dac_gain_codes"] " gain codes, not 256")
    if (count["dac_gain_factor"] != 256) fail(count["dac_gain_factor"] " gain factors, not 256")
    for (c = 0; c < 256; c++) {
        if (value["dac_gain_codes", c] != c) fail("gain code " c " is listed as " value["dac_gain_codes", c])
        factor[c] = value["dac_gain_factor", c]
    }

    lsb = (factor[255] - factor[0]) / 255
    if (!(lsb > 0)) fail("the factor at code 255 does not lie above that at code 0")

    for (c = 1; c < 256; c++) {
        step = (factor[c] - factor[c - 1]) / lsb
        if (c == 1 || step < least) { least = step; least_code = c }
        if (c == 1 || step > largest) { largest = step; largest_code = c }
    }
    printf "gain_lsb_factor = %.6e\n", lsb
    printf "gain_factor_0 = %.6f\n", factor[0]
    printf "gain_factor_255 = %.6f\n", factor[255]
    printf "gain_step_min_lsb = %.4f\n", least
    printf "gain_step_min_code = %d\n", least_code
    printf "gain_step_max_lsb = %.4f\n", largest
    printf "gain_step_max_code = %d\n", largest_code
}' "$params"
