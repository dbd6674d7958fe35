# bausyn

bausyn is a fractional-N charge-pump PLL, the transmit clock of a serial-link
PHY. It makes 5.0 to 6.5 GHz from a 250 MHz reference on the ASAP7 predictive
PDK at 0.7 V. A 20-bit MASH 1-1 sets the divider modulus every reference
cycle, and its accumulated quantisation error is cancelled in the charge
domain by an 8-bit current DAC that fires for exactly four VCO periods. A
sign-sign LMS loop trims the DAC gain against the pump through a chopped
sensor on the loop filter's total charge. The DAC word is requantised by a
third-order error-feedback modulator, so the error of its dropped bits lies
at high offsets. `doc/datasheet.rst` is the datasheet for integration, with
its tables generated from a sign-off run.

The analog blocks are hand-written SPICE subcircuits in `spice/`, the logic is
synthesisable SystemVerilog in `rtl/`, and the closed loop runs in ngspice with
the logic Verilated into a d_cosim instance. An event-driven C++ model of the
loop in `model/` runs the same Verilated logic with parameters fitted to the
block benches at each corner, and carries cold start, calibration and long
runs.

## 1. Block diagram

```
 REFCLK --->+-----+  up   +-------------+        +------+ vctrl +-------------+        +-----+
            | PFD |------>| class-A CP  |------->|  LF  |------>| ring VCO    |------->| BUF |--> CLKOUT (20 fF)
      +---->| en  |  dn   | + offset    |   ^    | R C1 |   |   | 3 stages    |  |     +-----+
      |     +-----+------>|             |   |    |  C2  |   |   | band[3:0]   |  |
      |                   +-------------+   |    +------+   |   +-------------+  |
      |                   +-------------+   |               |                    |
      |   DAC word ------>| 8-bit DAC   |---+    +--------+ |                    |
      |   gain code ----->| 5T+3B, trim |        | sensor |<+ vctrl, v1          |
      |                   +-------------+        | SF+DS  |---> bit              |
      |                         ^ win (4 TVCO)   +--------+                      |
      |   DIV           +------------------------------+                         |
      +-----------------| TSPC 2/3 chain, 4 cells, taps|<------------------------+
                        +------------------------------+
                             ^ modulus 19..28     win, smp --> logic
      logic (SystemVerilog, bausyn_logic): mash, dac_word (DWA, chop, requant),
      lms, ssc, band_search, lock_detect, sequencer, regs (APB3)
```

| Block | File | Devices | Function |
|---|---|---|---|
| `bias` | `spice/bias.sp` | 18 | mirrors the 20 uA reference into pump, DAC and sensor |
| `pfd` | `spice/pfd.sp` | 24 | tri-state detector with delayed reset and an enable |
| `cp` | `spice/cp.sp` | 14 | 200 uA pump, class-A offset sink of Icp/4 in the window |
| `dac` | `spice/dac.sp` | 108 | 31 thermometer and 3 binary sinks, gain trim 0.6 to 1.4 |
| `lf` | `spice/lf.sp` | 0 | 3.85 kOhm, 16.5 pF, 1.1 pF |
| `vco` | `spice/vco.sp` | 51 | current-fed three-stage ring, 16 bands of filtered currents steered between ring and dummy, stacked-PMOS tail |
| `div` | `spice/div.sp` | 145 | four TSPC 2/3 cells, DIV retimed by 2 TVCO, win and smp taps |
| `buf` | `spice/buf.sp` | 4 | inverter chain into 20 fF |
| `sensor` | `spice/sensor.sp` | 52 | follower on the C1:C2 charge sum held at its bias until LOCK, chopped delta-sigma stage |
| `preset` | `spice/preset.sp` | 20 | holds vctrl and v1 at 0.311 V until the loop closes and gates the sink window |

## 2. Results

Every figure below names the bench that made it and says whether it comes
from the schematic (transistors in ngspice) or from the C++ loop model. No
layout is drawn on ASAP7. Rows not met or not yet built stand in
`signoff/pending`. The figures of sections 2.1 to 2.4 and 2.7 are those of
the CI run of commit c1cb52d (sections 4 and 5), and the other figures of
sections 2.5 and 2.6, whose blocks that run did not change, those of the CI
run of commit 7b6b555, unless a figure names another run.

Corners: tt (0.70 V, 25 C), ss (0.665 V, 100 C, R and C +20 %), ff
(0.735 V, -40 C, R and C -20 %).

The table below gives every row of `signoff/bausyn.toml` at each corner it
holds, from the `signoff run signoff/bausyn.toml` of the CI run of commit
c1cb52d (sections 4 and 5), which ended `SIGNOFF PASS`. The sections after it give
each part's figures with the run that made them, and `doc/datasheet.rst`
gives the same run's figures in the datasheet's tables.

