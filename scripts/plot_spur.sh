#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# plot_spur.sh    Spur spectrum at code 128 and after trim
# ---------------------------------------------------------------------------
set -euo pipefail

folder=${1:?model bench folder of one corner}
output=${2:?output png}
label=${3:-model bench}

# Inputs, one spectrum and its log for each code
check_spectrum() {   # file
    [ -s "$1" ] || { echo "missing $1" >&2; exit 1; }
    grep -qx '# offset_hz level_dbc' "$1" || { echo "$1: the columns are not offset_hz level_dbc" >&2; exit 1; }
    awk '!/^#/ {
            if (NF != 2 || $1 !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/ || $2 !~ /^-?[0-9]+(\.[0-9]+)?$/) { bad = NR; exit }
            rows++
        }
        END { if (bad) { print FILENAME ":" bad ": garbled line" > "/dev/stderr"; exit 1 }
              if (rows < 2) { print FILENAME ": fewer than two bins" > "/dev/stderr"; exit 1 } }' "$1"
}

figure() {   # name log
    local values
    values=$(sed -nE "s/^$1 = ([0-9.eE+-]+)\s*$/\1/p" "$2")
    [ -n "$values" ] && [ "$(wc -l <<< "$values")" = 1 ] || { echo "$2: no single $1" >&2; exit 1; }
    echo "$values"
}

for name in mid trimmed; do
    check_spectrum "$folder/spur_spectrum_$name.txt"
    [ -s "$folder/spur_spectrum_$name.log" ] || { echo "missing $folder/spur_spectrum_$name.log" >&2; exit 1; }
done
mid_code=$(figure held_code "$folder/spur_spectrum_mid.log")
mid_dbc=$(figure spur_dbc "$folder/spur_spectrum_mid.log")
trimmed_code=$(figure held_code "$folder/spur_spectrum_trimmed.log")
trimmed_dbc=$(figure spur_dbc "$folder/spur_spectrum_trimmed.log")
seed=$(sed -nE 's/^# seed([0-9]+)_f1$/\1/p' "$folder/spur_spectrum_trimmed.log")
[ -n "$seed" ] || { echo "$folder/spur_spectrum_trimmed.log names no seed" >&2; exit 1; }
corner=$(sed -nE 's/^# phase spectrum of the model at ([a-z_]+),.*/\1/p' "$folder/spur_spectrum_trimmed.txt")
[ -n "$corner" ] || { echo "$folder/spur_spectrum_trimmed.txt: no corner in its heading" >&2; exit 1; }

# Plot
gnuplot <<EOF
set terminal png size 720,500 font ",9"
set output "$output"
set title "CLKOUT phase spectrum at $corner, N.F = 23 + 1/64, mismatch seed $seed (model, $label)"
set xlabel "offset from the carrier (Hz)"
set ylabel "level of a line (dBc), 30.5 kHz bins, flat-top window"
set logscale x
set format x "10^{%L}"
set xrange [1e6:1.25e8]
set yrange [-140:-30]
set grid
set key bottom left
set arrow from 1e6,-35 to 1.25e8,-35 nohead dt 2 lc rgb "black"
set label "limit -35 dBc" at 1.1e6,-33
plot "$folder/spur_spectrum_mid.txt" using 1:2 with lines lw 1 lc rgb "#d62728" \
         title "gain code $mid_code, largest line $mid_dbc dBc", \
     "$folder/spur_spectrum_trimmed.txt" using 1:2 with lines lw 1 lc rgb "#1f77b4" \
         title "trimmed code $trimmed_code, largest line $trimmed_dbc dBc"
EOF
[ -s "$output" ] || { echo "no plot written" >&2; exit 1; }
