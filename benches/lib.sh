# ---------------------------------------------------------------------------
# lib.sh          Shared helpers of the command benches
# ---------------------------------------------------------------------------
# Sourced by the bench scripts, which run under set -euo pipefail.

# ---------------------------------------------------------------------------
# Logs and figures
# ---------------------------------------------------------------------------
# An ngspice log with any error line fails, since ngspice can abort with
# exit code 0, and so does a failed measure.

log_errors='^\s*(Error|ERROR|Fatal)|error:|simulation\(s\) aborted|Timestep too small|doAnalyses|Undefined parameter|Unable to open|measure.*failed|meas.*fail'

check_log() {   # log
    if grep -qiE "$log_errors" "$1"; then
        grep -iE "$log_errors" "$1" | head -5 >&2
        echo "errors in $1" >&2
        exit 1
    fi
}

simulate() {   # deck log
    ngspice -b "$1" > "$2" 2>&1 || { tail -20 "$2" >&2; exit 1; }
    check_log "$2"
}

figure() {   # name log: the one value printed as "name = value", failing when absent or repeated
    local values
    values=$(sed -nE "s/^$1 = ([-+0-9.eE]+)\s*$/\1/p" "$2")
    if [ -z "$values" ]; then
        echo "no figure $1 in $2" >&2
        exit 1
    fi
    if [ "$(wc -l <<< "$values")" -ne 1 ]; then
        echo "figure $1 is printed more than once in $2" >&2
        exit 1
    fi
    echo "$values"
}

calc() { awk "BEGIN { printf \"%.6e\", $1 }"; }

# ---------------------------------------------------------------------------
# Doubled wire load
# ---------------------------------------------------------------------------
# Copies a corner header with its one cwire line doubled and prints cwire_f
# of the copy. A header without exactly one plain numeric cwire line fails.

double_wire_load() {   # header copy
    local lines value doubled
    [ -s "$1" ] || { echo "missing header $1" >&2; exit 1; }
    lines=$(grep -cE '^\.param cwire\s*=' "$1" || true)
    if [ "$lines" != 1 ]; then
        echo "header $1 has $lines cwire lines, not one" >&2
        exit 1
    fi
    value=$(sed -nE 's/^\.param cwire\s*=\s*([0-9.]+([eE][-+]?[0-9]+)?)\s*$/\1/p' "$1")
    if [ -z "$value" ]; then
        echo "cwire in $1 is not a plain number: $(grep -E '^\.param cwire' "$1")" >&2
        exit 1
    fi
    doubled=$(calc "2 * $value")
    sed -E "s/^\.param cwire\s*=.*$/.param cwire=$doubled/" "$1" > "$2"
    echo "cwire_f = $(awk -v c="$doubled" 'BEGIN { printf "%.4f", c * 1e15 }')"
}

# ---------------------------------------------------------------------------
# Parallel jobs
# ---------------------------------------------------------------------------
# A job runs one command in its own folder, at most bench_jobs at once, and
# leaves its output in run.log, its exit code in rc and its CPU seconds in
# cpu_s there. Callers wait and then check every job with job_done, so a
# failed job is never skipped.

# signoff runs as many benches at once as it has cores, so a bench starts no
# more jobs than that either, and four at most.
cores=$(nproc)
bench_jobs=${BENCH_JOBS:-$(( cores < 4 ? cores : 4 ))}
job_pids=()
job_folders=()

# A bench that stops early takes its running jobs with it
job_cleanup() {
    local pid
    for pid in $(jobs -p); do
        pkill -P "$pid" 2> /dev/null || true
        kill "$pid" 2> /dev/null || true
    done
}
trap job_cleanup EXIT

job_start() {   # folder command...
    local folder=$1
    shift
    while (( $(jobs -rp | wc -l) >= bench_jobs )); do
        wait -n || true
    done
    rm -f "$folder/rc" "$folder/cpu_s"
    (
        cd "$folder"
        if "$@" > run.log 2>&1; then echo 0 > rc; else echo $? > rc; fi
        times > times.txt
        awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, ms, "m"); total += ms[1] * 60 + ms[2] }
                       printf "%.2f\n", total }' times.txt > cpu_s
    ) &
    job_pids+=($!)
    job_folders+=("$folder")
}

job_wait() {
    local pid
    for pid in "${job_pids[@]}"; do
        wait "$pid" || true
    done
    job_pids=()
}

job_done() {   # folder: fails unless the job exited 0
    local rc
    rc=$(cat "$1/rc" 2>/dev/null || echo missing)
    if [ "$rc" != 0 ]; then
        echo "job in $1 ended with exit code $rc" >&2
        tail -20 "$1/run.log" >&2
        exit 1
    fi
}

# ngspice job on a plain deck: fit.inc in the folder carries the corner's
# header, the netlist and any .param overrides.
deck_start() {   # folder deck netlist [name=value...]
    local folder=$1 deck=$2 netlist=$3
    shift 3
    mkdir -p "$folder"
    {
        echo ".include $SIGNOFF_HEADER"
        echo ".include $netlist"
        local pair
        for pair in "$@"; do
            echo ".param ${pair%%=*} = ${pair#*=}"
        done
    } > "$folder/fit.inc"
    job_start "$folder" ngspice -b "$deck"
}

deck_done() {   # folder: exit code, then the log
    job_done "$1"
    check_log "$1/run.log"
}