| Row | tt | ss | ff | Limit | Bench, source |
|---|---|---|---|---|---|
| `range_low` | 3.994 | 3.41 | 4.807 | at most 5 GHz | ring, schematic |
| `range_high` | 7.46 | 6.656 | 8.428 | at least 6.5 GHz | ring, schematic |
| `band_overlap` | 55.14 | 49.73 | 62.59 | at least 10 % | ring, schematic |
| `residual_mismatch` | 1.27 | 0.9567 | 2.29 | at most 3 % | model, pump and DAC on schematic |
| `phase_margin` | 50.85 | 47.97 | 50.54 | at least 45 deg | model |
| `fractional_spur` | -42.43 | -45.55 | -40.63 | at most -35 dBc | model |
| `random_jitter` | | 4.236 | | at most 5 ps at ss | model, estimate |
| `supply_jitter` | 6.247 | 7.582 | 5.441 | at most 25 ps | ripple, schematic |
| `lms_convergence` | 576 | 543.9 | 632.8 | at most 1000 us | model |
| `power` | 0.7011 | | | at most 36 mW at tt | loop, transistor run, schematic |
| `random_jitter_stretch` | | 4.236 | | at most 4 ps at ss | model, estimate |
| `fractional_spur_stretch` | -42.43 | -45.55 | -40.63 | at most -40 dBc | model |
| `lock_typical` | -2.803 | | | at most 100 ppm at tt | loop, settling run, schematic |
| `lock_corners` | -2.803 | -19.51 | -5.179 | at most 100 ppm | loop, settling run, schematic |
| `model_agreement` | 5.71 | 6.711 | 4.899 | at most 20 % | loop, model and transistor run |
| `logic_bench` | 0 | | | at most 0 at tt | logic, model |
| `logic_cases` | 144 | | | at least 6 at tt | logic, model |
| `logic_reset` | 0 | | | at most 0 at tt | logic, Icarus |
| `flow_route` | 0 | | | at most 0 at tt | flow, routed logic |
| `flow_setup` | 64.8 | | | at least 0 ps at tt | flow, routed logic |
| `flow_hold` | 15.57 | | | at least 0 ps at tt | flow, routed logic |
| `chop_held_through_sample` | 0 | | | at most 0 at tt | units, Icarus |
| `trim_unit_test` | 0 | | | at most 0 at tt | units, Icarus |
| `band_switch_error` | 0.0209 | 0.0286 | 0.01314 | at most 0.15 % | ring_switch, schematic |
| `supply_jitter_mid` | 5.772 | | | at most 25 ps at tt | ripple_mid, schematic |
| `sensor_charge_share` | -0.3652 | -0.1294 | -0.1511 | at least -10 and at most 10 % | sensor_share, schematic |
| `loop_divider_counts` | 0 | 0 | 0 | at most 0 | loop, transistor run, schematic |
| `loop_correction_sign` | 0 | 0 | 0 | at most 0 | loop, transistor run, schematic |
| `band_temperature_margin` | 14.87 | 7.773 | 3.859 | at least 0 mV | temperature, schematic |
| `preset_level` | 4.119 | 0.9637 | 0.6503 | at most 25 mV | preset, schematic |
| `preset_settling` | 363.7 | 527.2 | 230.2 | at most 750 ns | preset, schematic |
| `preset_release` | 0.0354 | 0.115 | 0.0104 | at most 5 mV | preset, schematic |
| `preset_off_current` | 0.3286 | 0.3411 | 0.3815 | at most 1 uA | preset, schematic |
| `preset_window_width` | 1 | 2 | 2 | at least -5 and at most 5 ps | preset, schematic |
| `gain_trim_step_min` | 0.9625 | 0.9443 | 0.9703 | at least 0.5 LSB | model, DAC fit on schematic |
| `gain_trim_step_max` | 1.013 | 1.027 | 1.011 | at most 1.5 LSB | model, DAC fit on schematic |
| `wire2_range_low` | 3.978 | 3.393 | 4.794 | at most 5 GHz | ring_wire2, schematic |
| `wire2_range_high` | 7.398 | 6.585 | 8.377 | at least 6.5 GHz | ring_wire2, schematic |
| `wire2_band_overlap` | 54.84 | 49.82 | 62.26 | at least 10 % | ring_wire2, schematic |
| `wire2_band_overlap_mid` | | 52.64 | | at least 10 % at ss | ring_wire2_mid, schematic |
| `wire2_supply_jitter` | 6.325 | 7.727 | 5.482 | at most 25 ps | ripple_wire2, schematic |
| `wire2_phase_margin` | 50.78 | 48.14 | 50.46 | at least 45 deg | model_wire2, model |
| `wire2_residual_mismatch` | 1.268 | 0.4843 | 1.588 | at most 3 % | model_wire2, pump and DAC on schematic |
| `wire2_random_jitter` | | 4.207 | | at most 5 ps at ss | model_wire2, estimate |

The stretch row `random_jitter_stretch` is missed at ss, 4.24 ps against
4 ps, which signoff reports as a note and not as a failure.

### 2.1 Closed loop

The `loop` bench takes the specification's two-run form. Both runs use
N.F = 23 + 1/64 (5.7539 GHz), the fitted band nearest the target at
mid-window, gain code 128 and a 0.4 ns phase step with REF early against
its locked position. Both start as band search leaves the loop: the logic
holds `preset` until it enables the detector, and the preset block holds
vctrl and v1 at its level (about 0.311 V) and keeps the sink window shut.
The loop then pulls in from that level as well as from the phase step. The
bench fits only what these runs use (`fit.sh
--loop`): every band at 0.325 V and the band nearest the target at 0.20 and
0.45 V, the tuning lag, divider taps, detector reset, filter, pump and DAC
cells at code 128, without the sensor, preset, gain law or seeds of the
`model` bench.

- The settling run has a behavioural ring (an XSPICE `d_osc` on vctrl with
  the fitted tuning curve of the band) and a behavioural divider in the
  logic's d_cosim library, with the fitted tap delays. Bias, detector,
  pump, DAC, filter, preset, sensor and buffer are on transistors. It runs
  128 reference cycles, and the frequency error is the mean over the last
  64.
- The transistor run has every block on transistors and the logic
  Verilated in d_cosim. It starts with the MASH 32 steps into its pattern
  and runs 11 reference cycles after the logic enables the detector. A
  source holds the ring's filtered bias at its operating point for the
  first 2 ns, since the devices' inner nodes start at 0 V under `uic` and
  would kick it for microseconds (`doc/notes.rst` 10.16). Every cycle's VCO count is
  checked against the modulus the logic sent, and every DAC correction
  (|p| of 2/256 or more) against the sign of the divider's accumulated
  error. The run fails unless it holds moduli below and above N and p of
  both signs.
