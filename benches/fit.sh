#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# fit.sh          Block fits of the loop model at one corner
# ---------------------------------------------------------------------------
# usage: bash benches/fit.sh DIR [SEED...]
#        bash benches/fit.sh DIR --loop TARGET_HZ
# Run from the project's root with the corner's SIGNOFF_* variables set.
# Writes DIR/nominal.params and DIR/seedN.params for each seed given.
set -euo pipefail

root=$PWD
source "$root/benches/lib.sh"
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_TEMP:?}"

out=${1:?usage: fit.sh DIR [SEED...] or fit.sh DIR --loop TARGET_HZ}
shift

# The loop scope fits only what the step run of the loop bench uses, for the
# band nearest the target: no sensor, preset, gain law or seeds.
scope=full
seeds=()
if [ "${1:-}" = --loop ]; then
    scope=loop
    [ $# = 2 ] || { echo "fit.sh DIR --loop takes one target frequency in Hz" >&2; exit 1; }
    target=$2
    [[ $target =~ ^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]] \
        || { echo "target '$target' is not a frequency in Hz" >&2; exit 1; }
else
    seeds=("$@")
fi
mkdir -p "$out"
out=$(cd "$out" && pwd)

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
# The pump and DAC decks run with the VCO period of N = 23 and give
# currents, so the model applies them at any period.

fref=250e6
tvco=$(calc "1 / (23 * $fref)")
vctrl_points=(0.20 0.325 0.45)
sigma=0.01
decks=$root/benches
sensor_deck=$decks/fit_sensor.sp

if [ $scope = full ]; then
    [ -x "$root/build/bin/mismatch" ] || { echo "missing build/bin/mismatch: run make all" >&2; exit 1; }
    [ -e "$sensor_deck" ] || { echo "missing $sensor_deck" >&2; exit 1; }
fi
for seed in "${seeds[@]}"; do
    [[ $seed =~ ^[1-9][0-9]?$ ]] || { echo "seed '$seed' is not a number from 1 to 99" >&2; exit 1; }
done

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
# Seed N puts delvtrand of sigma 10 mV from random seed N on every device.

nets=(nominal)
declare -A netlist=([nominal]=$SIGNOFF_NETLIST)
mkdir -p "$out/netlists"
for seed in "${seeds[@]}"; do
    "$root/build/bin/mismatch" --seed "$seed" --sigma "$sigma" "$SIGNOFF_NETLIST" \
        "$out/netlists/seed$seed.spice" > "$out/netlists/seed$seed.txt"
    nets+=("seed$seed")
    netlist[seed$seed]=$out/netlists/seed$seed.spice
done

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
# The detector and divider go first, since the pump takes the reset width
# and the ring the divider's clock load.

deck_start "$out/detector" "$decks/fit_detector.sp" "$SIGNOFF_NETLIST" tvco="$tvco"
detector_pid=${job_pids[-1]}
deck_start "$out/divider" "$decks/fit_divider.sp" "$SIGNOFF_NETLIST"
divider_pid=${job_pids[-1]}
deck_start "$out/filter" "$decks/fit_filter.sp" "$SIGNOFF_NETLIST"
if [ $scope = full ]; then
    deck_start "$out/preset" "$decks/fit_preset.sp" "$SIGNOFF_NETLIST"
fi

# A seed runs the pump and DAC decks at the middle control voltage only,
# since mismatch hardly moves their slope in vctrl. Its end points are
# carried from the nominal netlist when the files are written.
points_of() { [ "$1" = nominal ] && echo 0 1 2 || echo 1; }

# The loop scope measures the DAC cells at code 128 alone, where the gain
# law is 1 by its normalisation, so it runs no gain law.
dac_jobs() {   # net
    local j law
    for j in $(points_of "$1"); do
        law=$(( j == 1 ))
        [ $scope = full ] || law=0
        deck_start "$out/dac_$1_$j" "$decks/fit_dac.sp" "${netlist[$1]}" tvco="$tvco" \
            vctrl="${vctrl_points[j]}" gaincode=128 gainlaw=$law
    done
    [ $scope = full ] || return 0
    # The noise a sample comes from the nominal netlist alone, since a
    # threshold offset hardly moves kT/C and the devices' noise.
    deck_start "$out/sensor_$1" "$sensor_deck" "${netlist[$1]}" \
        sensor_noise_run=$([ "$1" = nominal ] && echo 1 || echo 0)
}
dac_jobs nominal

wait "$detector_pid" "$divider_pid" || true
deck_done "$out/detector"
deck_done "$out/divider"
reset_s=$(figure pfd_reset_s "$out/detector/run.log")
clock_load=$(figure div_clock_load_f "$out/divider/run.log")

ring_start() {   # point band: the ring at one control voltage, -1 for every band
    local folder=$out/ring_$1
    [ "$2" = -1 ] || folder=${folder}_b$2
    deck_start "$folder" "$decks/fit_ring.sp" "$SIGNOFF_NETLIST" vctrl="${vctrl_points[$1]}" \
        cdiv="$clock_load" band="$2"
}

if [ $scope = full ]; then
    for j in 0 1 2; do
        ring_start $j -1
    done
else
    ring_start 1 -1
    ring_pid=${job_pids[-1]}
fi
deck_start "$out/ringstep" "$decks/fit_ringstep.sp" "$SIGNOFF_NETLIST" cdiv="$clock_load"

pump_jobs() {   # net
    local j
    for j in $(points_of "$1"); do
        deck_start "$out/pump_$1_$j" "$decks/fit_pump.sp" "${netlist[$1]}" tvco="$tvco" \
            trst="$reset_s" vctrl="${vctrl_points[j]}"
    done
}
pump_jobs nominal
for net in "${nets[@]:1}"; do
    dac_jobs "$net"
    pump_jobs "$net"
done

# Band nearest the target at mid-window, then its end points
if [ $scope = loop ]; then
    wait "$ring_pid" || true
    deck_done "$out/ring_1"
    : > "$out/bands.txt"
    for b in $(seq 0 15); do
        hz=$(figure "vco_b${b}_hz" "$out/ring_1/run.log")
        echo "$b $hz" >> "$out/bands.txt"
    done
    band=$(awk -v t="$target" '{ d = $2 > t ? $2 - t : t - $2; if (NR == 1 || d < best) { best = d; band = $1 } }
                               END { print band }' "$out/bands.txt")
    ring_start 0 "$band"
    ring_start 2 "$band"
fi
job_wait

for folder in "${job_folders[@]}"; do
    deck_done "$folder"
done

# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

list() {   # key job...: the key's value from each job's log, on one line
    local key=$1 job values=()
    shift
    for job in "$@"; do
        values+=("$(figure "$key" "$out/$job/run.log")")
    done
    echo "${values[*]}"
}

row() { printf '%-22s = %s\n' "$1" "$2"; }

# ---------------------------------------------------------------------------
# Seeds at the ends of the control window
# ---------------------------------------------------------------------------
# A seed's value at an end point is its middle value times the nominal
# netlist's ratio of that end to the middle. The DAC cells take the ratio of
# the summed cells (full scale), every other key its own. Checked at tt
# against all five seeds run at every point: the full scale within 0.19 %,
# single cells within 1.3 to 2.2 % rms, and the model's sensor null at each
# seed and fraction moved by 0.8 codes at most and 0.2 on average (0.26 %
# and 0.07 % of the DAC slope). It saves some 250 CPU seconds a corner.

full_scale() {   # log: summed current of every DAC cell
    awk '/^dac_(th|bn)[0-9]+_a = / { total += $3; cells++ }
         END { if (cells != 34) exit 1; printf "%.6e\n", total }' "$1"
}

carried() {   # key kind net: the key at every point of a seed
    local key=$1 kind=$2 net=$3 j middle nominal_middle values=()
    middle=$(figure "$key" "$out/${kind}_${net}_1/run.log")
    nominal_middle=$(figure "$key" "$out/${kind}_nominal_1/run.log")
    for j in 0 1 2; do
        values+=("$(calc "$middle * $(figure "$key" "$out/${kind}_nominal_$j/run.log") / $nominal_middle")")
    done
    echo "${values[*]}"
}

points() {   # key kind net: the key at every point, measured or carried
    if [ "$3" = nominal ]; then
        list "$1" "${2}_nominal_0" "${2}_nominal_1" "${2}_nominal_2"
    else
        carried "$@"
    fi
}

cell_points() {   # key net: a DAC cell at every point
    local middle values=() j
    if [ "$2" = nominal ]; then
        list "$1" dac_nominal_0 dac_nominal_1 dac_nominal_2
        return
    fi
    middle=$(figure "$1" "$out/dac_${2}_1/run.log")
    for j in 0 1 2; do
        values+=("$(calc "$middle * ${nominal_full[j]} / ${nominal_full[1]}")")
    done
    echo "${values[*]}"
}

gain_law() {   # log: the factors of codes 0 to 255, each printed exactly once
    awk '/^dac_gain_factor_[0-9]+ = / {
             code = substr($1, 17) + 0
             if (code in factor || $3 !~ /^[-+0-9.eE]+$/) bad = 1
             factor[code] = $3
         }
         END {
             for (code = 0; code < 256; code++) if (!(code in factor)) bad = 1
             if (bad) exit 1
             for (code = 0; code < 256; code++) printf "%s%s", factor[code], code < 255 ? " " : "\n"
         }' "$1"
}

write_params() {   # net
    local net=$1 b i k j
    local offsets=() pump_offset empty
    # The DAC's empty window draws its charge in every window, whatever the
    # word, so it is carried as part of the offset current.
    read -r -a pump_offset <<< "$(points cp_offset_a pump "$net")"
    read -r -a empty <<< "$(points dac_empty_c dac "$net")"
    for j in 0 1 2; do
        offsets+=("$(calc "${pump_offset[j]} + ${empty[j]} / (4 * $tvco)")")
    done

    echo "# $net.params     loop model parameters fitted at $SIGNOFF_CORNER"
    echo
    row fit_scope "$scope"
    row corner "$SIGNOFF_CORNER"
    row vdd_v "$SIGNOFF_VDD"
    row temp_c "$SIGNOFF_TEMP"
    row fref_hz "$fref"
    row r_ohm "$(figure r_ohm "$out/filter/run.log")"
    row c1_f "$(figure c1_f "$out/filter/run.log")"
    row c2_f "$(figure c2_f "$out/filter/run.log")"

    echo
    echo "# Ring at $SIGNOFF_CORNER, no seed"
    row vco_points 3
    row vco_vctrl_v "${vctrl_points[*]}"
    if [ $scope = full ]; then
        for b in $(seq 0 15); do
            row "vco_b${b}_hz" "$(list "vco_b${b}_hz" ring_0 ring_1 ring_2)"
        done
    else
        row vco_band "$band"
        row "vco_b${band}_hz" "$(list "vco_b${band}_hz" "ring_0_b$band" ring_1 "ring_2_b$band")"
        row vco_mid_hz "$(awk '{ print $2 }' "$out/bands.txt" | paste -sd ' ')"
    fi
    row vco_pole_s "$(figure vco_pole_s "$out/ringstep/run.log")"

    echo
    echo "# Pump, offset sink and DAC at $net"
    row cp_points 3
    row cp_vctrl_v "${vctrl_points[*]}"
    row cp_up_a "$(points cp_up_a pump "$net")"
    row cp_up_fixed_c "$(points cp_up_fixed_c pump "$net")"
    row cp_dn_a "$(points cp_dn_a pump "$net")"
    row cp_offset_a "${offsets[*]}"
    row cp_reset_c "$(points cp_reset_c pump "$net")"
    row dac_window_c "$(points dac_window_c dac "$net")"
    for i in $(seq 0 30); do
        row "dac_th${i}_a" "$(cell_points "dac_th${i}_a" "$net")"
    done
    for k in 0 1 2; do
        row "dac_bn${k}_a" "$(cell_points "dac_bn${k}_a" "$net")"
    done
    if [ $scope = full ]; then
        row dac_gain_codes "$(seq -s ' ' 0 255)"
        row dac_gain_factor "$(gain_law "$out/dac_${net}_1/run.log")"
    fi

    echo
    echo "# Divider and detector at $SIGNOFF_CORNER, no seed"
    for k in div_e_delay_s div_div_tvco div_win_tvco div_smp_tvco; do
        row "$k" "$(figure "$k" "$out/divider/run.log")"
    done
    row pfd_reset_s "$reset_s"
    [ $scope = full ] || return 0

    echo
    echo "# Sensor at $net"
    for k in sensor_gain_v1 sensor_gain_vctrl sensor_feedback_v sensor_offset_ahead_v \
             sensor_offset_after_v; do
        row "$k" "$(figure "$k" "$out/sensor_$net/run.log")"
    done
    row sensor_noise_v "$(figure sensor_noise_v "$out/sensor_nominal/run.log")"

    echo
    echo "# Preset at $SIGNOFF_CORNER, no seed"
    for k in preset_level_v preset_tau_s preset_release_vctrl_v preset_release_v1_v; do
        row "$k" "$(figure "$k" "$out/preset/run.log")"
    done
}

nominal_full=()
for j in 0 1 2; do
    nominal_full+=("$(full_scale "$out/dac_nominal_$j/run.log")") \
        || { echo "the nominal DAC log at point $j lacks a cell" >&2; exit 1; }
done

# Every line must hold a key and its numbers, since a figure that failed
# inside a command substitution leaves an empty value.
for net in "${nets[@]}"; do
    write_params "$net" > "$out/$net.params"
    awk '/^#/ || NF == 0 { next }
         $2 != "=" || NF < 3 { bad = bad "\n" $0; next }
         $1 == "corner" || $1 == "fit_scope" { next }
         { for (i = 3; i <= NF; i++) if ($i !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) bad = bad "\n" $0 }
         END { if (bad != "") { print "unusable lines:" bad > "/dev/stderr"; exit 1 } }' "$out/$net.params"
done
