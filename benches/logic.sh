#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# logic.sh         Logic bench around the loop model and reset test
# ---------------------------------------------------------------------------
set -euo pipefail

run=${SIGNOFF_DIR:?run from signoff}
bench=build/bin/logicbench
own_tests=build/tests/verif_test
reset_test=build/tests/logic/tb_reset.vvp
params=tests/cases/typical.params

fail() {
    echo "logic: $*" >&2
    exit 1
}

make -s "$bench" "$own_tests" "$reset_test" >&2

# ---------------------------------------------------------------------------
# The bench's own references and runner
# ---------------------------------------------------------------------------

"$own_tests" "$bench" tests/cases > "$run/verif_test.log" 2>&1 \
    || { cat "$run/verif_test.log" >&2; fail "the bench's own tests failed"; }

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
# Every line is a case verdict, a comment or a figure; anything else, a
# count that disagrees with the verdicts or a missing share fails the bench.

"$bench" "$params" > "$run/cases.log" 2> "$run/cases.err" \
    || { cat "$run/cases.err" >&2; fail "the case runner stopped"; }

awk '
    /^case [^ ]+: pass$/      { passed++; next }
    /^case [^ ]+: FAIL .+$/   { failed++; next }
    /^# /                     { next }
    /^[a-z0-9_]+ = [0-9.]+$/  { value[$1] = $3; seen[$1]++; next }
                              { print "unparsed line " NR ": " $0; bad = 1 }
    END {
        for (name in seen) if (seen[name] > 1) { print "figure " name " printed twice"; bad = 1 }
        if (!("cases" in value) || !("failures" in value)) { print "no case count"; bad = 1 }
        else if (value["cases"] != passed + failed || value["failures"] != failed) {
            print "counts disagree with the verdicts"; bad = 1
        }
        for (share = 1; share <= 2; share++)
            if (!(("cal_done_share_noise" share) in value)) { print "no share at noise " share; bad = 1 }
        exit bad
    }' "$run/cases.log" >&2 || fail "the case log of $run/cases.log is not complete"

cat "$run/cases.log"

# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------
# The test stops with a non-zero status when it counts an unknown bit, so
# its status is judged together with the count it prints.

status=0
vvp -n "$reset_test" > "$run/tb_reset.log" 2>&1 || status=$?
if grep -qiE '^(error|vvp:)|: error' "$run/tb_reset.log"; then
    fail "the reset test reported an error; see $run/tb_reset.log"
fi
counts=$(grep -cE '^reset_unknowns = [0-9]+$' "$run/tb_reset.log" || true)
[ "$counts" = 1 ] || fail "the reset test printed $counts counts; see $run/tb_reset.log"
unknowns=$(sed -nE 's/^reset_unknowns = ([0-9]+)$/\1/p' "$run/tb_reset.log")
if [ "$unknowns" = 0 ]; then
    [ "$status" = 0 ] && grep -qx 'tb_reset: PASS' "$run/tb_reset.log" \
        || fail "the reset test counted no unknown bit but did not pass; see $run/tb_reset.log"
else
    grep -qx "tb_reset: $unknowns errors" "$run/tb_reset.log" \
        || fail "the reset test's count and verdict disagree; see $run/tb_reset.log"
fi
echo "reset_unknowns = $unknowns"
