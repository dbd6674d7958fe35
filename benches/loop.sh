#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# loop.sh          Closed-loop lock run of the whole PLL
# ---------------------------------------------------------------------------
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?run from signoff}
vdd=${SIGNOFF_VDD:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

ratio=23.015625                   # N.F of the run, built into the logic
fref=250e6
ref_cycles=128
window_cycles=64
phase_step=0.4e-9                 # REF early against its locked position
gain_preset=128
blocks="bias pfd cp dac lf vco div buf sensor"

calc() { awk "BEGIN { printf \"%.6e\", $1 }"; }
tvco=$(calc "1 / ($ratio * $fref)")
tmax=$(calc "$tvco / 50")
period=$(calc "1 / $fref")
half=$(calc "$vdd / 2")
target=$(calc "$ratio * $fref")

for file in build/bin/loopmeasure; do
    [ -e "$file" ] || { echo "missing $file: run make all" >&2; exit 1; }
done
cd "$run"

# Blocks named in LOOP_BEHAVIOURAL come from spice/behav (bring-up only). The
# netlist from signoff holds each cell under a "* NAME" line.
behavioural=${LOOP_BEHAVIOURAL:-}
: > blocks.spice
for block in $blocks; do
    if [[ " $behavioural " == *" $block "* ]]; then
        printf '* %s\n.include "%s"\n' "$block" "$root/spice/behav/$block.sp" >> blocks.spice
    else
        grep -qx "\* $block" "$SIGNOFF_NETLIST" || { echo "no cell $block in $SIGNOFF_NETLIST" >&2; exit 1; }
        awk -v block="$block" -v cells="$blocks" '
            BEGIN { split(cells, list, " "); for (i in list) cell["* " list[i]] = 1 }
            $0 in cell { keep = ($0 == "* " block) }
            keep' "$SIGNOFF_NETLIST" >> blocks.spice
    fi
done

# An ngspice log with any error line fails, since ngspice can abort with exit
# code 0, and so does a failed measure.
check_log() {
    local pattern='^\s*(Error|ERROR|Fatal)|error:|simulation\(s\) aborted|Timestep too small|doAnalyses|Undefined parameter|Unable to open|measure.*failed|meas.*fail'
    if grep -qiE "$pattern" "$1"; then
        grep -iE "$pattern" "$1" | head -5 >&2
        exit 1
    fi
}

simulate() {   # deck log
    ngspice -b "$1" > "$2" 2>&1 || { tail -20 "$2" >&2; exit 1; }
    check_log "$2"
}

figure() {   # name log: a value echoed as "name = value", failing when absent
    local value
    value=$(sed -nE "s/^$1 = ([-+0-9.eE]+)\s*$/\1/p" "$2" | tail -1)
    [ -n "$value" ] || { echo "no figure $1 in $2" >&2; exit 1; }
    echo "$value"
}

# ---------------------------------------------------------------------------
# Preset: band nearest the target at mid-window, then the locked vctrl
# ---------------------------------------------------------------------------
# The ring sees the buffer and a 2 fF stand-in for the divider, as in the ring
# bench, and vctrl is held by a source. Each run starts from the operating
# point, the ring is started by a short kick on band0, and the frequency is
# read after 1.4 ns of settling. The band whose frequency at 0.325 V lies nearest the target is kept,
# and vctrl is interpolated between 0.25 and 0.40 V on that band.

ring_deck() {
    echo "* preset search"
    echo ".include $SIGNOFF_HEADER"
    cat blocks.spice
    echo "Vsupply vdd 0 {vdd}"
    echo "Vctrl vctrl 0 0.325"
    for i in 0 1 2 3; do
        echo "Vb$i b${i}_src 0 0"
        echo "Rb$i b${i}_kick band$i 1k"
    done
    echo "Vkick b0_src b0_kick pwl(0 0 2p 0.35 8p 0)"
    for i in 1 2 3; do echo "Vnokick$i b${i}_src b${i}_kick 0"; done
    echo "Xvco vdd 0 vctrl band0 band1 band2 band3 ring vco"
    echo "Xbuf vdd 0 ring clkout buf"
    echo "Cdiv ring 0 2f"
    echo "Cload clkout 0 20f"
    echo ".options method=trap"
    echo ".control"
}
band_lines() {   # band code onto the band sources
    local i
    for i in 0 1 2 3; do
        if (( ($1 >> i) & 1 )); then echo "alter vb$i dc = $vdd"; else echo "alter vb$i dc = 0"; fi
    done
}
frequency_lines() {   # run, then echo the CLKOUT frequency as figure $1
    echo "tran 1p 3.6n 0 $tmax"
    echo "meas tran t1 when v(clkout)=$half rise=1 td=1.4n"
    echo "meas tran t2 when v(clkout)=$half rise=6 td=1.4n"
    echo "let freq = 5 / (t2 - t1)"
    echo "echo \"$1 = \$&freq\""
    echo "destroy all"
}

{
    ring_deck
    for band in $(seq 0 15); do
        band_lines "$band"
        frequency_lines "band_freq_$band"
    done
    echo ".endc"
    echo ".end"
} > bands.sp
simulate bands.sp bands.log
band=$(for b in $(seq 0 15); do echo "$b $(figure "band_freq_$b" bands.log)"; done \
    | awk -v t="$target" '{ d = $2 > t ? $2 - t : t - $2; if (NR == 1 || d < best) { best = d; band = $1 } }
                          END { print band }')

{
    ring_deck
    band_lines "$band"
    echo "alter vctrl dc = 0.25"
    frequency_lines vctrl_low_freq
    echo "alter vctrl dc = 0.40"
    frequency_lines vctrl_high_freq
    echo ".endc"
    echo ".end"
} > preset.sp
simulate preset.sp preset.log
low=$(figure vctrl_low_freq preset.log)
high=$(figure vctrl_high_freq preset.log)
vlock=$(awk -v t="$target" -v a="$low" -v b="$high" 'BEGIN { printf "%.4f", 0.25 + (t - a) * 0.15 / (b - a) }')
awk -v v="$vlock" 'BEGIN { exit !(v > 0.15 && v < 0.5) }' \
    || { echo "preset vctrl $vlock V lies outside the control range" >&2; exit 1; }
echo "behavioural_blocks = $(wc -w <<< "$behavioural")"
echo "preset_band = $band"
echo "preset_vctrl_v = $vlock"

# ---------------------------------------------------------------------------
# Closed loop
# ---------------------------------------------------------------------------

nodes() {   # prefix first last: nodes from first down to last
    local i
    for ((i = $2; i >= $3; i--)); do printf " %s%d" "$1" "$i"; done
}
constants() {   # value width prefix: the logic's preset inputs as digital ties
    local i
    for ((i = $2 - 1; i >= 0; i--)); do
        if (( ($1 >> i) & 1 )); then echo "A$3$i $3$i high"; else echo "A$3$i $3$i low"; fi
    done
}
outputs="$(nodes m 3 0)$(nodes th 30 0)$(nodes bn 2 0)$(nodes gain 7 0)$(nodes band 3 0) chop"

# ngspice 45 crashed with a second d_cosim instance beside the logic, so the
# behavioural divider of bring-up is built into the logic's library: it reads
# the ring and drives the taps through global nodes.
if [[ " $behavioural " == *" div "* ]]; then
    library=loop_logic_div.so clocks="behav_clk" taps="div win smp"
else
    library=loop_logic.so clocks="win smp" taps=""
fi
[ -e "$root/build/cosim/$library" ] || { echo "missing build/cosim/$library" >&2; exit 1; }

top_lines() {   # supplies, load and the PLL, shared by the bias and loop decks
    cat <<EOF
Vsupply vdd 0 {vdd}
Iref 0 iref 20u
Cload clkout 0 20f
Xpll vdd 0 refclk iref en clkout m0 m1 m2 m3
+$(for i in $(seq 0 30); do printf " th%d" "$i"; done)
+ bn0 bn1 bn2 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 band0 band1 band2 band3
+ chop win smp bit bausyn
EOF
}

# ---------------------------------------------------------------------------
# Bias preset
# ---------------------------------------------------------------------------
# The dynamic divider and detector have no DC solution, so the loop starts
# from uic. Bias, pump, DAC, sensor and the ring's own reference would then
# take 40 to 400 ns to settle, so their nodes start from the operating point
# of a deck in which divider, detector and buffer are idle stand-ins and
# vctrl sits at the preset. The ring and its level restore are left out of
# that start, so the ring starts from zero and oscillates at once. This
# stands in for the sequencer's bias-settle step.

{
    echo "* bias preset"
    echo ".include $SIGNOFF_HEADER"
    for block in bias cp dac lf vco sensor; do
        if [[ $block == vco && " $behavioural " == *" vco "* ]]; then
            # The behavioural ring integrates its phase and has no DC solution
            printf '.subckt vco vdd vss vctrl band0 band1 band2 band3 out\nRout out vss 10k\n.ends vco\n'
            continue
        fi
        awk -v block="$block" -v cells="$blocks" '
            BEGIN { split(cells, list, " "); for (i in list) cell["* " list[i]] = 1 }
            $0 in cell { keep = ($0 == "* " block) }
            keep' blocks.spice
    done
    cat <<EOF
.subckt div vdd vss clk m0 m1 m2 m3 div win smp
Rdiv div vss 10k
Rwin win vss 10k
Rsmp smp vss 10k
.ends div
.subckt pfd vdd vss ref div en up dn
Rup up vss 10k
Rdn dn vss 10k
.ends pfd
.subckt buf vdd vss in out
Rout out vss 10k
.ends buf
.include $root/spice/bausyn.sp
$(top_lines)
Vrefclk refclk 0 0
Ven en 0 0
Vlock xpll.vctrl 0 $vlock
EOF
    for n in $outputs; do
        case $n in
            gain*) level=$(( (gain_preset >> ${n#gain}) & 1 )) ;;
            band*) level=$(( (band >> ${n#band}) & 1 )) ;;
            *)     level=0 ;;
        esac
        if (( level )); then echo "V$n $n 0 $vdd"; else echo "V$n $n 0 0"; fi
    done
    echo ".control"
    echo "op"
    echo "print all"
    echo ".endc"
    echo ".end"
} > bias.sp
simulate bias.sp bias.log
# The supply is listed too: with uic a capacitor to a node without .ic starts
# as if that node were at 0 V, so a capacitor from vdd to a mirror gate would
# throw the gate above the supply at the first step.
sed -nE 's/^(vdd|iref|xpll\.[A-Za-z0-9_.]+) = ([-+0-9.eE]+)$/.ic v(\1)=\2/p' bias.log \
    | grep -vE 'xpll\.(x(div|pfd|buf)\.|xvco\.(n[123]|rin|rout)\)|ring\)|clkout\)|vctrl\)|v1\))' > bias.ic
for block in bias cp dac vco sensor; do
    [[ " $behavioural " == *" $block "* ]] || grep -q "xpll\.x$block\." bias.ic \
        || { echo "the bias preset gave no node of $block" >&2; exit 1; }
done

# ---------------------------------------------------------------------------
# Closed loop
# ---------------------------------------------------------------------------
# en stands in for the sequencer: it holds the detector in reset until just
# before the REF edge that closes the loop.

loop_deck() {   # REF delay, en rise, stop time
    cat <<EOF
* closed loop at $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
$(cat blocks.spice)
.include $root/spice/bausyn.sp

* Supplies, load, REFCLK with real edges, and the loop enable
$(top_lines)
Vref ref_src 0 PULSE(0 {vdd} $1 20p 20p $(calc "$period / 2 - 20e-12") $period)
Rref ref_src refclk 100
Ven en_src 0 PWL(0 0 $2 0 $(calc "$2 + 20e-12") {vdd})
Ren en_src en 1k

* Logic in d_cosim, its outputs through 1 kOhm
Vreset reset_src 0 PWL(0 {vdd} 50p {vdd} 70p 0 2n 0 2.02n {vdd})
Ain [$clocks bit reset_src] [$(for n in $clocks; do printf "%s_d " "$n"; done)bit_d reset_d] bridge_in
$(constants "$band" 4 band_preset)
$(constants $gain_preset 8 gain_preset)
Alogic [$(for n in $clocks; do printf "%s_d " "$n"; done)bit_d reset_d$(nodes band_preset 3 0)$(nodes gain_preset 7 0)]
+ [$(for n in $outputs $taps; do printf " %s_d" "$n"; done)] logic
Aout [$(for n in $outputs $taps; do printf " %s_d" "$n"; done)]
+ [$(for n in $outputs; do printf " %s_o" "$n"; done)$(for n in $taps; do printf " behav_%s" "$n"; done)] bridge_out
$(for n in $outputs; do echo "R$n ${n}_o $n 1k"; done)
.model bridge_in  adc_bridge in_low=$half in_high=$half rise_delay=1e-12 fall_delay=1e-12
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12
.model logic      d_cosim simulation="$root/build/cosim/$library" delay=10p
.model high       d_pullup
.model low        d_pulldown

.ic v(xpll.vctrl)=$vlock v(xpll.v1)=$vlock
$(cat bias.ic)

* At ff the time step collapsed 2.5 ns after the loop closed, where the
* sensor's comparator decides, with the default current tolerance of 1 pA.
* A tenth of that carried the run to 26 ns (doc/notes.rst 1.12).
.options method=trap abstol=1e-13
.control
set wr_singlescale
set wr_vecnames
tran 1p $3 0 $tmax uic
EOF
}

# The loop closes at the first DIV edge that leaves room for a REF edge
# 2 TVCO + phase_step ahead of it, found by a run of the same deck with the
# loop held open. The REF edge is placed there and en rises 0.3 ns before it.
{
    loop_deck 1 1 14e-9
    for i in 1 2 3; do
        echo "meas tran div_$i when v(xpll.div)=$half rise=$i"
        echo "echo \"div_edge_$i = \$&div_$i\""
    done
    echo ".endc"
    echo ".end"
} > timing.sp
simulate timing.sp timing.log
lead=$(calc "2 * $tvco + $phase_step")
edges=$(for i in 1 2 3; do figure "div_edge_$i" timing.log; done | tr '\n' ' ')
read -r delay enable <<< "$(awk -v lead="$lead" -v edges="$edges" 'BEGIN {
    n = split(edges, t, " "); previous = 0
    for (i = 1; i <= n; i++) {
        if (t[i] - lead - 0.3e-9 > previous + 0.1e-9) { printf "%.6e %.6e\n", t[i] - lead, t[i] - lead - 0.3e-9; exit }
        previous = t[i]
    } }')"
[ -n "$delay" ] || { echo "no DIV edge in $edges s leaves room to close the loop" >&2; exit 1; }
echo "loop_closed_ns = $(calc "$delay * 1e9")"

from=$(calc "$delay + ($ref_cycles - $window_cycles) * $period")
to=$(calc "$delay + $ref_cycles * $period")

# The run takes 50 steps a VCO period, and 100 at ff: there ngspice stops the
# run at 50 with a collapsed time step, which no tolerance removed
# (doc/notes.rst 1.12).
case $SIGNOFF_CORNER in
    ff) steps=100 ;;
    *)  steps=50 ;;
esac
tmax=$(calc "$tvco / $steps")
{
    loop_deck "$delay" "$enable" "$(calc "$delay + ($ref_cycles + 0.5) * $period")"
    echo "meas tran supply_current avg i(vsupply) from=$from to=$to"
    echo "echo \"supply_current_a = \$&supply_current\""
    echo "wrdata loop.data v(clkout) v(refclk) v(xpll.div) v(xpll.vctrl)"
    echo "rusage all"
    echo ".endc"
    echo ".end"
} > loop.sp
start=$(date +%s)
TIMEFORMAT='%3U %3S'
{ time simulate loop.sp loop.log; } 2> cpu.txt
cpu=$(awk 'NF == 2 { print $1 + $2 }' cpu.txt)
[ -n "$cpu" ] || { cat cpu.txt >&2; exit 1; }
current=$(figure supply_current_a loop.log)

# ---------------------------------------------------------------------------
# Figures and plot
# ---------------------------------------------------------------------------

"$root/build/bin/loopmeasure" loop.data --clkout 'v(clkout)' --ref 'v(refclk)' --div 'v(xpll.div)' \
    --vctrl 'v(xpll.vctrl)' --ratio $ratio --fref $fref --vdd "$vdd" --cycles $window_cycles \
    --csv cycles.csv > measure.txt
cat measure.txt
awk -v i="$current" -v v="$vdd" 'BEGIN { printf "power_mw = %.4f\n", -i * v * 1e3 }'
echo "steps_per_vco = $steps"
echo "cpu_s = $cpu"
echo "wall_s = $(( $(date +%s) - start ))"

gnuplot <<EOF
set terminal pngcairo size 800,600 font ",10"
set output "lock.png"
set datafile separator ","
set multiplot layout 2,1 title "Lock transient at $SIGNOFF_CORNER, N.F = $ratio (schematic, loop bench)"
set grid
set ylabel "vctrl (V)"
plot "cycles.csv" using 2:4 every ::1 with lines lw 2 title "mean vctrl per reference cycle"
set xlabel "time (ns)"
set ylabel "DIV - REF (ns)"
plot "cycles.csv" using 2:3 every ::1 with linespoints pt 7 ps 0.4 title "phase error per reference cycle"
unset multiplot
EOF
[ -s lock.png ] || { echo "no lock plot written" >&2; exit 1; }
