#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# loop.sh          Settling and transistor runs of the closed loop
# ---------------------------------------------------------------------------
set -euo pipefail

root=$PWD
source "$root/benches/lib.sh"
run=${SIGNOFF_DIR:?run from signoff}
vdd=${SIGNOFF_VDD:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"

# LOOP_PART selects the runs: both (the bench), settle (make
# loop-behavioural) or full (make loop-full, the 128-cycle transistor run).
part=${LOOP_PART:-both}
case $part in both|settle|full) ;; *) echo "LOOP_PART must be both, settle or full" >&2; exit 1 ;; esac

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

fref=250e6
settle_cycles=128
window_cycles=64
compare_cycles=10
full_cycles=128
phase_step=0.4e-9                 # REF ahead of its locked position at the first compare
release=0.2e-9                    # rst_n rises
enabled_edge=5                    # first REF edge the detector sees after the release
gain_code=128
settle_tmax=50e-12

for file in build/bin/loopmeasure build/bin/bausynmodel build/cosim/loop_osc.so build/cosim/loop_run.so \
            benches/fit.sh; do
    [ -e "$file" ] || { echo "missing $file: run make all" >&2; exit 1; }
done

# N.F and the MASH start state are built into the logic libraries
generic() {   # name file
    local value
    value=$(sed -nE "s/^$1 = ([0-9]+)$/\1/p" "$2")
    [ -n "$value" ] || { echo "no $1 in $2" >&2; exit 1; }
    echo "$value"
}
cmp -s build/cosim/loop_osc/generics build/cosim/loop_run/generics \
    || { echo "the two loop libraries were built with different generics" >&2; exit 1; }
generics=build/cosim/loop_run/generics
n=$(generic n $generics)
fraction=$(generic f $generics)
acc1=$(generic acc1 $generics)
acc2=$(generic acc2 $generics)
ratio=$(awk -v n="$n" -v f="$fraction" 'BEGIN { printf "%.9g", n + f / 1048576 }')
target=$(calc "$ratio * $fref")
tvco=$(calc "1 / ($ratio * $fref)")
lead=$(calc "2 * $tvco + $phase_step")

cd "$run"

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Besides the errors that lib.sh looks for, a co-simulation that lost an
# output or fell out of step with ngspice fails a run, and so does a model
# or an include that was not found.
log_errors+='|Could not find|mismatched|behind vtime|impossible delay|in the past|can.t find model'

# run_deck FOLDER DECK: one ngspice in its own folder, CPU seconds to FOLDER/cpu_s
run_deck() {
    local folder=$1 deck=$2 times
    times=$( { TIMEFORMAT='%3U %3S'; time ngspice -b "$root/benches/$deck" > "$folder/run.log" 2>&1; } 2>&1 ) \
        || { tail -20 "$folder/run.log" >&2; echo "ngspice failed in $folder" >&2; return 1; }
    check_log "$folder/run.log"
    awk '{ printf "%.1f\n", $1 + $2 }' <<< "$times" > "$folder/cpu_s"
}

