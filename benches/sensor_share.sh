#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# sensor_share.sh  Share of C2 in the sensor's charge reading
# ---------------------------------------------------------------------------
set -euo pipefail

root=$PWD
source "$root/benches/lib.sh"
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"

# ---------------------------------------------------------------------------
# Sensor and filter fits
# ---------------------------------------------------------------------------
# The sensor fit's gains from v1 and vctrl add up to one, so the gain from
# vctrl is the share of C2 in what the sensor reads. It must be C2's share
# of the filter's capacitance for the reading to follow the total charge.

deck_start "$SIGNOFF_DIR/sensor" "$root/benches/fit_sensor.sp" "$SIGNOFF_NETLIST" sensor_noise_run=0
deck_start "$SIGNOFF_DIR/filter" "$root/benches/fit_filter.sp" "$SIGNOFF_NETLIST"
job_wait
deck_done "$SIGNOFF_DIR/sensor"
deck_done "$SIGNOFF_DIR/filter"

gain_v1=$(figure sensor_gain_v1 "$SIGNOFF_DIR/sensor/run.log")
gain_vctrl=$(figure sensor_gain_vctrl "$SIGNOFF_DIR/sensor/run.log")
c1=$(figure c1_f "$SIGNOFF_DIR/filter/run.log")
c2=$(figure c2_f "$SIGNOFF_DIR/filter/run.log")

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

ideal=$(calc "$c2 / ($c1 + $c2)")
echo "sensor_gain_v1 = $gain_v1"
echo "sensor_gain_vctrl = $gain_vctrl"
echo "c2_share = $ideal"
echo "share_error_pct = $(calc "100 * ($gain_vctrl / $ideal - 1)")"
echo "cpu_s = $(calc "$(cat "$SIGNOFF_DIR/sensor/cpu_s") + $(cat "$SIGNOFF_DIR/filter/cpu_s")")"
