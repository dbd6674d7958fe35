#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# ripple.sh       Supply-ripple jitter of the ring at three frequencies
# ---------------------------------------------------------------------------
# Run by signoff from the project's root with the corner's SIGNOFF_*
# variables set. Every run folder is written under SIGNOFF_DIR. Arguments
# name the targets to run (5g0, 5g75, 6g5), all three by default.
set -euo pipefail

root=$PWD
source "$root/benches/lib.sh"
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_DIR:?}"

tool=$root/build/bin/tiemeasure
deck=$root/benches/ripple.sp
[ -x "$tool" ] || { echo "missing $tool: run make all" >&2; exit 1; }
[ -e "$deck" ] || { echo "missing $deck" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
# Without ripple the time-interval error stays under 0.3 ps from 5 ns on,
# so the start-up is over by then. The error repeats with the ripple, and
# over the first two of five ripple periods it came within 0.2 ps of the
# five-period figure at every corner (doc/notes.rst).

settle=5e-9
periods=2
declare -A target=([5g0]=5.0e9 [5g75]=5.75e9 [6g5]=6.5e9)
labels=("$@")
(( ${#labels[@]} > 0 )) || labels=(5g0 5g75 6g5)
for label in "${labels[@]}"; do
    [ -n "${target[$label]:-}" ] || { echo "unknown target '$label': give 5g0, 5g75 or 6g5" >&2; exit 1; }
done
declare -A band vctrl

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

for label in "${labels[@]}"; do
    deck_start "$SIGNOFF_DIR/$label" "$deck" "$SIGNOFF_NETLIST" ftarget="${target[$label]}" \
        settle="$settle" periods="$periods"
done
job_wait

cpu=0
for label in "${labels[@]}"; do
    folder=$SIGNOFF_DIR/$label
    deck_done "$folder"
    [ -s "$folder/clkout.txt" ] || { echo "no CLKOUT record in $folder" >&2; exit 1; }
    band[$label]=$(figure band "$folder/run.log")
    vctrl[$label]=$(figure vctrl_v "$folder/run.log")
    cpu=$(calc "$cpu + $(cat "$folder/cpu_s")")
done

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# The tool prints nothing unless every run measures and every pin carries
# 10 mV of ripple within 1 %.

runs=()
for label in "${labels[@]}"; do
    runs+=("$label=$SIGNOFF_DIR/$label/clkout.txt")
done
"$tool" --vdd "$SIGNOFF_VDD" --start "$settle" --periods "$periods" "${runs[@]}" \
    > "$SIGNOFF_DIR/tie.txt"
cat "$SIGNOFF_DIR/tie.txt"

for label in "${labels[@]}"; do
    echo "band_$label = ${band[$label]}"
    echo "vctrl_${label}_v = ${vctrl[$label]}"
done
echo "cpu_s = $cpu"