# CPU seconds of the fit, of every ngspice run made and of the model, and
# their sum, which is the bench's own
finish() {
    local total
    echo "fit_cpu_s = $fit_cpu"
    echo "bias_cpu_s = $(cat bias/cpu_s)"
    total=$(cat ./*/cpu_s | awk -v fit="$fit_cpu" -v model="${model_cpu:-0}" \
        '{ sum += $1 } END { printf "%.1f", sum + fit + model }')
    echo "cpu_s = $total"
}

cell() {   # name: one block from the signoff netlist, which marks each with "* NAME"
    grep -qx "\* $1" "$SIGNOFF_NETLIST" || { echo "no cell $1 in $SIGNOFF_NETLIST" >&2; exit 1; }
    awk -v block="$1" '/^\* (bias|pfd|cp|dac|lf|vco|div|buf|sensor|preset)$/ { keep = ($0 == "* " block) } keep' \
        "$SIGNOFF_NETLIST"
}

# ---------------------------------------------------------------------------
# Fit at the corner
# ---------------------------------------------------------------------------
# The ring's band frequencies and the divider's delays come from the fit
# decks of the model bench, run here again in the loop scope, which fits
# only what the model's step run uses. Benches share no results.

mkdir -p fit
{ TIMEFORMAT='%3U %3S'; time env -C "$root" bash benches/fit.sh "$run/fit" --loop "$target" > fit/fit.log 2>&1; } \
    2> fit/times || { tail -20 fit/fit.log >&2; exit 1; }
params=$run/fit/nominal.params
[ -s "$params" ] || { echo "the fit wrote no $params" >&2; exit 1; }
fit_cpu=$(awk 'NF == 2 { printf "%.1f", $1 + $2 }' fit/times)
[ -n "$fit_cpu" ] || { echo "no CPU time of the fit in fit/times" >&2; exit 1; }

key() {   # name: value list of a key of the parameter file
    local value
    value=$(sed -nE "s/^$1 *= *([^#]*[^# ]).*$/\1/p" "$params")
    [ -n "$value" ] || { echo "no key $1 in $params" >&2; exit 1; }
    echo "$value"
}

# Band nearest the target at mid-window, as the fit chose it, and the
# control voltage that gives the target on it, from the quadratic through
# the band's three points
[ "$(key fit_scope)" = loop ] || { echo "$params is not a loop-scope fit" >&2; exit 1; }
read -r v_low v_mid v_high <<< "$(key vco_vctrl_v)"
[ "$(key vco_points)" = 3 ] || { echo "the loop runs need vco_points = 3" >&2; exit 1; }
band=$(key vco_band)
[[ $band =~ ^([0-9]|1[0-5])$ ]] || { echo "vco_band = $band is no band from 0 to 15" >&2; exit 1; }
frequencies=$(key vco_b${band}_hz)
[ "$(wc -w <<< "$frequencies")" = 3 ] || { echo "vco_b${band}_hz needs three values" >&2; exit 1; }
read -r f_low f_mid f_high <<< "$frequencies"
vlock=$(awk -v t="$target" -v x0="$v_low" -v x1="$v_mid" -v x2="$v_high" -v y0="$f_low" -v y1="$f_mid" -v y2="$f_high" '
    function f(x,    a, b, c) {
        a = y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
        b = y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
        c = y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1))
        return a + b + c
    }
    BEGIN {
        lo = x0; hi = x2
        if ((f(lo) - t) * (f(hi) - t) > 0) exit 1
        for (i = 0; i < 60; i++) { mid = (lo + hi) / 2; if ((f(lo) - t) * (f(mid) - t) <= 0) hi = mid; else lo = mid }
        printf "%.5f", (lo + hi) / 2
    }') || { echo "band $band does not reach $target Hz inside $v_low to $v_high V" >&2; exit 1; }

# Tap delays of the settling run's divider. DIV, the end of the window and
# the sample follow E by their fitted shares of a VCO period. The logic's
# outputs leave settle_delay after the d_osc edge that clocks them, and each
# tap is delayed the rest of its way by a d_buffer (1 ps at least, which
# XSPICE needs). settle_delay exceeds the longest step of the run, so
# d_cosim never cuts a step short to place an output; a cut step that then
# failed left the co-simulation ahead of ngspice ("XSPICE time is behind
# vtime"). The ring's edges are seen by no block, so their offset is free.
settle_delay=100e-12
read -r tap_div tap_win_rise tap_win_fall tap_smp <<< "$(awk -v t="$tvco" -v d="$(key div_div_tvco)" \
    -v w="$(key div_win_tvco)" -v s="$(key div_smp_tvco)" 'BEGIN {
        div = (d - 2) * t; fall = (w - 4) * t; smp = (s - 8) * t
        low = 0; if (div < low) low = div; if (fall < low) low = fall; if (smp < low) low = smp
        printf "%.4e %.4e %.4e %.4e", 1e-12 + div - low, 1e-12 - low, 1e-12 + fall - low, 1e-12 + smp - low
    }')"
[ -n "$tap_smp" ] || { echo "no divider tap delays from $params" >&2; exit 1; }

echo "run_band = $band"
echo "lock_vctrl_v = $vlock"

# ---------------------------------------------------------------------------
# Operating point of the start
# ---------------------------------------------------------------------------
# Both runs start with the preset holding vctrl and v1 at its level, as band
# search leaves them, and the transistor runs with the ring's bias at its
# operating point.

mkdir -p bias
{
    echo ".include $SIGNOFF_HEADER"
    for block in bias cp dac lf preset vco sensor; do cell $block; done > bias/cells.spice
    echo ".include $run/bias/cells.spice"
    echo ".include $root/spice/behav/idle.sp"
    echo ".include $root/spice/bausyn.sp"
    echo ".param band=$band gain_code=$gain_code"
} > bias/loop_values.spice
(cd bias && run_deck . loop_bias.sp)

# The ring and its level restore are left out so the ring starts from zero
# and oscillates at once. vdd is listed too: with uic a capacitor to a node
# without .ic starts as if that node were at 0 V.
sed -nE 's/^(vdd|iref|xpll\.[A-Za-z0-9_.]+) = ([-+0-9.eE]+)$/.ic v(\1)=\2/p' bias/run.log \
    | grep -vE 'xpll\.(x(div|pfd|buf)\.|xvco\.(n[123]|rin|rout)\)|ring\)|clkout\))' > transistor.ic
grep -vE 'xpll\.xvco\.' transistor.ic > settle.ic
cp settle.ic settle_timing.ic
grep -E 'v\((vdd|xpll\.xvco\.[^)]*)\)' transistor.ic > transistor_timing.ic
for block in bias cp dac preset vco sensor; do
    grep -q "xpll\.x$block\." transistor.ic || { echo "the operating point gave no node of $block" >&2; exit 1; }
done

operating() {   # node: its value at the operating point, printed once
    local values
    values=$(sed -nE "s/^xpll\.$1 = ([-+0-9.eE]+)$/\1/p" bias/run.log)
    [ "$(wc -w <<< "$values")" = 1 ] || { echo "no single operating point of xpll.$1 in bias/run.log" >&2; exit 1; }
    echo "$values"
}
vstart=$(operating vctrl)
v1start=$(operating v1)
vbias_start=$(operating xvco.vbias)
echo "start_vctrl_v = $vstart"
echo "start_v1_v = $v1start"

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
# Each run is preceded by a timing run with REF held low, which leaves the
# detector off and the filter held, to find the DIV edges: the settling deck
# itself, or for the transistor run the ring, divider and logic alone
# (loop_timing.sp). REF is then placed so that the fifth REF edge after the
# release, the first the detector sees, lies phase_step ahead of the locked
# position of a DIV edge (2 TVCO before it). pfd_en rises 2 ns after the
# fourth, and the placement checks that the DIV edge before comes ahead of it.

place() {   # folder: REF edge 1 and the first compared REF edge from the timing run
    "$root/build/bin/loopmeasure" place "$1/$2" --div 'v(xpll.div)' --win 'v(win)' --vdd "$vdd" \
        --release "$release" --lead "$lead" --enabled-edge "$enabled_edge" --clearance 0.1e-9 > "$1/placement.txt"
}

values() {   # form ref_on ref_first tstop tmax: the run values of a settle or transistor run
    echo ".include $SIGNOFF_HEADER"
    if [ "$1" = settle ]; then
        echo ".include $run/settle_cells.spice"
        echo ".include $root/spice/bausyn.sp"
        echo ".model ring_model d_osc cntl_array=[$v_low $v_mid $v_high] freq_array=[$f_low $f_mid $f_high]"
        echo "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12"
        echo ".model logic d_cosim simulation=\"$root/build/cosim/loop_osc.so\" delay=$settle_delay"
        echo ".model tap_div d_buffer rise_delay=$tap_div fall_delay=$tap_div"
        echo ".model tap_win d_buffer rise_delay=$tap_win_rise fall_delay=$tap_win_fall"
        echo ".model tap_smp d_buffer rise_delay=$tap_smp fall_delay=$tap_smp"
    else
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $root/spice/bausyn.sp"
        echo ".model logic d_cosim simulation=\"$root/build/cosim/loop_run.so\" delay=10p"
    fi
    echo ".param vstart=$vstart vbias_start=$vbias_start band=$band gain_code=$gain_code release=$release"
    echo ".param ref_on=$2 ref_first=$3 tstop=$4 tmax=$5"
}

# timing_then_run form deck timing_deck timing_data cycles tmax: both
# runs of one form
timing_then_run() {
    local form=$1 deck=$2 timing_deck=$3 timing_data=$4 cycles=$5 tmax=$6 first enabled
    mkdir -p "${form}_timing" "$form"
    values "$form" 0 0 "$(calc "$release + 4e-9 + ($enabled_edge - 1) * 4e-9 + 3e-9")" "$tmax" \
        > "${form}_timing/loop_values.spice"
    cp "${form}_timing.ic" "${form}_timing/loop_ic.spice"
    (cd "${form}_timing" && run_deck . "$timing_deck") || return 1
    place "${form}_timing" "$timing_data" || return 1
    first=$(figure ref_first_s "${form}_timing/placement.txt") || return 1
    enabled=$(figure ref_enabled_s "${form}_timing/placement.txt") || return 1

    values "$form" 1 "$first" "$(calc "$enabled + ($cycles + 0.5) * 4e-9")" "$tmax" > "$form/loop_values.spice"
    echo ".param power_from=$(calc "$enabled + 0.5e-9") power_to=$(calc "$enabled + $cycles * 4e-9")" \
        >> "$form/loop_values.spice"
    cp "$form.ic" "$form/loop_ic.spice"
    (cd "$form" && run_deck . "$deck") || return 1
    echo "$enabled" > "$form/enabled_ref_s"
}

# The ring runs on transistors at 50 steps a VCO period, and at 100 at ff,
# where the time step collapsed at 50 (doc/notes.rst 1.12).
case $SIGNOFF_CORNER in
    ff) steps=100 ;;
    *)  steps=50 ;;
esac
transistor_tmax=$(calc "$tvco / $steps")

{ for block in bias pfd cp dac lf preset sensor buf; do cell $block; done
  cat "$root/spice/behav/vco.sp" "$root/spice/behav/div.sp"; } > settle_cells.spice

jobs_failed=0
case $part in
    both)
        timing_then_run settle loop_settle.sp loop_settle.sp settle.data $settle_cycles $settle_tmax \
            > settle.out 2>&1 &
        settle_job=$!
        timing_then_run transistor loop_transistor.sp loop_timing.sp timing.data $compare_cycles \
            $transistor_tmax > transistor.out 2>&1 || jobs_failed=1
        wait $settle_job || jobs_failed=1
        cat settle.out transistor.out >&2 ;;
    settle)
        timing_then_run settle loop_settle.sp loop_settle.sp settle.data $settle_cycles $settle_tmax \
            || jobs_failed=1 ;;
    full)
        timing_then_run transistor loop_transistor.sp loop_timing.sp timing.data $full_cycles \
            $transistor_tmax || jobs_failed=1 ;;
esac
[ $jobs_failed = 0 ] || { echo "a loop run failed" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Settling run
# ---------------------------------------------------------------------------
# freq_error_ppm is the mean frequency of the d_osc edges over the last 64
# REF cycles against N.F times the reference.

if [ "$part" != full ]; then
    "$root/build/bin/loopmeasure" lock settle/settle.data --vco-vcd settle/settle.vcd --vco-signal behav_ring \
        --ref 'v(refclk)' --div 'v(xpll.div)' --vctrl 'v(xpll.vctrl)' --ratio "$ratio" --fref "$fref" \
        --vdd "$vdd" --cycles $window_cycles --from "$(calc "$(cat settle/enabled_ref_s) - 1e-9")" --csv settle/cycles.csv \
        > settle/measure.txt
    echo "freq_error_ppm = $(figure freq_error_ppm settle/measure.txt)"
    echo "settle_phase_error_first_ns = $(figure phase_error_first_ns settle/measure.txt)"
    echo "settle_phase_error_last_ns = $(figure phase_error_last_ns settle/measure.txt)"
    echo "settle_ref_cycles = $(figure ref_cycles settle/measure.txt)"
    echo "settle_cpu_s = $(cat settle/cpu_s)"
    echo "settle_timing_cpu_s = $(cat settle_timing/cpu_s)"

    gnuplot <<EOF
set terminal pngcairo size 800,600 font ",10"
set output "lock.png"
set datafile separator ","
set multiplot layout 2,1 title "Settling run at $SIGNOFF_CORNER, N.F = $ratio (behavioural ring and divider, loop bench)"
set grid
set ylabel "vctrl (V)"
plot "settle/cycles.csv" using 2:4 every ::1 with lines lw 2 title "mean vctrl per reference cycle"
set xlabel "time (ns)"
set ylabel "DIV - REF (ns)"
plot "settle/cycles.csv" using 2:3 every ::1 with linespoints pt 7 ps 0.4 title "phase error per reference cycle"
unset multiplot
EOF
    [ -s lock.png ] || { echo "no lock plot written" >&2; exit 1; }
fi

# ---------------------------------------------------------------------------
# Transistor run
# ---------------------------------------------------------------------------
# Every cycle's VCO count is checked against the modulus the logic sent and
# the DAC correction against the sign of p, from the close of the loop on.

if [ "$part" = settle ]; then
    finish
    exit 0
fi

enabled=$(cat transistor/enabled_ref_s)
"$root/build/bin/loopmeasure" counts transistor/transistor.data --ring 'v(xpll.ring)' --win 'v(win)' \
    --vcd transistor/transistor.vcd --ratio "$ratio" --fref "$fref" --vdd "$vdd" \
    --from "$(calc "$enabled - 4e-9")" --csv transistor/counts.csv > transistor/counts.txt
# The measure must be printed exactly once
current=$(sed -nE 's/^supply_current *= *([-+0-9.eE]+) .*$/\1/p' transistor/run.log)
[ "$(wc -w <<< "$current")" = 1 ] || { echo "no single supply current in transistor/run.log" >&2; exit 1; }
power=$(awk -v i="$current" -v v="$vdd" 'BEGIN { printf "%.4f", -i * v * 1e3 }')

if [ "$part" = full ]; then
    "$root/build/bin/loopmeasure" lock transistor/transistor.data --clkout 'v(clkout)' --ref 'v(refclk)' \
        --div 'v(xpll.div)' --vctrl 'v(xpll.vctrl)' --ratio "$ratio" --fref "$fref" --vdd "$vdd" \
        --cycles $window_cycles --from "$(calc "$enabled - 1e-9")" --csv transistor/cycles.csv \
        > transistor/measure.txt
    for name in freq_error_ppm phase_error_first_ns phase_error_last_ns; do
        echo "full_$name = $(figure $name transistor/measure.txt)"
    done
    for name in count_errors sign_errors; do echo "full_$name = $(figure $name transistor/counts.txt)"; done
    echo "full_power_mw = $power"
    echo "full_steps_per_vco = $steps"
    echo "full_cpu_s = $(cat transistor/cpu_s)"
    gnuplot <<EOF
set terminal pngcairo size 800,600 font ",10"
set output "full_lock.png"
set datafile separator ","
set multiplot layout 2,1 title "Transistor run at $SIGNOFF_CORNER, N.F = $ratio, 128 cycles (schematic)"
set grid
set ylabel "vctrl (V)"
plot "transistor/cycles.csv" using 2:4 with lines lw 2 title "mean vctrl per reference cycle"
set xlabel "time (ns)"
set ylabel "DIV - REF (ns)"
plot "transistor/cycles.csv" using 2:3 with linespoints pt 7 ps 0.4 title "phase error per reference cycle"
unset multiplot
EOF
    [ -s full_lock.png ] || { echo "no lock plot written" >&2; exit 1; }
    finish
    exit 0
fi

"$root/build/bin/loopmeasure" lock transistor/transistor.data --clkout 'v(clkout)' --ref 'v(refclk)' \
    --div 'v(xpll.div)' --vctrl 'v(xpll.vctrl)' --ratio "$ratio" --fref "$fref" --vdd "$vdd" \
    --cycles $compare_cycles --from "$(calc "$enabled - 1e-9")" --csv transistor/cycles.csv \
    > transistor/measure.txt
first_lead=$(sed -n '2p' transistor/cycles.csv | cut -d, -f3)
[ -n "$first_lead" ] && [ "$first_lead" != nan ] || { echo "no DIV edge at the first compared REF edge" >&2; exit 1; }

echo "Transistor run, every divider cycle from the one before the close:"
cat transistor/counts.csv
echo "count_errors = $(figure count_errors transistor/counts.txt)"
echo "sign_errors = $(figure sign_errors transistor/counts.txt)"
for name in cycles_counted signs_judged moduli_below_n moduli_above_n p_positive p_negative; do
    echo "transistor_$name = $(figure $name transistor/counts.txt)"
done
echo "power_mw = $power"
echo "transistor_first_lead_ns = $first_lead"
echo "transistor_steps_per_vco = $steps"
echo "transistor_cpu_s = $(cat transistor/cpu_s)"
echo "transistor_timing_cpu_s = $(cat transistor_timing/cpu_s)"

# ---------------------------------------------------------------------------
# Model of the same case
# ---------------------------------------------------------------------------
# The model starts from the same state: REF edge 1 as far after the release
# as in the transistor run, the same number of divider edges before the
# first compared REF edge, and the step that run actually had there. The
# compare fails unless both list the same modulus in every compared cycle.

model_step=$(calc "$first_lead * 1e-9 - 2 * $tvco")
release_lead=$(calc "$(figure ref_first_s transistor_timing/placement.txt) - $release")
edges_before=$(figure divider_edges_before transistor_timing/placement.txt)
"$root/build/bin/bausynmodel" step --params "$params" --nf "$ratio" --band "$band" --gain "$gain_code" \
    --vctrl "$vstart" --v1 "$v1start" --phase-step "$model_step" --mash-acc1 "$acc1" --mash-acc2 "$acc2" \
    --release-lead "$release_lead" --divider-edges-before "$edges_before" --cycles $compare_cycles \
    --csv model.csv > model.txt
[ "$(figure enable_ref_edge model.txt)" = "$enabled_edge" ] \
    || { echo "the model compares from REF edge $(figure enable_ref_edge model.txt), the run from $enabled_edge" >&2
         exit 1; }
echo "transistor_divider_edges_before = $edges_before"
"$root/build/bin/loopmeasure" compare --run transistor/cycles.csv --run-column phase_error_ns \
    --model model.csv --model-column div_minus_ref_ns --modulus-column modulus --step "$phase_step" \
    --cycles $compare_cycles > compare.txt
echo "model_error_pct = $(figure model_error_pct compare.txt)"
echo "model_gap_cycle = $(figure model_gap_cycle compare.txt)"
model_cpu=$(figure model_cpu_s model.txt)
echo "model_cpu_s = $model_cpu"

gnuplot <<EOF
set terminal pngcairo size 800,450 font ",10"
set output "step.png"
set datafile separator ","
set title "Phase step at $SIGNOFF_CORNER, N.F = $ratio: transistor run and model"
set grid
set xlabel "REF cycle from the close of the loop"
set ylabel "DIV - REF (ns)"
plot "transistor/cycles.csv" using 1:3 every ::0::$((compare_cycles - 1)) with linespoints pt 7 ps 0.6 \
         title "transistors (schematic)", \
     "model.csv" using 1:3 with linespoints pt 6 ps 0.8 title "model"
EOF
[ -s step.png ] || { echo "no step plot written" >&2; exit 1; }
finish