- The model runs the transistor run's case from the same start, and
  `model_error_pct` is the largest gap between the two DIV - REF sequences
  per cycle, as a share of the 0.4 ns step.

The table gives the loop bench's figures.

| Figure | tt | ss | ff | Run | Limit |
|---|---|---|---|---|---|
| Frequency error (ppm) | -2.80 | -19.51 | -5.18 | Settling run, schematic | within 100 (`lock_typical`, `lock_corners`) |
| VCO count errors, sign errors | 0, 0 | 0, 0 | 0, 0 | Transistor run, schematic | 0 (`loop_divider_counts`, `loop_correction_sign`) |
| Supply power (mW) | 0.701 | 0.581 | 0.844 | Transistor run, schematic | at most 36 at tt (`power`) |
| Model against transistors (%) | 5.71 | 6.71 | 4.90 | Model and transistor run | at most 20 (`model_agreement`) |
| Band, lock control voltage (V) | 8, 0.334 | 12, 0.298 | 3, 0.363 | Fit | |
| Start of vctrl at the preset's level (V) | 0.315 | 0.311 | 0.312 | Operating point, schematic | |

The power is the analog supply alone, and the logic's share waits for the
flow. It includes the band currents that are steered into the dummy diode
(section 2.4), about 0.04 mW at band 8 at tt. The loop closes up to 52 mV
from its lock value (ff), and the filter's zero at 64 ns leaves a slow tail,
so the settling run needs its 128 cycles (`doc/notes.rst` 11.3). In the
open stretch of the transistor run at tt the ring ran 0.09 % below its
fitted band (measured by hand on a run of d48801e, `doc/notes.rst` 10.16),
and the model follows the transistors within 0.03 ns in every
compared cycle at every corner. The step responses of the transistor run
and the model are in `doc/plots/step_tt.png`, `step_ss.png` and
`step_ff.png`, and the lock transient of the settling run at tt in
`doc/plots/lock_tt.png`, all from the loop bench of the CI run. DIV is the
retimed divider edge, two VCO periods after the raw one, so the locked
DIV - REF sits near 2 TVCO (0.35 ns).

`make loop-full CORNER=...` keeps the whole 128-cycle transistor run with the
same step. Its results are in the table below.

| Corner | Steps a VCO period | Frequency error, last 64 cycles (ppm) | VCO count errors of 129, sign errors of 127 | Supply power (mW) | CPU (s) | Run |
|---|---|---|---|---|---|---|
| tt | 50 | -4.76 | 0, 0 | 0.484 | 6139 | `make loop-full CORNER=tt`, schematic |
| ss | 50 | -14.55 | 0, 0 | 0.424 | 5727 | `make loop-full CORNER=ss`, schematic |
| ff | 100 | -4.61 | 0, 0 | 0.549 | about 5500 | first pass of `make loop-full CORNER=ff`, schematic, measured by hand |

These runs were made at commit 7ec9c1f, on the ring before its band
currents were remixed for temperature and its tail filtered for noise, and
before the loop decks ended in `quit` (`doc/notes.rst`, 1.21), so ngspice ran each a second time after
writing its data and discarded that pass. The CPU of tt and ss counts
both passes, about half of it the discarded one, on a machine shared with
a CI run. At ff the discarded pass could not finish within this
session's time and was stopped, so the bench did not print its figures.
They were taken from the first pass's data with the bench's own
`loopmeasure lock` and `loopmeasure counts` commands and the supply
current its measure printed; the same commands on the tt run's data give
its printed figures exactly. The ff CPU is that process's time when its
data was written, interpolated between `ps` readings 34 minutes before and
6 minutes after.

### 2.2 Loop model

The `model` bench fits every block at its corner (ring bands at three
control voltages, pump, offset sink and detector reset, every DAC cell and
the gain law at all 256 codes, divider taps, sensor gains, offsets and noise),
reruns the pump, DAC and sensor fits at five mismatch seeds (`delvtrand` of
10 mV sigma on every device, seeds 1 to 5), and runs the model with each
parameter set. At each seed and at N.F = 23 + 1/64 and 23.4 the model trims
from code 128, and the pump and DAC are then rerun on transistors at that
seed and trimmed code, driving the loop filter in lock timing. The residual
is |DAC slope / pump slope - 1| of the charge against p, and the row takes
the largest over seeds and both fractions. `lms_us` is the time from the
start of calibration at code 128, with the loop locked, to `cal_done`, the
largest over seeds and both fractions.

