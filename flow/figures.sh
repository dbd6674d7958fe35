#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# figures.sh       Slack, violations and power of a finished flow
# ---------------------------------------------------------------------------
# usage: bash flow/figures.sh WORK
set -euo pipefail

work=${1:?usage: bash flow/figures.sh WORK}
reports=$work/reports/asap7/bausyn_logic/base
logs=$work/logs/asap7/bausyn_logic/base

# ---------------------------------------------------------------------------
# Report sections
# ---------------------------------------------------------------------------
# A section is the block under a '====' rule whose title line names it. Each
# must be there exactly once, or the bench fails.

section() {   # file title
    local text count
    [ -s "$1" ] || { echo "missing report $1" >&2; exit 1; }
    count=$(grep -cxF "$2" "$1" || true)
    [ "$count" = 1 ] || { echo "section '$2' appears $count times in $1" >&2; exit 1; }
    text=$(awk -v title="$2" '
        $0 == title { inside = 1; next }
        inside && /^={10,}$/ { exit }
        inside && !/^-{10,}$/ { print }' "$1")
    [ -n "$text" ] || { echo "section '$2' of $1 is empty" >&2; exit 1; }
    echo "$text"
}

number() {   # label text: the one number after label
    local values
    values=$(sed -nE "s/^$1 +([-+0-9.eE]+)\s*$/\1/p" <<< "$2")
    [ -n "$values" ] && [ "$(wc -l <<< "$values")" = 1 ] \
        || { echo "no single '$1' line in: $2" >&2; exit 1; }
    echo "$values"
}

finish=$reports/6_finish.rpt

# One metric of a stage's JSON, failing when absent or repeated
metric() {   # file key
    local values
    [ -s "$1" ] || { echo "missing metrics $1" >&2; exit 1; }
    values=$(sed -nE "s/^\s*\"$2\": ([-+0-9.eE]+),?\s*$/\1/p" "$1")
    [ -n "$values" ] && [ "$(wc -l <<< "$values")" = 1 ] \
        || { echo "no single $2 in $1" >&2; exit 1; }
    echo "$values"
}

# Worst slack over both corners, in ps as the ASAP7 Liberty gives it. The
# finish report carries setup alone, so hold comes from the stage's metrics.
worst=$(section "$finish" "finish report_worst_slack")
setup_ps=$(number "worst slack max" "$worst")
hold_ps=$(metric "$logs/6_report.json" finish__timing__hold__ws)

# Violations: detailed-route DRC, antennas and the electrical limits
drc=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
antenna=$(sed -nE 's/^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$antenna" ] || { echo "no antenna count in $logs/5_2_route.log" >&2; exit 1; }

# Figures are printed only once every one of them is read
figures=()
electrical=0
for limit in slew cap fanout; do
    text=$(section "$finish" "finish max_${limit}_violation_count")
    count=$(number "max $limit violation count" "$text")
    figures+=("max_${limit}_violations = $count")
    electrical=$(( electrical + count ))
done

figures+=("drc_violations = $drc"
          "antenna_violations = $antenna"
          "route_violations = $(( drc + antenna + electrical ))"
          "setup_slack_ps = $setup_ps"
          "hold_slack_ps = $hold_ps")

# ---------------------------------------------------------------------------
# Power at the flow's default activity, each corner
# ---------------------------------------------------------------------------

power=$(section "$finish" "finish report_power")
for corner in slow fast; do
    total=$(awk -v corner="Corner: $corner" '
        $0 == corner { inside = 1; next }
        /^Corner: / { inside = 0 }
        inside && $1 == "Total" { print $5 }' <<< "$power")
    [[ $total =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]] \
        || { echo "no total power at the $corner corner in $finish" >&2; exit 1; }
    figures+=("power_${corner}_uw = $(awk -v w="$total" 'BEGIN { printf "%.2f", w * 1e6 }')")
done

printf '%s\n' "${figures[@]}"
