#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# logic.sh         Logic bench around the loop model and reset test
# ---------------------------------------------------------------------------
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?run from signoff}
source "$root/benches/lib.sh"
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
# The cases run as bench_jobs shards (lib.sh) of consecutive cases, so the
# cases of one condition mostly share a shard and the reference measured
# for them.
# Every line is a case verdict, a comment or a figure; anything else, a
# count that disagrees with the verdicts, a shard that stopped or a missing
# share fails the bench.

check_cases() {   # log shares_wanted
    awk -v shares="$2" '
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
            for (share = 1; share <= shares; share++)
                if (!(("cal_done_share_noise" share) in value)) { print "no share at noise " share; bad = 1 }
            exit bad
        }' "$1" >&2 || fail "the case log of $1 is not complete"
}

list=$("$bench" "$params" --list) || fail "the case runner could not list its cases"
mapfile -t names <<< "$list"
(( ${#names[@]} > 1 )) || fail "the case list holds ${#names[@]} case"
per=$(( (${#names[@]} + bench_jobs - 1) / bench_jobs ))
for (( s = 0; s * per < ${#names[@]}; s++ )); do
    mkdir -p "$run/shard_$s"
    job_start "$run/shard_$s" "$root/$bench" "$root/$params" "${names[@]:s * per:per}"
done
job_wait
for folder in "${job_folders[@]}"; do
    job_done "$folder"
    check_cases "$folder/run.log" 0
done

# The shards' logs joined in case order, with their counts summed
cases=0
failures=0
{
    for folder in "${job_folders[@]}"; do
        grep -vE '^(cases|failures) = ' "$folder/run.log" || true
        cases=$(( cases + $(sed -nE 's/^cases = ([0-9]+)$/\1/p' "$folder/run.log") ))
        failures=$(( failures + $(sed -nE 's/^failures = ([0-9]+)$/\1/p' "$folder/run.log") ))
    done
    echo "cases = $cases"
    echo "failures = $failures"
} > "$run/cases.log"
check_cases "$run/cases.log" 2
[ "$cases" = "${#names[@]}" ] || fail "$cases cases ran of the ${#names[@]} listed"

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