| Figure | tt | ss | ff | Run | Limit |
|---|---|---|---|---|---|
| Phase margin, worst over N = 20 to 26 and bands (deg) | 50.85 | 47.97 | 50.54 | Model | at least 45 (`phase_margin`) |
| Fractional spur at 23 + 1/64 after trim (dBc) | -42.43 | -45.55 | -40.63 | Model | at most -35 (`fractional_spur`) |
| The same at code 128 (dBc) | -41.38 | -44.48 | -38.61 | Model | |
| The row's seed held at the check's codes, worse of the two (dBc) | -39.06 | -41.76 | -37.07 | Model | |
| The row's seed with the DAC off (dBc) | -24.06 | -25.22 | -22.83 | Model | |
| Trim from code 128 to cal_done (us) | 576 | 544 | 633 | Model | at most 1000 (`lms_convergence`) |
| Residual mismatch after trim (%) | 1.27 | 0.96 | 2.29 | Pump and DAC, schematic, at the model's code | at most 3 (`residual_mismatch`) |
| Gain trim, least step (LSB, code) | 0.963, 224 | 0.944, 240 | 0.970, 160 | DAC fit, schematic | at least 0.5 (`gain_trim_step_min`) |
| Gain trim, largest step (LSB, code) | 1.013, 25 | 1.027, 3 | 1.011, 1 | DAC fit, schematic | at most 1.5 (`gain_trim_step_max`) |
| Gain at codes 0 and 255 | 0.608, 1.384 | 0.614, 1.373 | 0.609, 1.384 | DAC fit, schematic | |
| Trimmed less balanced code near 5.0 and 6.5 GHz | +4.6, +2.0 | +2.8, +3.1 | +5.9, +4.2 | Model and schematic | |
| Cold start, LOCK and cal_done (us) | 46.3, 415 | 46.3, 420 | 46.3, 480 | Model | |
| Sensor noise a sample (uV rms) | 755 | 775 | 752 | Fit, schematic | |
| C2's share of the sensor's reading, error (%) | -0.37 | -0.13 | -0.15 | Sensor fit, schematic | within 10 (`sensor_charge_share`) |

The seed that sets the spur row (seed 5 at every corner) is also held at
code 128, at its trimmed code, at the two codes the calibration check visits
(trimmed code plus and minus 48) and with the DAC off, so the table shows
what the cancellation and the trim each buy. The cancellation takes the
spur down by 16 to 19 dB from the DAC off to code 128, the trim by 1 to
2 dB more, and during the check, before READY, the spur stands 3.4 to
3.8 dB above its trimmed level and inside the -35 dBc row (`model` bench
of the CI run of commit c1cb52d). The gain law of the DAC fit is read for
its least and largest step from one code to the next, in units of its mean
step, and two rows hold it between 0.5 and 1.5 LSB. The fit takes the low
bits' increments at codes 0 and 224 and sets each group's on a line between
them, since the step shrinks by some 7 % over the codes as the cell bias
rises (`doc/notes.rst` 3.13). The residual at tt fell from 1.54 to 1.27 %
with that fit.

The phase margin is that of the fitted loop gain Icp Kvco Z(s)/(N s), with
the ring's tuning pole and half a reference period of delay, at every N from
20 to 26 and every band that reaches N x 250 MHz inside 0.20 to 0.45 V. The
spur is read from the model's VCO edge times at the fractional offset, and
meets the stretch goal of -40 dBc at every corner. With 5000 ppm of spread
the trim held `cal_done` and LOCK at every corner. The cold start's LOCK
includes the bias settle of 6400 reference cycles (25.6 us). The
`sensor_share` bench runs the sensor fit alone and holds C2's share of what
the sensor reads to C2/(C1 + C2), since an error e in that share moves the
trim's null by e/16 of what a sensor on vctrl alone would. Random jitter is
in section 2.6.

### 2.3 Logic

The logic bench (`logic`, no corners) closes the Verilated `bausyn_logic`
around the loop model with the typical parameter set typed into
`tests/cases/typical.params`. `verif/README.rst` lists its cases and the rule
each must meet.

| Figure | Value | Run | Limit |
|---|---|---|---|
| Cases run | 144 | Logic bench, model | at least 6 (`logic_cases`) |
| Failed cases | 0 | Logic bench, model | 0 (`logic_bench`) |
| Unknown output bits after reset | 0 | Icarus reset test | 0 (`logic_reset`) |
| Seeds reaching cal_done at 1 and 2 times the sensor noise | 1.00, 1.00 | Logic bench, model | |

The logic gives READY, LOCK and `cal_done` together, as the output `ready`
and bit 12 of STATUS. The calibration check holds the gain code 48 codes
off balance after LOCK, so the spur and jitter rows hold from READY. The
logic bench checks READY against LOCK and `cal_done` at every REF edge of
its trim cases. The register map, the start-up sequence and the trim's
error rates are in `doc/registers.rst`. The logic bench's figures above are those of the
CI run of c1cb52d.

The `flow` bench (no corners) runs the PDK's stock OpenROAD flow on
`bausyn_logic` with `flow/run.sh`: synthesis at the slow corner, then
placement, clock trees, routing and the final report with repair and timing
at the slow (0.63 V, 100 C) and fast (0.77 V, 25 C) Liberty corners, a 5 %
derate early and late, and repair to 20 ps of setup and hold margin.
`flow/bausyn_logic.sdc` times the divider cycle at its shortest modulus, 19
ticks of 90 ps, since the divider bench runs the chain to 11 GHz at the fast
corner, the top of band search. The DAC inputs are due 11 ticks after smp,
the modulus 15 ticks after the divider edge and the chop sign 8 ticks after
it. REFCLK is timed at 250 MHz, `pclk` at 100 MHz with 30 % of the period
on each side of the APB port, and crossings between the three clocks are
bounded to one divider cycle. The figures below come from the routed logic
of the CI run of c1cb52d.

| Figure | Value | Limit |
|---|---|---|
| Route DRC, antenna, slew, capacitance and fanout violations | 0, 0, 0, 0, 0 | 0 in all (`flow_route`) |
| Worst setup slack over both corners (ps) | 64.80 | at least 0 (`flow_setup`) |
| Worst hold slack over both corners (ps) | 15.57 | at least 0 (`flow_hold`) |
| Cells after synthesis | 9341 | |
| Logic power at the slow and fast corners (mW) | 3.25, 5.30 | |

