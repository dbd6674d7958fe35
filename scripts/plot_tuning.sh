#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# plot_tuning.sh   Tuning curves of every band from the ring bench
# ---------------------------------------------------------------------------
# Reads the band end points that the ring bench printed at each corner, from
# the logs that make plots keeps, and draws each band as a line from 0.20 to
# 0.45 V.
set -euo pipefail

logs=${1:?folder of ring_CORNER.log}
output=${2:?output png}
label=${3:-ring bench}
data=$(mktemp -d)
trap 'rm -rf "$data"' EXIT

plots=()
for corner in tt ss ff; do
    log=$logs/ring_$corner.log
    [ -s "$log" ] || { echo "no ring log at $corner in $logs" >&2; exit 1; }
    for band in $(seq 0 15); do
        low=$(sed -nE "s/^f_lo_b${band}_ghz = ([-+0-9.eE]+)\s*$/\1/p" "$log" | tail -1)
        high=$(sed -nE "s/^f_hi_b${band}_ghz = ([-+0-9.eE]+)\s*$/\1/p" "$log" | tail -1)
        [ -n "$low" ] && [ -n "$high" ] || { echo "band $band missing in $log" >&2; exit 1; }
        printf '0.20 %s\n0.45 %s\n\n\n' "$low" "$high"
    done > "$data/$corner.dat"
done

gnuplot <<EOF
set terminal pngcairo size 800,600 font ",10"
set output "$output"
set title "Ring tuning curves, bands 0 to 15 (schematic, $label)"
set xlabel "vctrl (V)"
set ylabel "frequency (GHz)"
set grid
set key top left
set arrow from 0.2,5.0 to 0.45,5.0 nohead dt 2 lc rgb "black"
set arrow from 0.2,6.5 to 0.45,6.5 nohead dt 2 lc rgb "black"
plot "$data/tt.dat" with lines lw 2 lc rgb "#1f77b4" title "tt", \
     "$data/ss.dat" with lines lw 1 lc rgb "#d62728" title "ss", \
     "$data/ff.dat" with lines lw 1 lc rgb "#2ca02c" title "ff"
EOF
[ -s "$output" ] || { echo "no plot written" >&2; exit 1; }
