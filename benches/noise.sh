#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# noise.sh        Device noise of the loop's blocks at one corner
# ---------------------------------------------------------------------------
# usage: bash benches/noise.sh DIR BAND VCTRL_V
# Run from the project's root with the corner's SIGNOFF_* variables set.
# Writes DIR/noise.params for the jitter estimate.
set -euo pipefail

root=$PWD
source "$root/benches/lib.sh"
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_TEMP:?}"

usage="usage: noise.sh DIR BAND VCTRL_V"
out=${1:?$usage}
band=${2:?$usage}
vctrl=${3:?$usage}
[[ $band =~ ^([0-9]|1[0-5])$ ]] || { echo "band '$band' is not a number from 0 to 15" >&2; exit 1; }
[[ $vctrl =~ ^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] \
    && awk -v v="$vctrl" -v s="$SIGNOFF_VDD" 'BEGIN { exit !(v > 0 && v < s) }' \
    || { echo "control voltage '$vctrl' is not a number between 0 and the supply" >&2; exit 1; }
mkdir -p "$out"
out=$(cd "$out" && pwd)

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
# The operating point is N.F = 23 + 1/64 from 250 MHz. The pump and window
# shares of the reference cycle follow from its VCO period.

fref=250e6
fvco=$(calc "(23 + 1/64) * $fref")
tvco=$(calc "1 / $fvco")
decks=$root/benches

# ---------------------------------------------------------------------------
# Holds of a cell's inner nodes
# ---------------------------------------------------------------------------
# The edge decks hold every inner node of a cell at its value at a crossing,
# which gives the dynamic nodes an operating point. hold_file writes a
# source Vfz_NODE and an open resistor Rfz_NODE for each node found in the
# cell's device lines, and the list of nodes as a control variable.

hold_file() {   # cell instance file variable
    awk -v cell="$1" -v inst="$2" -v list="$4" '
        tolower($1) == ".subckt" && $2 == cell { inside = 1; for (i = 3; i <= NF; i++) port[$i] = 1; next }
        inside && tolower($1) == ".ends" { inside = 0; next }
        inside && /^[NnRrCc]/ {
            last = ($1 ~ /^[Nn]/) ? 5 : 3
            for (i = 2; i <= last; i++)
                if (!($i in port) && !($i in seen)) { seen[$i] = 1; order[++count] = $i }
        }
        END {
            if (count == 0) exit 1
            for (k = 1; k <= count; k++) {
                printf "Vfz_%s fz_%s 0 0\n", order[k], order[k]
                printf "Rfz_%s fz_%s %s.%s 1e12 noisy=0\n", order[k], order[k], inst, order[k]
            }
            printf ".control\nset %s = (", list
            for (k = 1; k <= count; k++) printf " %s", order[k]
            printf " )\n.endc\n"
        }' "$SIGNOFF_NETLIST" > "$3" || { echo "no cell $1 with inner nodes in $SIGNOFF_NETLIST" >&2; exit 1; }
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

mkdir -p "$out/divider" "$out/detector"
hold_file div xdivider "$out/divider/holds_div.inc" divnodes
hold_file pfd xdetector "$out/divider/holds_pfd.inc" pfdnodes
hold_file pfd xdetector "$out/detector/holds_pfd.inc" pfdnodes

deck_start "$out/ring" "$decks/noise_ring.sp" "$SIGNOFF_NETLIST" band="$band" vctrl="$vctrl" fvco="$fvco"
deck_start "$out/pump" "$decks/noise_pump.sp" "$SIGNOFF_NETLIST" vctrl="$vctrl"
deck_start "$out/divider" "$decks/noise_divider.sp" "$SIGNOFF_NETLIST"
deck_start "$out/detector" "$decks/noise_detector.sp" "$SIGNOFF_NETLIST" tvco="$tvco"
job_wait
for folder in "${job_folders[@]}"; do
    deck_done "$folder"
done

key() { figure "$1" "$out/$2/run.log"; }

# ---------------------------------------------------------------------------
# Ring
# ---------------------------------------------------------------------------
# A ring far from the operating point's frequency means a wrong band or
# control voltage, and its noise would belong to another frequency.

ring_hz=$(key ring_freq_hz ring)
awk -v f="$ring_hz" -v t="$fvco" 'BEGIN { exit !(f > 0.9 * t && f < 1.1 * t) }' || {
    echo "the ring runs at $ring_hz Hz at band $band and $vctrl V, more than 10 % from $fvco Hz" >&2
    exit 1
}
linearity=$(key ring_isf_linearity ring)
awk -v x="$linearity" 'BEGIN { exit !(x < 0.1) }' || {
    echo "doubled kicks moved the ring's phase $linearity rms away from twice the single kicks" >&2
    exit 1
}

# ---------------------------------------------------------------------------
# Pump, offset sink and DAC
# ---------------------------------------------------------------------------
# In lock UP lasts 2 TVCO on average plus the reset, DN the reset, and the
# window 4 TVCO, of each 4 ns. White noise that a switch lets through for a
# share d of the cycle folds to d times its density, while flicker, slow
# against the cycle, passes as d times its amplitude, so d^2 in power.

reset_s=$(key detector_reset_s detector)
d_up=$(calc "(2 * $tvco + $reset_s) * $fref")
d_dn=$(calc "$reset_s * $fref")
d_win=$(calc "4 * $tvco * $fref")

white() { calc "$2 * $(key "pump_$1_white_a2hz" pump)"; }
flicker() { calc "$2 * $2 * $(key "pump_$1_flicker_a2" pump)"; }
up_white=$(white up "$d_up")
up_flicker=$(flicker up "$d_up")
dn_white=$(white dn "$d_dn")
dn_flicker=$(flicker dn "$d_dn")
offset_white=$(white offset "$d_win")
offset_flicker=$(flicker offset "$d_win")
window_white=$(white window "$d_win")
window_flicker=$(flicker window "$d_win")
pump_white=$(calc "$up_white + $dn_white + $window_white")
pump_flicker=$(calc "$up_flicker + $dn_flicker + $window_flicker")

# ---------------------------------------------------------------------------
# Noise file
# ---------------------------------------------------------------------------

cpu=$(cat "$out"/{ring,pump,divider,detector}/cpu_s | awk '{ total += $1 } END { printf "%.1f\n", total }')
row() { printf '%-22s = %s\n' "$1" "$2"; }
part() { printf '#   %-30s %s\n' "$1" "$2"; }

{
    echo "# noise.params   device noise at $SIGNOFF_CORNER, band $band, vctrl $vctrl V"
    echo "# Estimate from .noise at held bias points and simulated sensitivities."
    echo
    row corner "$SIGNOFF_CORNER"
    row ring_freq_hz "$ring_hz"
    row ring_white_rad2hz "$(key ring_white_rad2hz ring)"
    part "ring nodes, rad2 Hz" "$(key ring_white_nodes_rad2hz ring)"
    part "tail and V-to-I, rad2 Hz" "$(key ring_white_tail_rad2hz ring)"
    row ring_flicker_rad2hz2 "$(key ring_flicker_rad2hz2 ring)"
    part "ring nodes, rad2 Hz2" "$(key ring_flicker_nodes_rad2hz2 ring)"
    part "tail and V-to-I, rad2 Hz2" "$(key ring_flicker_tail_rad2hz2 ring)"
    part "tail noise white, A2/Hz" "$(key ring_tail_white_a2hz ring)"
    part "tail noise flicker, A2" "$(key ring_tail_flicker_a2 ring)"
    part "tail gain, Hz/A" "$(key ring_tail_gain_hz_per_a ring)"
    part "ISF rms, rad/C" "$(key ring_isf_rms_rad_per_c ring)"
    part "ISF at doubled kicks, error" "$linearity"
    row pump_white_a2hz "$pump_white"
    part "UP, A2/Hz" "$up_white"
    part "DN in the reset, A2/Hz" "$dn_white"
    part "offset sink, A2/Hz" "$offset_white"
    part "DAC at mid-code, A2/Hz" "$(calc "$window_white - $offset_white")"
    row pump_flicker_a2 "$pump_flicker"
    part "UP, A2" "$up_flicker"
    part "DN in the reset, A2" "$dn_flicker"
    part "offset sink, A2" "$offset_flicker"
    part "DAC at mid-code, A2" "$(calc "$window_flicker - $offset_flicker")"
    part "shares UP, DN, window" "$d_up $d_dn $d_win"
    row divider_jitter_s "$(key divider_jitter_s divider)"
    row detector_jitter_s "$(key detector_jitter_s detector)"
    part "UP edge, s" "$(key detector_up_jitter_s detector)"
    part "DN edge, s" "$(key detector_dn_jitter_s detector)"
    row buffer_jitter_s "$(key buffer_jitter_s ring)"
    row cpu_s "$cpu"
} > "$out/noise.params"

# Every key must carry a number, since a figure that failed inside a command
# substitution leaves an empty value.
awk '/^#/ || NF == 0 { next }
     $2 != "=" || NF != 3 { bad = bad "\n" $0; next }
     $1 == "corner" { next }
     $3 !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ { bad = bad "\n" $0 }
     END { if (bad != "") { print "unusable lines:" bad > "/dev/stderr"; exit 1 } }' "$out/noise.params"