The power is the flow's report with the SDC's clocks, the divider clocks at
585 MHz where the locked loop runs them at 250 MHz, and the flow's default
switching activity, so it bounds the logic's share from above. Notes 12.1
to 12.5 of `doc/notes.rst` give the timing failures of the first passes and
their fixes. The flow alone, pinned to two free cores, took 30 minutes of
wall time and 53 CPU minutes on the logic of commit 6972098, 38 of them in
detailed routing.

### 2.4 Tuning range and temperature margin

The `ring` bench runs every band at 0.20 and 0.45 V of control voltage.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | 3.99 | 3.41 | 4.81 | at most 5.0 (`range_low`) |
| Highest frequency (GHz) | 7.46 | 6.66 | 8.43 | at least 6.5 (`range_high`) |
| Least band overlap (%) | 55.1 | 49.7 | 62.6 | at least 10 (`band_overlap`) |
| Kvco, bands 0 and 15 (GHz/V) | 2.05, 1.95 | 1.80, 1.71 | 2.44, 2.31 | |

Every band finger runs at all times behind a cascode of its own, and a
switch pair on its band bit steers its current into the ring or into a
dummy diode, so the fingers' gate charge on the filtered bias does not
follow the band. The `ring_switch` bench switches the ring between bands at
0.325 V and compares its mean frequency over the 16 reference cycles from
the eighth after the switch with the same band started from its operating
point. The table gives the errors.

| Switch | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| 8 to 0 (%) | 0.015 | 0.025 | 0.008 | |
| 8 to 15 (%) | -0.003 | -0.003 | -0.004 | |
| 0 to 8 (%) | 0.002 | 0.003 | 0.002 | |
| 15 to 8 (%) | 0.021 | 0.029 | 0.013 | |
| Worst (%) | 0.021 | 0.029 | 0.013 | at most 0.15 (`band_switch_error`) |

The ring before the fingers were steered switched them off at their
drains and gave 0.40, 0.32, 0.42 and 0.32 % at tt (`doc/notes.rst` 10.15).

The bands are 3.1 to 4.3 % apart, so that a band keeps its margin over
temperature. The `temperature` bench runs every band at the corner's process
and supply at -40 C and at 100 C, with band search counting at the level
that the `preset` block gives at each temperature. For every target from
5.0 to 6.5 GHz in 25 MHz steps it follows the search's choice at one
temperature end and finds the control voltage that holds the target at the
other. The margin is the least distance, over targets and both directions,
between that voltage and the ends of the window for the cycle's mean
vctrl, which are 0.20 and 0.45 V less the pump's ripple excursion about the
mean at the corner (+42/-14 mV at 5.0 GHz at tt).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Window margin, 5000 ppm spread (mV) | 14.9 | 7.8 | 3.9 | at least 0 (`band_temperature_margin`) |
| Worst target (GHz), frequency held (GHz), band | 6.400, 6.400, 11 | 5.650, 5.622, 12 | 5.075, 5.050, 1 | |
| Window margin without spread (mV) | 14.9 | 9.8 | 15.0 | |
| Worst target without spread (GHz) | 6.400 | 5.625 | 5.650 | |
| Search level at -40 and 100 C (V) | 0.315, 0.314 | 0.312, 0.311 | 0.312, 0.311 | |

With the fingers steered the margin fell by 3.5 and 4.3 mV at tt and ss
and rose by 4.0 mV at ff. While the spread is on and the loop is not
locked, the logic holds N.F at the middle of the down-spread, so band
search counts there, and the temperature bench follows the search's choice
at the target less 2500 ppm and takes the margin at the target and at the
target less 5000 ppm, the two ends of the largest spread. The row's figure
is the least over both ends, and the bench also prints the margin without
spread. The spread takes 2.0 mV of the margin at ss and 11.1 mV at ff,
where band 1 must hold 5.050 GHz at -40 C after a search at 100 C (CI run of
c1cb52d, schematic).

The tuning curves are in `doc/plots/tuning.png` (`make plots` at commit
7b6b555, schematic).

### 2.5 Supply ripple and preset

The `ripple` bench runs the ring with its reference and tail, the buffer
into 20 fF and the divider's first stage, with 10 mV at 50 MHz on the supply
through 1 Ohm, at the bands that serve 5.0, 5.75 and 6.5 GHz. Each run
takes 200 steps a VCO period over two ripple periods, and the figure is
the peak-to-peak time-interval error of CLKOUT after the mean frequency is
removed. Over two periods the figure came within 0.2 ps of the one over
five at every corner (`doc/notes.rst` 11.2). The `ripple_mid` bench runs
the 5.75 GHz case alone at tt, as a short check of the supply rejection
(row `supply_jitter_mid`).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Deterministic jitter, worst (ps pp) | 6.25 | 7.58 | 5.44 | at most 25 (`supply_jitter`) |
| At 5.0, 5.75 and 6.5 GHz (ps pp) | 6.25, 5.77, 5.52 | 7.58, 7.48, 7.31 | 5.44, 5.05, 4.71 | |
| Bands | 4, 8, 12 | 8, 12, 15 | 0, 3, 7 | |
| 5.75 GHz alone (ps pp) | 5.77 | | | at most 25 (`supply_jitter_mid`) |

The `preset` bench drives `pre` on the real filter with pump, DAC, sensor
and the ring's V-to-I as loads, from vctrl and v1 at 0, 0.20 and 0.45 V.
The level is the middle of the window for the mean vctrl (0.311 V), set by
a resistor ratio of vdd with a copy of the reference current into its tap,
which cancel each other at the corners.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Level (mV) | 315.1 | 312.0 | 311.7 | within 25 of 311 (`preset_level`) |
| Settling to 5 mV, worst start (ns) | 364 | 527 | 230 | at most 750 (`preset_settling`) |
| Step at release (mV) | 0.035 | 0.115 | 0.010 | at most 5 (`preset_release`) |
| Supply current off, on (uA) | 0.33, 67.6 | 0.34, 57.6 | 0.38, 79.5 | off at most 1 (`preset_off_current`) |

