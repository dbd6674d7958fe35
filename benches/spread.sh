#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# spread.sh       Deviations of seeded currents from nominal
# ---------------------------------------------------------------------------
# usage: bash benches/spread.sh TABLE CURRENT...
#
# TABLE starts with a line "net point NAME..." and holds one row a net and
# point, the nominal net and seeds seed1, seed2 and so on, each at the same
# points. The CURRENTs named take part in worst_dev_pct and worst_seed.
set -euo pipefail

table=${1:?usage: spread.sh TABLE CURRENT...}
shift
(( $# > 0 )) || { echo "spread.sh: name at least one current for the worst figure" >&2; exit 1; }
[ -s "$table" ] || { echo "spread.sh: missing or empty table $table" >&2; exit 1; }

awk -v picked="$*" '
function fail(text) { print "spread.sh: " text > "/dev/stderr"; failed = 1; exit 1 }
function number(text) { return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
function magnitude(x) { return x < 0 ? -x : x }

/^[ \t]*(#|$)/ { next }

# Header
!columns {
    if ($1 != "net" || $2 != "point" || NF < 3)
        fail("the first line must read net point NAME..., not: " $0)
    columns = NF
    for (c = 3; c <= NF; c++) {
        if ($c in column_of) fail("column " $c " is named twice")
        column_of[$c] = c
        name[c] = $c
    }
    next
}

# Rows
{
    if (NF != columns) fail("row with " NF " fields where the header has " columns ": " $0)
    if ($1 != "nominal" && $1 !~ /^seed[1-9][0-9]*$/) fail("net " $1 " is neither nominal nor seedN")
    if ($2 !~ /^[A-Za-z0-9_]+$/) fail("point " $2 " is not a plain name")
    if (($1, $2) in seen) fail("net " $1 " at point " $2 " is given twice")
    seen[$1, $2] = 1
    for (c = 3; c <= NF; c++) {
        if (!number($c)) fail("value " $c " of " $1 " at " $2 " is not a number")
        value[$1, $2, c] = $c + 0
    }
    if ($1 == "nominal") {
        points[++point_count] = $2
    } else {
        if (!($1 in is_seed)) { is_seed[$1] = 1; seeds[++seed_count] = $1 }
        seed_points[$1]++
    }
}

END {
    if (failed) exit 1
    if (!columns) fail("no header line")
    if (!point_count) fail("no nominal row")
    if (!seed_count) fail("no seed row")
    count = split(picked, chosen, " ")
    for (i = 1; i <= count; i++)
        if (!(chosen[i] in column_of)) fail("current " chosen[i] " is not a column")

    # Every seed at every nominal point, and nominal currents above zero
    for (p = 1; p <= point_count; p++)
        for (c = 3; c <= columns; c++)
            if (value["nominal", points[p], c] <= 0)
                fail("nominal " name[c] " at " points[p] " is not above zero")
    for (s = 1; s <= seed_count; s++) {
        if (seed_points[seeds[s]] != point_count) fail(seeds[s] " is not given at every nominal point")
        for (p = 1; p <= point_count; p++)
            if (!((seeds[s], points[p]) in seen)) fail(seeds[s] " lacks point " points[p])
    }

    # Seeds in number order, so the output and any tie do not follow the rows
    for (s = 1; s <= seed_count; s++) order[s] = substr(seeds[s], 5) + 0
    for (s = 2; s <= seed_count; s++)
        for (t = s; t > 1 && order[t - 1] > order[t]; t--) {
            swap = order[t]; order[t] = order[t - 1]; order[t - 1] = swap
        }

    # Largest deviation of each seed and current over the points, and of
    # each current over the seeds; a tie keeps the lower seed
    for (c = 3; c <= columns; c++) current_worst[c] = -1
    for (s = 1; s <= seed_count; s++) {
        net = "seed" order[s]
        for (c = 3; c <= columns; c++) {
            worst = 0
            for (p = 1; p <= point_count; p++) {
                deviation = 100 * (value[net, points[p], c] / value["nominal", points[p], c] - 1)
                if (p == 1 || magnitude(deviation) > magnitude(worst)) worst = deviation
            }
            printf "%s_%s_dev_pct = %.3f\n", net, name[c], worst
            if (magnitude(worst) > current_worst[c]) {
                current_worst[c] = magnitude(worst)
                current_seed[c] = order[s]
            }
        }
    }
    for (c = 3; c <= columns; c++) {
        printf "%s_dev_worst_pct = %.3f\n", name[c], current_worst[c]
        printf "%s_worst_seed = %d\n", name[c], current_seed[c]
    }

    overall = -1
    for (i = 1; i <= count; i++) {
        c = column_of[chosen[i]]
        if (current_worst[c] > overall || (current_worst[c] == overall && current_seed[c] < overall_seed)) {
            overall = current_worst[c]
            overall_seed = current_seed[c]
        }
    }
    printf "worst_dev_pct = %.3f\n", overall
    printf "worst_seed = %d\n", overall_seed
}
' "$table"
