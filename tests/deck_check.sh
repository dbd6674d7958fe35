# ---------------------------------------------------------------------------
# deck_check.sh   Checks shared by the deck tests
# ---------------------------------------------------------------------------
# Sourced by a deck test, which sets test_name and, for every case it runs,
# log and status.

failures=0
error_pattern='^\s*(Error|ERROR|Fatal)|error:|simulation\(s\) aborted|Timestep too small|doAnalyses|Undefined parameter|Unable to open|measure.*failed|meas.*fail'

fail() { echo "$test_name: $*"; failures=$((failures + 1)); }

figure() {   # key: the value printed once under the key, or empty
    local values
    values=$(sed -nE "s/^$1 = ([-+0-9.eE]+)\s*$/\1/p" "$log")
    [ "$(wc -l <<< "$values")" -eq 1 ] && echo "$values"
}

expect() {   # case key value tolerance (absolute)
    local value
    value=$(figure "$2")
    if [ -z "$value" ]; then
        fail "$1: $2 missing or printed twice"
    elif ! awk -v a="$value" -v b="$3" -v t="$4" 'BEGIN { exit !((a - b) <= t && (b - a) <= t) }'; then
        fail "$1: $2 = $value, expected $3 within $4"
    fi
}

expect_percent() {   # case key value percent
    local value
    value=$(figure "$2")
    if [ -z "$value" ]; then
        fail "$1: $2 missing or printed twice"
    elif ! awk -v a="$value" -v b="$3" -v p="$4" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d <= p / 100 * (b < 0 ? -b : b)) }'; then
        fail "$1: $2 = $value, expected $3 within $4 %"
    fi
}

expect_clean() {   # case
    [ "$status" -eq 0 ] || fail "$1: ngspice exited with $status"
    if grep -qiE "$error_pattern" "$log"; then
        fail "$1: error in the log: $(grep -iE "$error_pattern" "$log" | head -1)"
    fi
}

expect_failure() {   # case
    if [ "$status" -eq 0 ] && ! grep -qiE "$error_pattern" "$log"; then
        fail "$1: the deck passed"
    fi
}

finish() {
    if [ "$failures" -ne 0 ]; then
        echo "$test_name: $failures failures"
        exit 1
    fi
    echo "$test_name: PASS"
}