The preset time of 250 reference cycles (1 us) covers the worst settling
with margin, and the bias settle ahead of it is 6400 cycles (25.6 us), the
time the ring's band-finger filter needs after power-up at ss. Both loop
runs hold the block, driven by the logic's preset output, which falls with
the detector's enable (section 2.1).

### 2.6 Random jitter

ngspice devices are silent in transient, so random jitter is an estimate.
The `noise` runs inside the `model` bench give the ring's impulse
sensitivity from small charge kicks on each ring node and its device noise
from `.noise` at bias points along the cycle, the pump, offset sink, DAC
and bias noise at their on-state bias weighted by their duty, and the edge
noise of divider, detector and buffer. The model's fitted loop carries each
source to the output, and the phase noise is integrated from 10 kHz to
100 MHz at N.F = 23 + 1/64. The quantisation share is the in-band rms of
the model's own CLKOUT edges at the trimmed code. The reference's phase
noise is not given by the specification, and a clean 250 MHz reference is
assumed (-150 dBc/Hz floor, -130 dBc/Hz at 10 kHz falling 20 dB a decade).
The rows hold at ss, so CI runs the noise at ss alone. The figures at tt
and ff come from `signoff sim` runs of the model bench at commit 2cb8bfd,
whose ring, fits and model are those of the CI run.

| Source (ps rms) | tt | ss | ff |
|---|---|---|---|
| Ring | 3.75 | 4.09 | 4.23 |
| Pump, offset sink, DAC and bias | 0.92 | 0.89 | 0.91 |
| Filter resistor | 0.19 | 0.20 | 0.18 |
| Quantisation after trim, worst seed | 0.80 | 0.57 | 1.02 |
| Divider, detector, buffer | 0.10, 0.12, 0.02 | 0.17, 0.21, 0.04 | 0.07, 0.07, 0.02 |
| Reference (assumed profile) | 0.14 | 0.14 | 0.15 |
| Total without the reference | 3.95 | 4.23 | 4.45 |
| Total | 3.95 | **4.24** | 4.45 |

The row `random_jitter` holds the total at ss to 5 ps, which it meets, and
the stretch row to 4 ps, which it misses by 0.24 ps. The ring's share comes mostly from its tail current. The band
fingers' gates are filtered from the reference (200 kOhm, 10 pF) and the
tail mirror is 1:1, which cut the tail's white noise at ss from 5.9e-21 to
1.35e-22 A^2/Hz and the estimate at ss from 19.6 to 4.2 ps (model bench
runs on the ring before and after that change, `doc/notes.rst` 10.5 and
10.10).

### 2.7 Every wire load doubled

No analog block is drawn on ASAP7, so the layout step is a rerun of the
ring, ripple and model benches with `cwire` doubled in a copy of each
corner's header (`ring_wire2`, `ripple_wire2`, `model_wire2`). The model
rerun fits every block with the doubled load, trims at mismatch seeds 1
and 4, which gave the worst residuals at tt and ff on an earlier ring,
reruns pump and DAC at the trimmed codes and repeats the noise estimate at
ss. Rows `wire2_*` hold the specification's limits with the loads doubled.
The `ring_wire2_mid` bench runs bands 6 to 9 alone at ss, a short check of
the steps around the band MSB (row `wire2_band_overlap_mid`).

| Margin | tt 1x, 2x | ss 1x, 2x | ff 1x, 2x | Limit |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | 3.99, 3.98 | 3.41, 3.39 | 4.81, 4.79 | at most 5.0 |
| Highest frequency (GHz) | 7.46, 7.40 | 6.66, 6.59 | 8.43, 8.38 | at least 6.5 |
| Least band overlap (%) | 55.1, 54.8 | 49.7, 49.8 | 62.6, 62.3 | at least 10 |
| Kvco of band 8 (GHz/V) | 1.98, 1.97 | 1.73, 1.72 | 2.36, 2.35 | |
| Phase margin (deg) | 50.85, 50.78 | 47.97, 48.14 | 50.54, 50.46 | at least 45 |
| Residual mismatch (%) | 1.27, 1.27 | 0.96, 0.48 | 2.29, 1.59 | at most 3 |
| Supply jitter (ps pp) | 6.25, 6.32 | 7.58, 7.73 | 5.44, 5.48 | at most 25 |
| Random jitter (ps rms) | | 4.24, 4.21 | | at most 5 at ss |

The residual and phase margin figures are those of the CI run of c1cb52d,
whose DAC fit takes the gain law's low bits at codes 0 and 224, and the
others those of the CI run of 7b6b555, whose blocks were the same.

The 1x residual is the worst of five seeds and the 2x residual the worst of
seeds 1 and 4. On the current ring the worst 1x seeds are 1 at tt and 4 at
ff, as the rerun takes them.

### 2.8 Crossings

`make crossings` runs every block's shortest bench at the four crossings
that the specification's ranges allow, under `benches/crossings.toml`,
which adds these corners to CI's configuration so that every bench and row
is CI's own: ss at -40 C (`ss_cold`), ff at 100 C and 0.665 V
(`ff_hot_low`), ss with R and C at 0.8 (`ss_passive_low`) and ff with R
and C at 1.2 (`ff_passive_high`). The ring, ripple and preset figures below
come from `make crossings` with those three benches at commit 0046741, on
the ring with steered band fingers. The temperature margin was taken by
hand on the ring of commit faf31cd, before the fingers were steered, and
the other blocks were run at commits 670747d to 80c39ae, whose cells they
use have not changed since. Every figure is schematic.

