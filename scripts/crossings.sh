#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# crossings.sh     Block benches at the corner crossings
# ---------------------------------------------------------------------------
# Run from the project root by make crossings. Every bench runs at one
# corner a call of signoff sim, since a call with several corners runs them
# all at once. The runs of one bench go in turn, because a new run of a
# bench empties its folder.

set -euo pipefail

config=benches/crossings.toml
out=build/crossings
crossings=(ss_cold ff_hot_low ss_passive_low ff_passive_high)
read -ra corners <<< "${CROSSINGS_CORNERS:-${crossings[*]}}"
read -ra benches <<< "${CROSSINGS_BENCHES:-ring ripple temperature divider detector pump bias preset sensor_hold sensor}"
parallel=${CROSSINGS_JOBS:-2}

# A command bench starts its own simulations one at a time unless BENCH_JOBS
# is given, so that at most CROSSINGS_JOBS ngspice run at once.
export BENCH_JOBS=${BENCH_JOBS:-1}

command -v signoff > /dev/null || { echo "signoff is not installed" >&2; exit 1; }
mkdir -p "$out"

# ---------------------------------------------------------------------------
# One bench at every corner
# ---------------------------------------------------------------------------
# signoff sim exits non-zero both when a run fails and when a row misses its
# limit. A run counts as done when signoff printed a status for every row
# and one at least was missed, and as failed when a row was not measured or
# a bench with no row exited non-zero.

run_bench() {   # bench
    local bench=$1 corner rc status folder log commit changed
    for corner in "${corners[@]}"; do
        rm -f "$out/${bench}_${corner}".*
        commit=$(git rev-parse --short HEAD)
        changed=$(git status --porcelain -- spice benches src signoff | cut -c4- | tr '\n' ' ')
        rc=0
        signoff sim "$config" "$bench" --corner "$corner" > "$out/${bench}_${corner}.out" 2>&1 || rc=$?

        if [ "$rc" = 0 ]; then
            status=ran
        elif grep -q '^row .*, not measured' "$out/${bench}_${corner}.out"; then
            status=failed
        elif grep -q '^row .*, missed' "$out/${bench}_${corner}.out"; then
            status=missed
        else
            status=failed
        fi

        folder=build/signoff/crossings.sim.$bench/spec/$bench/$corner
        log=$folder/run.log
        [ -f "$log" ] || log=$folder/command.log
        if [ -f "$log" ]; then
            cp "$log" "$out/${bench}_${corner}.log"
        else
            status=failed
        fi

        {
            echo "$bench $corner $status"
            echo "commit $commit"
            [ -z "$changed" ] || echo "changed since the commit: $changed"
        } > "$out/${bench}_${corner}.status"
        echo "$bench $corner: $status"
    done
}

# ---------------------------------------------------------------------------
# Benches in parallel, up to CROSSINGS_JOBS at once
# ---------------------------------------------------------------------------

stop_jobs() {
    local pid
    for pid in $(jobs -p); do
        pkill -P "$pid" 2> /dev/null || true
        kill "$pid" 2> /dev/null || true
    done
}
trap stop_jobs EXIT

for bench in "${benches[@]}"; do
    while (( $(jobs -rp | wc -l) >= parallel )); do
        wait -n || true
    done
    run_bench "$bench" > "$out/$bench.progress" 2>&1 &
done
wait

# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------
# The summary holds every run kept in the folder, each with the commit it
# ran at, since benches can be rerun alone. Only the runs of this call count
# towards the exit code, and one that left no status line failed.

failures=0
for bench in "${benches[@]}"; do
    for corner in "${corners[@]}"; do
        status=failed
        [ -f "$out/${bench}_${corner}.status" ] && read -r _ _ status < "$out/${bench}_${corner}.status"
        if [ "$status" = failed ]; then
            failures=$((failures + 1))
        fi
    done
done
trap - EXIT

pattern=$(IFS='|'; echo "${crossings[*]}")
kept=$(ls "$out"/*.status 2> /dev/null | sed -E "s#.*/##; s#_($pattern)\.status\$##" | sort -u)
for bench in $kept; do
    for corner in "${crossings[@]}"; do
        if [ -f "$out/${bench}_${corner}.status" ]; then
            cat "$out/${bench}_${corner}.status"
            grep -E "^$bench $corner|^row " "$out/${bench}_${corner}.out" 2> /dev/null | sed 's/^/    /' || true
        fi
    done
done > "$out/summary.txt"

cat "$out/summary.txt"
if (( failures > 0 )); then
    echo "$failures runs at the crossings failed, logs in $out" >&2
    exit 1
fi
