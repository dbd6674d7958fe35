#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# plot_phase_noise.sh   Phase noise by source from the model bench
# ---------------------------------------------------------------------------
set -euo pipefail

folder=${1:?model bench folder of one corner}
output=${2:?output png}
label=${3:-model bench}
noise=$folder/phase_noise.txt
budget=$folder/jitter.txt
columns="offset_hz ring pump resistor divider detector buffer reference total"

# Inputs
[ -s "$noise" ] || { echo "no phase noise in $folder" >&2; exit 1; }
[ -s "$budget" ] || { echo "no jitter budget in $folder" >&2; exit 1; }
grep -qx "# $columns" "$noise" || { echo "$noise: the columns are not $columns" >&2; exit 1; }
awk '!/^#/ {
        if (NF != 9) { bad = NR; exit }
        for (i = 1; i <= 9; i++) if ($i !~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/) { bad = NR; exit }
        rows++
    }
    END { if (bad) { print FILENAME ":" bad ": garbled line" > "/dev/stderr"; exit 1 }
          if (rows < 2) { print FILENAME ": fewer than two points" > "/dev/stderr"; exit 1 } }' "$noise"

picoseconds() {   # key
    local values
    values=$(sed -nE "s/^$1 = ([0-9.eE+-]+)\s*$/\1/p" "$budget")
    [ -n "$values" ] && [ "$(wc -l <<< "$values")" = 1 ] \
        || { echo "$budget: no single $1" >&2; exit 1; }
    printf '%.2f' "$values"
}

corner=$(sed -nE 's/^# L\(f\) in dBc\/Hz at ([a-z_]+),.*/\1/p' "$noise")
[ -n "$corner" ] || { echo "$noise: no corner in its heading" >&2; exit 1; }
ring=$(picoseconds rj_ring_ps)
pump=$(picoseconds rj_pump_ps)
resistor=$(picoseconds rj_resistor_ps)
divider=$(picoseconds rj_divider_ps)
detector=$(picoseconds rj_detector_ps)
buffer=$(picoseconds rj_buffer_ps)
reference=$(picoseconds rj_reference_ps)
quant=$(picoseconds rj_quant_ps)
total=$(picoseconds rj_ps)

# Plot
gnuplot <<EOF
set terminal png size 720,500 font ",9"
set output "$output"
set title "Phase noise by source at $corner, N.F = 23 + 1/64 (estimate, $label)"
set xlabel "offset from the carrier (Hz)"
set ylabel "L(f) (dBc/Hz)"
set logscale x
set format x "10^{%L}"
set xrange [1e4:1e8]
set yrange [-170:-80]
set grid
set key bottom left font ",9"
plot "$noise" using 1:9 with lines lw 3 lc rgb "black" title "total, $total ps rms with the quantisation lines ($quant ps)", \
     "$noise" using 1:2 with lines lw 2 lc rgb "#d62728" title "ring, $ring ps", \
     "$noise" using 1:3 with lines lw 2 lc rgb "#1f77b4" title "pump, offset sink, DAC and bias, $pump ps", \
     "$noise" using 1:4 with lines lw 1 lc rgb "#2ca02c" title "filter resistor, $resistor ps", \
     "$noise" using 1:5 with lines lw 1 lc rgb "#9467bd" title "divider, $divider ps", \
     "$noise" using 1:6 with lines lw 1 lc rgb "#8c564b" title "detector, $detector ps", \
     "$noise" using 1:7 with lines lw 1 dt 2 lc rgb "#7f7f7f" title "buffer, $buffer ps", \
     "$noise" using 1:8 with lines lw 1 dt 3 lc rgb "#ff7f0e" title "reference (assumed), $reference ps"
EOF
[ -s "$output" ] || { echo "no plot written" >&2; exit 1; }