| Row (limit) | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|
| `range_low`, GHz (at most 5.0) | 3.414 | 4.683 | **5.215, missed** | 3.070 |
| `range_high`, GHz (at least 6.5) | 6.658 | 8.266 | 9.294 | **5.941, missed** |
| `band_overlap`, % (at least 10) | 48.6 | 63.7 | 48.9 | 59.3 |
| `supply_jitter`, ps (at most 25) | 6.89 | 6.37 | no figure, 5.0 GHz out of range | no figure, 6.5 GHz out of range |
| `band_temperature_margin`, mV (at least 0), by hand, ring of faf31cd | +0.20 | **-0.06, missed** | **-200.6, missed** | not run |
| `preset_level`, mV (at most 25) | 1.1 | 24.8 | 24.2 | **31.7, missed** |

The ring's currents are set by resistors while its capacitance is mostly
gate capacitance, so its frequency goes nearly as 1/R, and the locked
corners pair ss with high R and C, which hides that spread. Over the
crossings the lowest frequency spans 3.07 to 5.22 GHz, so each corner
needs a ratio fmax/fmin of about 2.2, while the bands narrowed for the
temperature margin give 1.77 to 1.95 (the ring before them met both range
rows there). The temperature bench picks its ripple excursions by corner
name, so it was run by hand with those of the locked corner of the same
passives, and with band search at 0.325 V. The preset's level cancels vdd
against R as the locked corners pair them, and misses `preset_level` at
`ff_passive_high`. Each miss stands in the pending list (`crossing_range`,
`crossing_temperature`, `crossing_preset`).

The divider counted every modulus at every crossing (no count errors, taps
at 3.99 to 4.00, 1.97 to 2.01 and 7.98 to 8.00 VCO periods), the detector
gave no wrong cycle (reset 34 to 56 ps), the bias currents stayed within
about 7 % of their targets, and the sensor's balanced code ran from 118.0
to 143.7, inside the gain code's range.

### 2.9 Design-review benches

These benches are run by `make review` and are not part of CI. The pump
figures come from the run of the first loop (ss and ff), the sensor figures
from runs at tt, ss and ff at commit 40bf5a7.

| Figure | ss | ff | Run |
|---|---|---|---|
| vctrl extremes over the window and p = -1 to +1 (V) | 0.195 to 0.472 | 0.187 to 0.487 | `pump` |
| UP charge against p, largest departure from a line (%) | 0.39 | 0.18 | `pump` |
| DAC cells, largest departure of a thermometer cell (%) | 0.24 | 0.17 | `pump` |

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Balanced gain code, static | 131.4 | 132.6 | 127.0 | `sensor` |
| Follower gate from its bias point when hold falls (uV) | -5 | -23 | -2 | `sensor_hold` |
| The same with the gate never held (mV) | -255 | -223 | -273 | `sensor_hold` |
| Mean sensor input at codes 168 and 88 under the logic's chop (uV) | -7.4, +23.4 | -2.7, +11.6 | -12.0, +36.1 | `sensor_chop` |

The `pump_spread` bench (a review bench with no row yet) measures UP, DN,
the offset sink and the DAC's full scale with every cell on at code 128,
each at 0.20, 0.325 and 0.45 V, on the nominal netlist and at mismatch seeds
1 to 20 of 10 mV delvtrand, in one DC sweep a seed. The table gives the
largest deviation from nominal over the seeds and control voltages, from
runs at commit cc4e4ae on the schematic. The 10 % that the pump's mirrors
are to hold is not met yet (pending `pump_sink_mismatch` and
`dac_full_scale_spread`, `doc/notes.rst` 3.15 and 3.17).

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| UP, largest deviation (%) | 15.5 | 11.9 | 20.4 | `pump_spread` |
| DN, largest deviation (%) | 61.6 | 51.3 | 72.7 | `pump_spread` |
| Offset sink, largest deviation (%) | 71.6 | 54.6 | 95.9 | `pump_spread` |
| DAC full scale, largest deviation (%) | 15.5 | 12.5 | 19.6 | `pump_spread` |
| CPU (s) | 14.4 | 13.4 | 14.1 | `pump_spread` |

## 3. Set-up and use

A fresh machine needs two commands, run from the repository's root:

| Command | What it does |
|---|---|
| `make loop` | Main job. Builds the measurement tools, the model and the Verilated logic, runs the `loop` bench at the typical corner (fit, settling run, transistor run and model comparison), prints its figures and writes `doc/plots/lock_tt.png` and `doc/plots/step_tt.png`. |
| `make test` | Builds everything, runs the unit tests of the logic, the model and the measurement code and the synthesis check, then `signoff run` on each configuration in `signoff/`. |

