#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# temperature.sh  Band chosen at one temperature end, held at the other
# ---------------------------------------------------------------------------
set -euo pipefail

root=$PWD
source "$root/benches/lib.sh"
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
# The band search counts with vctrl held at the window's middle. Each ripple
# point gives a ring frequency and the largest excursions above and below
# the cycle's mean vctrl of the lock cycles of benches/pump.sp (runs 1 to 4,
# with each cycle's mean measured as well) at this corner, over both window
# ends and p from -1 to +1. They follow R and C, so each corner has its own.

temperatures=(-40 100)
search_v=0.325
curve_points=(0.20 0.45)
case ${SIGNOFF_CORNER:-} in
    tt) ripple=(--ripple 5.0e9 0.0422 0.0140 --ripple 6.5e9 0.0337 0.0098) ;;
    ss) ripple=(--ripple 5.0e9 0.0350 0.0107 --ripple 6.5e9 0.0278 0.0075) ;;
    ff) ripple=(--ripple 5.0e9 0.0515 0.0206 --ripple 6.5e9 0.0416 0.0146) ;;
    *)  echo "no ripple excursions for corner '${SIGNOFF_CORNER:-}'" >&2; exit 1 ;;
esac
margin_tool=$root/build/bin/bandmargin
deck=$root/benches/temperature.sp

[ -x "$margin_tool" ] || { echo "missing $margin_tool: run make all" >&2; exit 1; }
[ -s "$SIGNOFF_HEADER" ] || { echo "missing header $SIGNOFF_HEADER" >&2; exit 1; }
[ -s "$SIGNOFF_NETLIST" ] || { echo "missing netlist $SIGNOFF_NETLIST" >&2; exit 1; }
if [ "$(grep -c '^\.temp ' "$SIGNOFF_HEADER")" -ne 1 ]; then
    echo "the header $SIGNOFF_HEADER must hold exactly one .temp line" >&2
    exit 1
fi

out=$SIGNOFF_DIR/temperature
rm -rf "$out"
mkdir -p "$out"

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
# One folder for each temperature and control voltage, with the corner's
# header and its .temp line replaced. A run counts only when the simulator
# reports the temperature asked for and every band of its mask gave a
# frequency.

start_runs() {   # vctrl bandmask
    local temp run
    for temp in "${temperatures[@]}"; do
        run=$out/t${temp}_v$1
        mkdir -p "$run"
        sed "s/^\.temp .*/.temp $temp/" "$SIGNOFF_HEADER" > "$run/header.spice"
        SIGNOFF_HEADER=$run/header.spice deck_start "$run" "$deck" "$SIGNOFF_NETLIST" \
            vpoint="$1" bandmask="$2"
    done
}

collect_runs() {   # vctrl band_count
    local temp run simulated lines
    for temp in "${temperatures[@]}"; do
        run=$out/t${temp}_v$1
        deck_done "$run"
        simulated=$(figure temperature_c "$run/run.log")
        if ! awk -v got="$simulated" -v want="$temp" 'BEGIN { exit !((got - want)^2 < 1e-6) }'; then
            echo "run $run simulated at $simulated C, not $temp C" >&2
            exit 1
        fi
        lines=$(grep -cE '^tune [0-9]+ [-+0-9.eE]+ [-+0-9.eE]+\s*$' "$run/run.log" || true)
        if [ "$lines" -ne "$2" ]; then
            echo "run $run gave $lines band frequencies, not $2" >&2
            exit 1
        fi
        sed -nE 's/^tune ([0-9]+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$/\1 \2 \3/p' "$run/run.log" \
            >> "$out/bands_t$temp.txt"
    done
}

for temp in "${temperatures[@]}"; do
    echo "temperature $temp" > "$out/bands_t$temp.txt"
done
tables=("$out/bands_t${temperatures[0]}.txt" "$out/bands_t${temperatures[1]}.txt")

# Every band at the search voltage
start_runs "$search_v" 65535
job_wait
collect_runs "$search_v" 16

# Both window ends of every band the search can choose
chosen=$("$margin_tool" --chosen --search "$search_v" "${tables[@]}" | sed -n 's/^chosen //p')
[ -n "$chosen" ] || { echo "no band can be chosen" >&2; exit 1; }
mask=0
for band in $chosen; do
    mask=$(( mask | (1 << band) ))
done
for vctrl in "${curve_points[@]}"; do
    start_runs "$vctrl" "$mask"
done
job_wait
for vctrl in "${curve_points[@]}"; do
    collect_runs "$vctrl" "$(wc -w <<< "$chosen")"
done

# ---------------------------------------------------------------------------
# Margin
# ---------------------------------------------------------------------------

"$margin_tool" "${ripple[@]}" --search "$search_v" "${tables[@]}" > "$out/margin.txt"
cat "$out/margin.txt"
figure window_margin_mv "$out/margin.txt" > /dev/null
echo "chosen_bands = $(wc -w <<< "$chosen")"
cpu=$(cat "$out"/t*/cpu_s | awk '{ total += $1 } END { printf "%.1f", total }')
echo "cpu_s = $cpu"
