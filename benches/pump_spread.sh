#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# pump_spread.sh  Pump and DAC currents over twenty mismatch seeds
# ---------------------------------------------------------------------------
# usage: bash benches/pump_spread.sh [DIR]
# Run from the project's root with the corner's SIGNOFF_* variables set. The
# runs go to DIR, by default SIGNOFF_DIR, and the figures to stdout.
set -euo pipefail

root=$PWD
source "$root/benches/lib.sh"
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"

out=${1:-${SIGNOFF_DIR:?run from signoff or name a folder}}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
# The DAC is reported beside the pump but stays out of worst_dev_pct, since
# the trim takes out its full-scale error.

seeds=$(seq 1 20)
sigma=0.01
points=(v200 v325 v450)
currents=(up dn offset dac)
pump_currents=(up dn offset)
deck=$root/benches/pump_spread.sp

[ -x "$root/build/bin/mismatch" ] || { echo "missing build/bin/mismatch: run make all" >&2; exit 1; }
for file in "$deck" "$root/benches/spread.sh"; do
    [ -e "$file" ] || { echo "missing $file" >&2; exit 1; }
done

# ---------------------------------------------------------------------------
# Netlists and runs
# ---------------------------------------------------------------------------
# Seed N puts delvtrand of sigma 10 mV from random seed N on every device,
# as the model bench's seeds do.

nets=(nominal)
declare -A netlist=([nominal]=$SIGNOFF_NETLIST)
mkdir -p "$out/netlists"
for seed in $seeds; do
    "$root/build/bin/mismatch" --seed "$seed" --sigma "$sigma" "$SIGNOFF_NETLIST" \
        "$out/netlists/seed$seed.spice" > "$out/netlists/seed$seed.txt"
    nets+=("seed$seed")
    netlist[seed$seed]=$out/netlists/seed$seed.spice
done

for net in "${nets[@]}"; do
    deck_start "$out/$net" "$deck" "${netlist[$net]}"
done
job_wait
for net in "${nets[@]}"; do
    deck_done "$out/$net"
done

# ---------------------------------------------------------------------------
# Table and deviations
# ---------------------------------------------------------------------------

table=$out/currents.txt
{
    echo "net point ${currents[*]}"
    for net in "${nets[@]}"; do
        for point in "${points[@]}"; do
            row="$net $point"
            for current in "${currents[@]}"; do
                row+=" $(figure "${current}_a_$point" "$out/$net/run.log")"
            done
            echo "$row"
        done
    done
} > "$table"

echo "# pump_spread at $SIGNOFF_CORNER, seeds 1 to 20 of 10 mV delvtrand, vctrl 0.20, 0.325 and 0.45 V"
for point in "${points[@]}"; do
    for current in "${currents[@]}"; do
        value=$(figure "${current}_a_$point" "$out/nominal/run.log")
        echo "nominal_${current}_ua_$point = $(awk -v a="$value" 'BEGIN { printf "%.2f", a * 1e6 }')"
    done
done
bash "$root/benches/spread.sh" "$table" "${pump_currents[@]}" > "$out/spread.txt"
cat "$out/spread.txt"

# CPU of the runs and of this script. times must not run in a pipe, where a
# subshell would report its own children only.
times > "$out/times.txt"
awk 'NR == 2 {
    n = split($1 " " $2, part, " ")
    for (i = 1; i <= n; i++) { split(part[i], ms, "m"); total += ms[1] * 60 + ms[2] }
    printf "cpu_s = %.1f\n", total }' "$out/times.txt"
