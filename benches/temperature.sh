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
# The band search counts with vctrl held by the preset block, so each
# temperature end is searched at the level that block gives there.
# Each ripple point gives a ring frequency and the largest excursions above
# and below the cycle's mean vctrl of the lock cycles of benches/pump.sp
# (runs 1 to 4, with each cycle's mean measured as well) at this corner,
# over both window ends and p from -1 to +1. They follow R and C, so each
# corner has its own.

# With the spread at its deepest, band search counts at the spread's middle
# and the band must hold both of its ends. The margin without the spread is
# printed beside it.
temperatures=(-40 100)
curve_points=(0.20 0.45)
spread_ppm=5000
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

start_run() {   # temperature vctrl bandmask
    local run=$out/t$1_v$2
    mkdir -p "$run"
    sed "s/^\.temp .*/.temp $1/" "$SIGNOFF_HEADER" > "$run/header.spice"
    SIGNOFF_HEADER=$run/header.spice deck_start "$run" "$deck" "$SIGNOFF_NETLIST" \
        vpoint="$2" bandmask="$3"
}

collect_run() {   # temperature vctrl band_count
    local run=$out/t$1_v$2 simulated lines
    deck_done "$run"
    simulated=$(figure temperature_c "$run/run.log")
    if ! awk -v got="$simulated" -v want="$1" 'BEGIN { exit !((got - want)^2 < 1e-6) }'; then
        echo "run $run simulated at $simulated C, not $1 C" >&2
        exit 1
    fi
    lines=$(grep -cE '^tune [0-9]+ [-+0-9.eE]+ [-+0-9.eE]+\s*$' "$run/run.log" || true)
    if [ "$lines" -ne "$3" ]; then
        echo "run $run gave $lines band frequencies, not $3" >&2
        exit 1
    fi
    sed -nE 's/^tune ([0-9]+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$/\1 \2 \3/p' "$run/run.log" \
        >> "$out/bands_t$1.txt"
}

# ---------------------------------------------------------------------------
# Preset level
# ---------------------------------------------------------------------------
# The operating point of the preset block, pre high, on the filter, pump and
# DAC at each temperature end gives the control voltage that band search
# counts at.

cat > "$out/level.sp" <<'DECK'
Temperature bench: preset level on the filter with pre high
.include fit.inc

Vsupply   vdd    0      {vdd}
Iref      vdd    iref   20u
Xbias     vdd 0 iref icp ioff idac isen bias
Vpre      pre    0      {vdd}
Vwin      win    0      0
Xpreset   vdd 0 iref pre win wsink vctrl v1 preset
Xlf       vctrl v1 0 lf

* Pump and DAC idle behind the gated window, as during band search
Rup       up     0      1k
Rdn       dn     0      1k
Xcp       vdd 0 up dn wsink icp ioff vctrl cp
Rhi       vdd    hi     1k
Rlo       lo     0      1k
Xdac      vdd 0 wsink
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi idac vctrl dac

.control
set noaskquit
op
let level = v(vctrl)
echo "preset_level_v = $&level"
quit
.endc

.end
DECK

for temp in "${temperatures[@]}"; do
    run=$out/preset_t$temp
    mkdir -p "$run"
    sed "s/^\.temp .*/.temp $temp/" "$SIGNOFF_HEADER" > "$run/header.spice"
    SIGNOFF_HEADER=$run/header.spice deck_start "$run" "$out/level.sp" "$SIGNOFF_NETLIST"
done
job_wait
declare -A search_v
for temp in "${temperatures[@]}"; do
    run=$out/preset_t$temp
    deck_done "$run"
    level=$(figure preset_level_v "$run/run.log")
    if ! awk -v v="$level" 'BEGIN { exit !(v > 0.20 && v < 0.45) }'; then
        echo "preset level $level V at $temp C lies outside the control window" >&2
        exit 1
    fi
    search_v[$temp]=$(awk -v v="$level" 'BEGIN { printf "%.4f", v }')
done
cold=${temperatures[0]}
hot=${temperatures[1]}
echo "search_cold_v = ${search_v[$cold]}"
echo "search_hot_v = ${search_v[$hot]}"
search=(--search-cold "${search_v[$cold]}" --search-hot "${search_v[$hot]}")

for temp in "${temperatures[@]}"; do
    echo "temperature $temp" > "$out/bands_t$temp.txt"
done
tables=("$out/bands_t$cold.txt" "$out/bands_t$hot.txt")

# Every band at each end's search voltage
for temp in "${temperatures[@]}"; do
    start_run "$temp" "${search_v[$temp]}" 65535
done
job_wait
for temp in "${temperatures[@]}"; do
    collect_run "$temp" "${search_v[$temp]}" 16
done

# Both window ends of every band the search can choose, with the spread or
# without it
mask=0
for spread in 0 "$spread_ppm"; do
    chosen=$("$margin_tool" --chosen --spread "$spread" "${search[@]}" "${tables[@]}" | sed -n 's/^chosen //p')
    [ -n "$chosen" ] || { echo "no band can be chosen with a spread of $spread ppm" >&2; exit 1; }
    for band in $chosen; do
        mask=$(( mask | (1 << band) ))
    done
done
chosen=""
for band in $(seq 0 15); do
    if (( (mask >> band) & 1 )); then
        chosen+=" $band"
    fi
done
for vctrl in "${curve_points[@]}"; do
    for temp in "${temperatures[@]}"; do
        start_run "$temp" "$vctrl" "$mask"
    done
done
job_wait
for vctrl in "${curve_points[@]}"; do
    for temp in "${temperatures[@]}"; do
        collect_run "$temp" "$vctrl" "$(wc -w <<< "$chosen")"
    done
done

# ---------------------------------------------------------------------------
# Margin
# ---------------------------------------------------------------------------

"$margin_tool" "${ripple[@]}" "${search[@]}" --spread "$spread_ppm" "${tables[@]}" > "$out/margin.txt"
cat "$out/margin.txt"
figure window_margin_mv "$out/margin.txt" > /dev/null
"$margin_tool" "${ripple[@]}" "${search[@]}" --spread 0 "${tables[@]}" > "$out/margin_no_spread.txt"
plain_margin=$(figure window_margin_mv "$out/margin_no_spread.txt")
plain_target=$(figure worst_target_ghz "$out/margin_no_spread.txt")
echo "margin_no_spread_mv = $plain_margin"
echo "worst_target_no_spread_ghz = $plain_target"
echo "chosen_bands = $(wc -w <<< "$chosen")"
cpu=$(cat "$out"/t*/cpu_s "$out"/preset_t*/cpu_s | awk '{ total += $1 } END { printf "%.1f", total }')
echo "cpu_s = $cpu"
