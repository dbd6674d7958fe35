#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# wire2.sh        Ring, ripple and model benches with wire loads doubled
# ---------------------------------------------------------------------------
# usage: bash benches/wire2.sh ring [FIRST LAST]|ripple|model
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?run from signoff}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
source "$root/benches/lib.sh"

bench=${1:-}
case "$bench" in
    ring|ripple|model) ;;
    *) echo "usage: bash benches/wire2.sh ring [FIRST LAST]|ripple|model" >&2; exit 1 ;;
esac

# A span of bands for a short check of the ring, all 16 by default
first_band=${2:-0}
last_band=${3:-15}
if ! [[ $first_band =~ ^([0-9]|1[0-5])$ && $last_band =~ ^([0-9]|1[0-5])$ ]] \
        || (( first_band >= last_band )) || { [ "$bench" != ring ] && (( $# > 1 )); }; then
    echo "give the ring two bands from 0 to 15, the first below the last, and the others none" >&2
    exit 1
fi

# ---------------------------------------------------------------------------
# Doubled header
# ---------------------------------------------------------------------------

header=$run/header_wire2.spice
double_wire_load "$SIGNOFF_HEADER" "$header"
cwire=$(sed -nE 's/^\.param cwire=//p' "$header")

# Figure lines of a bench's log, as they are, failing on a log without any
reprint() {   # log
    if ! grep -qE '^[A-Za-z_][A-Za-z0-9_]* = ' "$1"; then
        echo "no figures in $1" >&2
        exit 1
    fi
    grep -E '^([A-Za-z_][A-Za-z0-9_]* = |# )' "$1"
}

# ---------------------------------------------------------------------------
# Ring deck
# ---------------------------------------------------------------------------
# The deck's own includes of spice/ are replaced by the doubled header and
# the netlist, behind its title line, as signoff does for a deck bench.

ring() {
    local deck=$root/benches/ring.sp folder=$run/ring
    mkdir -p "$folder"
    if ! grep -qE '^\.include spice/' "$deck"; then
        echo "$deck has no .include spice/ line to replace" >&2
        exit 1
    fi
    {
        head -n 1 "$deck"
        echo ".include $header"
        echo ".include $SIGNOFF_NETLIST"
        tail -n +2 "$deck" | grep -vE '^\.include spice/' \
            | sed "s/^\.control\$/.param first_band=$first_band last_band=$last_band\n.control/"
    } > "$folder/run.sp"
    grep -qx ".param first_band=$first_band last_band=$last_band" "$folder/run.sp" \
        || { echo "$deck has no .control line for the band span" >&2; exit 1; }
    (cd "$folder" && simulate run.sp run.log)
    for name in fmin_ghz fmax_ghz overlap_pct power_mw; do
        echo "$name = $(figure "$name" "$folder/run.log")"
    done
    local band
    for band in $(seq "$first_band" "$last_band"); do
        for name in f_lo_b${band}_ghz f_hi_b${band}_ghz kvco_b${band}_ghz_per_v; do
            echo "$name = $(figure "$name" "$folder/run.log")"
        done
    done
}

# ---------------------------------------------------------------------------
# Ripple and model benches
# ---------------------------------------------------------------------------
# Both run as they are under the doubled header, each in its own folder,
# with SIGNOFF_CWIRE doubled as well. The model runs mismatch seeds 1 and 4
# only, about 12 CPU minutes a corner before the noise runs, against 20 for
# all five. In a five-seed run of the model bench, seeds 1 and 4 gave the
# worst residuals at tt and ff, and ff came nearest to its limit (2.74 % at
# seed 4). Its rows take the phase margin and the residual, so the trims
# next to 5.0 and 6.5 GHz and the spread run are left out.

command_bench() {   # script [name=value...]
    local script=$1 folder=$run/$bench
    shift
    mkdir -p "$folder"
    if ! env "$@" SIGNOFF_HEADER="$header" SIGNOFF_CWIRE="$cwire" SIGNOFF_DIR="$folder" \
            bash "$root/benches/$script" > "$folder/command.log" 2>&1; then
        tail -20 "$folder/command.log" >&2
        echo "benches/$script failed with the doubled wire load" >&2
        exit 1
    fi
    reprint "$folder/command.log"
}

case "$bench" in
    ring)   ring ;;
    ripple) command_bench ripple.sh ;;
    model)  command_bench model.sh MODEL_SEEDS="1 4" MODEL_EXTRAS=0 ;;
esac