Both need ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, g++ and the ASAP7 PDK under
`PDK_ROOT`, which this machine has, and gnuplot, FFTW3 and Eigen,
which they install with apt-get if missing (`.ci/run` installs them the same
way). Other targets are `make ring`, `make review` (the design-review
benches), `make plots` (the tuning curves), `make loop-behavioural` (the
settling run alone), `make loop-full` (the whole 128-cycle transistor
run), `make crossings` (the block benches at the corner crossings), `make
flow` (the logic's flow outside sign-off, in `build/flow`) and `make
datasheet RUN=build/signoff/bausyn` (the datasheet's tables and plots from
a sign-off run).

## 4. Sign-off

The project is signed off by `signoff`, a tool this machine provides and the
project needs (`signoff help`). `signoff/bausyn.toml` includes the locked rows
of the specification (`signoff/bausyn.limits.toml`, an exact copy of the
locked file) and lists the leaf blocks as cells. Only a run whose last line is
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the run
ends `SIGNOFF OPEN`, which CI accepts, and the pending list is printed by CI.

The `signoff run signoff/bausyn.toml` of the CI run of commit c1cb52d
(section 5) ended `SIGNOFF PASS bausyn: 3 passed`. Its spec check met 42 of
42 rows, every planted fault was caught (4 of 4, 104 s), and its notes name
the one missed stretch row, `random_jitter_stretch` at ss (4.24 ps against
4). `signoff run --release` was last run at commit db99a1d, where it ended
`SIGNOFF PASS` with 40 of 40 rows, and was not rerun on c1cb52d. No row of
the specification stands in `signoff/pending`. The items there have keys without
a colon, which signoff prints and does not judge: the range, temperature
margin and preset at the passive crossings, the step collapse of the
transistor runs at ff, the pump's charge loss that the model leaves out,
the spread of the pump's mirrors and of the DAC's full scale over twenty
mismatch seeds, the gain law's carries under mismatch, and the findings of
the review after the margins that are not built yet (M2, M3 and M10 of
`doc/design_review.rst`).

## 5. Run time of CI

`.ci/run` was run whole in a fresh clone of commit c1cb52d with `../shared`
beside it and an empty HOME, pinned to two cores with `taskset -c 0,1` on
this machine, whose other six cores were idle. It took 81.2 minutes of wall
time and 157.6 CPU minutes: 2.4 for the packages' check, the build on both
cores and the unit tests, 77.1 for the benches of the specification's rows
and 1.7 for the planted faults. It ended `SIGNOFF PASS` and every planted
fault was caught. The run of commit db99a1d took 80.8 minutes with the
other cores loaded for its first 45 minutes, and that of 7b6b555 81.5
minutes without the flow and with the other cores loaded throughout, so
the wall time depends on the machine's load by several minutes. The run is
within the 90 minutes by 8.8 minutes.

`signoff` runs as many bench runs at once as it has cores (a bench at one
corner is one run), and each command bench runs as many simulations at
once, four at most. The table gives each bench's CPU seconds at each
corner. The command benches printed theirs in the pinned run, and the
`flow` bench's are the user and system time of the flow's own stage logs.
The deck benches, `ring_wire2`, `ring_wire2_mid` and `units` print none,
and their figures are the user and system time of `signoff sim` of each at
commit 7b6b555 on free cores. Their blocks did not change since.

| Bench | tt | ss | ff |
|---|---|---|---|
| `loop` | 521 | 442 | 636 |
| `model` | 558 | 579 | 572 |
| `model_wire2` | 381 | 385 | 387 |
| `flow` (no corners) | 2023 | | |
| `ripple` | 134 | 117 | 134 |
| `ripple_wire2` | 152 | 135 | 145 |
| `ripple_mid` | 50 | | |
| `temperature` | 111 | 104 | 109 |
| `sensor_share` | 26 | 29 | 25 |
| `ring`, deck | 99 | 65 | 104 |
| `ring_switch`, deck | 236 | 211 | 282 |
| `preset`, deck | 157 | 149 | 156 |
| `ring_wire2` | 102 | 71 | 104 |
| `ring_wire2_mid` | | 17 | |
| `units` | 45 | | |

The logic bench prints no CPU figure, and a `signoff sim` of it at
commit 514d846, with four shards on free cores, took 309 CPU s. The flow
took 34 minutes of the run's wall time, three quarters of it in detailed
routing (note 12.6). The loop bench's settling run takes 40 to 50 % of its
time and the transistor run 28 to 38 %. The largest parts to shorten next
are the transistor run at
ff, which takes 100 steps a VCO period (pending `ff_step_collapse`), and the
sensor and DAC fits at the model bench's five seeds.

The whole 128-cycle transistor run of `make loop-full` is not part of CI.
Its one simulated pass takes about 50 minutes of one core at tt and ss and
90 at ff, under load (section 2.1).

## 6. Repository

The repository holds sources, benches, tests and a few small plots.

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a block, the top `bausyn.sp`, and the settling run's behavioural ring and divider in `spice/behav/` |
| `rtl/` | the logic, one module a file under `bausyn_logic` |
| `flow/` | the stock OpenROAD flow of the logic: `config.mk`, the SDC, `run.sh` and the figures it reads from the flow's reports |
| `model/` | the event-driven C++ loop model, its parameter reader, phase margin, spur and jitter extractors, and the `bausynmodel` and `jitter` tools |
| `benches/` | ngspice decks, the fit and noise decks and command benches (`fit.sh`, `model.sh`, `noise.sh`, `loop.sh`, `ripple.sh`, `temperature.sh`, `wire2.sh`, `sensor_share.sh`, `logic.sh`, `units.sh`), the d_cosim wrappers of the logic, the crossings configuration |
| `verif/` | the logic bench around the model and its case list |
| `src/` | C++ measurement tools, each main in a `*_tool.cpp` beside its library: loop edges and counts (`loopmeasure`), mismatch netlists (`mismatch`), residual slopes (`residual`), time-interval error (`tiemeasure`), band temperature margin (`bandmargin`) |
| `lib/` | code shared by the model, the logic bench and the tools: VCO edge times, loop figures from them, the band temperature margin, command-line usage |
| `tests/` | unit tests of the measurement, the model and the logic, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | datasheet and its generated tables, register map (`registers.rst`), design notes, design review record, plots |
| `scripts/` | the datasheet's table writer and the plot scripts |
