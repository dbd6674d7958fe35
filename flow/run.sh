#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh           Stock ORFS flow of bausyn_logic and its figures
# ---------------------------------------------------------------------------
# usage: bash flow/run.sh [WORK]   (WORK defaults to $SIGNOFF_DIR/orfs)
set -euo pipefail

root=$PWD
[ -f "$root/flow/config.mk" ] || { echo "run from the project's root" >&2; exit 1; }
work=${1:-${SIGNOFF_DIR:?run from signoff or name a work folder}/orfs}
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------
# Yosys's abc hangs with a long TMPDIR, so the flow gets /tmp.

# The work folder is emptied first, so only one that a flow made is taken
if [ -d "$work" ] && [ -n "$(ls -A "$work")" ] && [ ! -f "$work/flow.log" ]; then
    echo "$work holds files that no flow wrote" >&2
    exit 1
fi
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" BAUSYN_ROOT="$root" WORK_HOME="$work" \
        NUM_CORES="$(nproc)" > flow.log 2>&1); then
    tail -30 "$work/flow.log" >&2
    echo "the flow failed, log in $work/flow.log" >&2
    exit 1
fi

bash "$root/flow/figures.sh" "$work"
