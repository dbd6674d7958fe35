#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# model.sh        Loop model fitted at the corner, trimmed at every seed
# ---------------------------------------------------------------------------
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?run from signoff}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
source "$root/benches/lib.sh"

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
# MODEL_SEEDS narrows the mismatch seeds for a rerun that names them, such as
# the one with every wire load doubled, and MODEL_EXTRAS=0 leaves out the
# trims next to 5.0 and 6.5 GHz and the spread run. The random-jitter rows
# hold at ss alone, so the noise runs are made at ss unless MODEL_JITTER
# says otherwise. f1 is the spur row's fraction and f2 a round one, where a
# near-zero p once biased the trim. low and high lie next to 5.0 and
# 6.5 GHz, where the trim runs only at a fraction.

read -ra seeds <<< "${MODEL_SEEDS:-1 2 3 4 5}"
(( ${#seeds[@]} > 0 )) || { echo "MODEL_SEEDS names no seed" >&2; exit 1; }
jitter_part=${MODEL_JITTER:-$([ "$SIGNOFF_CORNER" = ss ] && echo 1 || echo 0)}
extras_part=${MODEL_EXTRAS:-1}
[[ $jitter_part =~ ^[01]$ && $extras_part =~ ^[01]$ ]] \
    || { echo "MODEL_JITTER and MODEL_EXTRAS must be 0 or 1" >&2; exit 1; }
fref=250e6
declare -A fraction=([f1]=23.015625 [f2]=23.4 [low]=20.015625 [high]=25.984375)
spread_ppm=5000
second_code_step=16

model=$root/build/bin/bausynmodel
for tool in "$model" "$root/build/bin/residual" "$root/build/bin/mismatch"; do
    [ -x "$tool" ] || { echo "missing $tool: run make all" >&2; exit 1; }
done

# ---------------------------------------------------------------------------
# Block fits, nominal and at every seed
# ---------------------------------------------------------------------------

bash "$root/benches/fit.sh" "$run/fit" "${seeds[@]}"
params=$run/fit/nominal.params
reset_s=$(awk '$1 == "pfd_reset_s" { print $3 }' "$params")
noise_v=$(awk '$1 == "sensor_noise_v" { print $3 }' "$params")
[ -n "$reset_s" ] || { echo "no pfd_reset_s in $params" >&2; exit 1; }
[ -n "$noise_v" ] || { echo "no sensor_noise_v in $params" >&2; exit 1; }

# Steps of the fitted gain law, nominal and at every seed
bash "$root/benches/gain_steps.sh" "$params" > "$run/gain_steps.txt"
for seed in "${seeds[@]}"; do
    bash "$root/benches/gain_steps.sh" "$run/fit/seed$seed.params" > "$run/gain_steps_seed$seed.txt"
done

# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------
# Every trim starts from code 128 with the model's own noise seed.

model_start() {   # name command options...
    local folder=$run/model/$1
    shift
    mkdir -p "$folder"
    job_start "$folder" "$model" "$@"
}

model_start margin margin --params "$params"
for seed in "${seeds[@]}"; do
    for f in f1 f2; do
        quant=()
        if [ "$f" = f1 ]; then
            quant=(--quant "$run/model/seed${seed}_f1.quant")
        fi
        model_start "seed${seed}_$f" trim --params "$run/fit/seed$seed.params" --nf "${fraction[$f]}" \
            "${quant[@]}"
    done
done
# The requantiser against plain rounding, on the nominal fit. At f1 every
# p is a multiple of 2^14 and the words are exact either way, so the pair
# at f2 is the one that shows the shaping.
declare -A requant_of=([nominal]=1 [norequant]=0)
for f in f1 f2; do
    for mode in nominal norequant; do
        name=nominal_$f
        [ "$mode" = nominal ] || name+=_norequant
        model_start "$name" trim --params "$params" --nf "${fraction[$f]}" --requant "${requant_of[$mode]}" \
            --quant "$run/model/$name.quant"
    done
done
if (( extras_part )); then
    for f in low high; do
        model_start "nominal_$f" trim --params "$params" --nf "${fraction[$f]}"
    done
    model_start spread spread --params "$params" --nf "${fraction[f1]}" --ppm "$spread_ppm"
fi
checked=("${job_folders[@]}")

# The cold start exits 1 when it misses LOCK or cal_done, after printing its
# figures, which are then reported as they are.
model_start coldstart coldstart --params "$params" --nf "${fraction[f1]}"
job_wait
for folder in "${checked[@]}"; do
    job_done "$folder"
done
if ! grep -qx '[01]' "$run/model/coldstart/rc"; then
    job_done "$run/model/coldstart"
fi
figure coldstart_locked "$run/model/coldstart/run.log" > /dev/null
job_folders=()

model_figure() { figure "$1" "$run/model/$2/run.log"; }

# ---------------------------------------------------------------------------
# Pump and DAC at each trimmed code
# ---------------------------------------------------------------------------
# The residual row comes from benches/fit_lock.sp: pump and DAC on the loop
# filter in lock timing, at the seed's netlist, the model's trimmed code and
# the VCO period of the fraction, so every edge sees the swing of vctrl on
# C2 that the loop has. From the fitted blocks (residual point), C1 is held
# where the trimmed band runs at N.F x fref, REF leads by the amount that
# balances a cycle at p = 0, and the cell rotation starts where the cells
# its five cycles select give the mean cell's slope. Next to 5.0 and 6.5 GHz
# a second run, 16 codes away, places the balanced code on the line through
# both.

lock_start() {   # name netlist params code nf band
    local tvco point hold lead start
    tvco=$(calc "1 / ($5 * $fref)")
    mkdir -p "$run/lock"
    point=$run/lock/$1.point
    "$root/build/bin/residual" point "$3" "$5" "$6" "$4" > "$point"
    hold=$(figure lock_vctrl_v "$point")
    lead=$(figure lock_lead_s "$point")
    start=$(figure lock_pointer "$point")
    deck_start "$run/lock/$1" "$root/benches/fit_lock.sp" "$2" gaincode="$4" tvco="$tvco" \
        trst="$reset_s" vctrl="$hold" lead="$lead" start="$start"
}

code_of() { awk -v c="$1" 'BEGIN { c = int(c + 0.5); if (c < 0) c = 0; if (c > 255) c = 255; print c }'; }

for seed in "${seeds[@]}"; do
    for f in f1 f2; do
        name=seed${seed}_$f
        trimmed=$(model_figure trimmed_code "$name")
        lock_start "$name" "$run/fit/netlists/seed$seed.spice" "$run/fit/seed$seed.params" \
            "$(code_of "$trimmed")" "${fraction[$f]}" "$(model_figure band "$name")"
    done
done
for f in low high; do
    (( extras_part )) || break
    name=nominal_$f
    trimmed=$(model_figure trimmed_code "$name")
    code=$(code_of "$trimmed")
    other=$(( code + (code > 255 - second_code_step ? -second_code_step : second_code_step) ))
    band=$(model_figure band "$name")
    lock_start "${name}_a" "$SIGNOFF_NETLIST" "$params" "$code" "${fraction[$f]}" "$band"
    lock_start "${name}_b" "$SIGNOFF_NETLIST" "$params" "$other" "${fraction[$f]}" "$band"
done
job_wait
for folder in "${job_folders[@]}"; do
    deck_done "$folder"
    sed -nE 's/^lock_charge = (.*)$/\1/p' "$folder/run.log" > "$folder.txt"
done

# ---------------------------------------------------------------------------
# Spur spectra
# ---------------------------------------------------------------------------
# The seed that sets the spur row is run again with its gain code held at
# 128 and at its trimmed code, over a record as long as the trim's, and the
# phase spectrum of each run is kept. It is also run at the two codes of the
# calibration check, the trimmed code plus and minus CHECK_OFFSET of
# rtl/lms.sv, and with the DAC off.

spectrum_seed=${seeds[0]}
spectrum_level=$(model_figure spur_dbc "seed${spectrum_seed}_f1")
for seed in "${seeds[@]}"; do
    level=$(model_figure spur_dbc "seed${seed}_f1")
    if awk -v a="$level" -v b="$spectrum_level" 'BEGIN { exit !(a > b) }'; then
        spectrum_seed=$seed
        spectrum_level=$level
    fi
done

held_spectrum() {   # name code [dac]
    { echo "# seed${spectrum_seed}_f1"
      "$model" held --params "$run/fit/seed$spectrum_seed.params" --nf "${fraction[f1]}" --code "$2" \
          --spectrum "$run/spur_spectrum_$1.txt" --dac "${3:-on}"
    } > "$run/spur_spectrum_$1.log"
}
check_offset=$(sed -nE 's/^\s*parameter int CHECK_OFFSET\s*=\s*([0-9]+),?\s*$/\1/p' "$root/rtl/lms.sv")
[[ $check_offset =~ ^[0-9]+$ ]] || { echo "no CHECK_OFFSET in rtl/lms.sv" >&2; exit 1; }
spectrum_code=$(code_of "$(model_figure trimmed_code "seed${spectrum_seed}_f1")")
held_spectrum mid 128
held_spectrum trimmed "$spectrum_code"
held_spectrum check_high $(( spectrum_code > 255 - check_offset ? 255 : spectrum_code + check_offset ))
held_spectrum check_low $(( spectrum_code < check_offset ? 0 : spectrum_code - check_offset ))
held_spectrum dac_off "$spectrum_code" off

# ---------------------------------------------------------------------------
# Random jitter
# ---------------------------------------------------------------------------
# An estimate from .noise and sensitivities, not a transient with noise. The
# noise decks run in the band that the cold start's band search chose for
# N.F = 23 + 1/64, at the vctrl where the fitted band reaches it, and the
# jitter tool takes each source through the fitted loop, with the
# quantisation residual of every seed's trim at that N.F.

if (( jitter_part )); then
    jitter=$root/build/bin/jitter
    [ -x "$jitter" ] || { echo "missing $jitter: run make all" >&2; exit 1; }
    "$jitter" point --params "$params" --nf "${fraction[f1]}" --band "$(model_figure coldstart_band coldstart)" \
        > "$run/jitter_point.txt"
    jitter_band=$(figure jitter_band "$run/jitter_point.txt")
    jitter_vctrl=$(figure jitter_vctrl_v "$run/jitter_point.txt")
    bash "$root/benches/noise.sh" "$run/noise" "$jitter_band" "$jitter_vctrl"
    quant=()
    for seed in "${seeds[@]}"; do
        quant+=(--quant "$run/model/seed${seed}_f1.quant")
    done
    "$jitter" budget --params "$params" --noise "$run/noise/noise.params" --nf "${fraction[f1]}" \
        --band "$jitter_band" "${quant[@]}" --psd "$run/phase_noise.txt" > "$run/jitter.txt"

    # The same budget on the nominal trim at f1, with the requantiser and without
    for mode in nominal norequant; do
        record=$run/model/nominal_f1.quant
        [ "$mode" = nominal ] || record=$run/model/nominal_f1_norequant.quant
        "$jitter" budget --params "$params" --noise "$run/noise/noise.params" --nf "${fraction[f1]}" \
            --band "$jitter_band" --quant "$record" > "$run/jitter_$mode.txt"
    done
fi

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

echo "# model at $SIGNOFF_CORNER with seeds ${seeds[*]} of 10 mV delvtrand, f1 is N.F ${fraction[f1]} and f2 is ${fraction[f2]}"

# Gain law of the nominal fit, and the least step at each seed
for name in gain_factor_0 gain_factor_255 gain_step_min_lsb gain_step_min_code gain_step_max_lsb \
            gain_step_max_code; do
    value=$(figure "$name" "$run/gain_steps.txt")
    echo "$name = $value"
done
for seed in "${seeds[@]}"; do
    for name in gain_step_min_lsb gain_step_min_code; do
        value=$(figure "$name" "$run/gain_steps_seed$seed.txt")
        echo "seed${seed}_$name = $value"
    done
done

# Phase margin, from the nominal fit
sed -nE 's/^(pm_[a-z_]+ = .*)$/\1/p' "$run/model/margin/run.log"

# Trim at every seed and both fractions
lms_worst=0
spur_worst=-1000
spur_mid_worst=-1000
not_done=0
for seed in "${seeds[@]}"; do
    for f in f1 f2; do
        name=seed${seed}_$f
        code=$(model_figure trimmed_code "$name")
        lms=$(model_figure lms_us "$name")
        done_flag=$(model_figure cal_done "$name")
        echo "${name}_trimmed_code = $code"
        echo "${name}_cal_done = $done_flag"
        echo "${name}_lms_us = $lms"
        if [ "$done_flag" != 1 ]; then
            not_done=$(( not_done + 1 ))
        fi
        lms_worst=$(awk -v a="$lms_worst" -v b="$lms" 'BEGIN { print (b > a ? b : a) }')
        if [ "$f" = f1 ]; then
            spur=$(model_figure spur_dbc "$name")
            spur_mid=$(model_figure spur_mid_dbc "$name")
            echo "${name}_spur_dbc = $spur"
            echo "${name}_spur_mid_dbc = $spur_mid"
            spur_worst=$(awk -v a="$spur_worst" -v b="$spur" 'BEGIN { print (b > a ? b : a) }')
            spur_mid_worst=$(awk -v a="$spur_mid_worst" -v b="$spur_mid" 'BEGIN { print (b > a ? b : a) }')
        fi
    done
done
echo "trims_without_cal_done = $not_done"
echo "spur_dbc = $spur_worst"
echo "spur_mid_dbc = $spur_mid_worst"

# Spur of the spectrum seed while the check holds the code off balance, the
# worse side, and with the DAC off
check_low_code=$(figure held_code "$run/spur_spectrum_check_low.log")
check_high_code=$(figure held_code "$run/spur_spectrum_check_high.log")
spur_check_low=$(figure spur_dbc "$run/spur_spectrum_check_low.log")
spur_check_high=$(figure spur_dbc "$run/spur_spectrum_check_high.log")
spur_check=$(awk -v a="$spur_check_high" -v b="$spur_check_low" 'BEGIN { print (a > b ? a : b) }')
spur_dac_off=$(figure spur_dbc "$run/spur_spectrum_dac_off.log")
echo "# spur_check from seed${spectrum_seed}_f1 held at codes $check_low_code and $check_high_code, spur_dac_off at $spectrum_code"
echo "spur_check_low_dbc = $spur_check_low"
echo "spur_check_high_dbc = $spur_check_high"
echo "spur_check_dbc = $spur_check"
echo "spur_dac_off_dbc = $spur_dac_off"

# Nominal trims with the requantiser and without, spur and quantisation
# edges side by side
for f in f1 f2; do
    for mode in nominal norequant; do
        name=nominal_$f
        [ "$mode" = nominal ] || name+=_norequant
        spur=$(model_figure spur_dbc "$name")
        edges=$(model_figure quant_edges_ps "$name")
        echo "spur_${f}_${mode}_dbc = $spur"
        echo "quant_edges_${f}_${mode}_ps = $edges"
    done
done

# A trim that never reached cal_done has no convergence time to give
if (( not_done == 0 )); then
    echo "lms_us = $lms_worst"
fi

# Residual on transistors at each trimmed code, pump and DAC on the loop
# filter (fit_lock.sp). The net charge of a lock cycle shows how far the
# run's lead left it from the transistors' own lock point. Some 5 fC moves
# REF by 25 ps and the residual by about 0.25 %.
"$root/build/bin/residual" slopes "$run"/lock/seed*_f[12].txt > "$run/residual.txt"
grep -E '^seed[0-9]+_f[12]_residual_pct = ' "$run/residual.txt"
sed -nE 's/^worst residual in (.*)$/# worst residual in \1/p' "$run/residual.txt"
worst=$(figure residual_pct "$run/residual.txt")
echo "residual_pct = $worst"
net_worst=0
for folder in "$run"/lock/*/; do
    net=$(figure lock_net_c "$folder/run.log")
    net_worst=$(awk -v a="$net_worst" -v b="$net" 'BEGIN { if (b < 0) b = -b; print (b > a ? b : a) }')
done
echo "lock_net_fc_worst = $(calc "$net_worst * 1e15")"

# Trimmed code against the balanced code next to 5.0 and 6.5 GHz
for f in low high; do
    (( extras_part )) || break
    name=nominal_$f
    code=$(model_figure trimmed_code "$name")
    "$root/build/bin/residual" balance \
        "$(code_of "$code")" "$run/lock/${name}_a.txt" \
        "$(sed -nE 's/^\.param gaincode = //p' "$run/lock/${name}_b/fit.inc")" "$run/lock/${name}_b.txt" \
        > "$run/balance_$f.txt"
    balanced=$(figure balanced_code "$run/balance_$f.txt")
    echo "${name}_trimmed_code = $code"
    echo "${name}_balanced_code = $balanced"
    echo "trim_distance_${f}_codes = $(awk -v a="$code" -v b="$balanced" 'BEGIN { printf "%.2f", a - b }')"
done

# Cold start and spread from the nominal fit
sed -nE 's/^(coldstart_[a-z_]+ = .*)$/\1/p' "$run/model/coldstart/run.log"
if (( extras_part )); then
    sed -nE 's/^(spread_[a-z_]+ = .*)$/\1/p' "$run/model/spread/run.log"
fi

echo "sensor_noise_uv = $(calc "$noise_v * 1e6")"

# Random jitter at the operating point of f1, each source and the sums with
# and without the assumed reference
if (( jitter_part )); then
    grep -E '^# (jitter estimate|reference assumed|worst quantisation)' "$run/jitter.txt"
    for name in jitter_band jitter_vctrl_v jitter_kvco_ghz_per_v jitter_icp_ua jitter_bandwidth_mhz; do
        echo "$name = $(figure "$name" "$run/jitter.txt")"
    done
    for seed in "${seeds[@]}"; do
        for part in quant quant_charge; do
            echo "rj_${part}_seed${seed}_f1_ps = $(figure "rj_${part}_seed${seed}_f1_ps" "$run/jitter.txt")"
        done
    done
    for source in ring pump resistor quant quant_charge divider detector buffer reference no_ref; do
        echo "rj_${source}_ps = $(figure "rj_${source}_ps" "$run/jitter.txt")"
    done
    echo "rj_ps = $(figure rj_ps "$run/jitter.txt")"
    for mode in nominal norequant; do
        for part in quant quant_charge; do
            value=$(figure "rj_${part}_ps" "$run/jitter_$mode.txt")
            echo "rj_${part}_${mode}_ps = $value"
        done
        value=$(figure rj_ps "$run/jitter_$mode.txt")
        echo "rj_${mode}_ps = $value"
    done
    echo "noise_cpu_s = $(figure noise_cpu_s "$run/jitter.txt")"
fi

# CPU of the fits, the model runs and the lock reruns
for part in fit model lock; do
    cat "$run/$part"/*/cpu_s | awk -v part="$part" '{ total += $1 } END { printf "%s_cpu_s = %.1f\n", part, total }'
done

# CPU of this bench and everything it ran. times must not run in a pipe,
# where a subshell would report its own children only.
times > "$run/times.txt"
awk 'NR == 2 {
    n = split($1 " " $2, part, " ")
    for (i = 1; i <= n; i++) { split(part[i], ms, "m"); total += ms[1] * 60 + ms[2] }
    printf "cpu_s = %.1f\n", total }' "$run/times.txt"
