# bausyn

bausyn is a fractional-N charge-pump PLL, the transmit clock of a serial-link
PHY. It makes 5.0 to 6.5 GHz from a 250 MHz reference on the ASAP7 predictive
PDK at 0.7 V. A 20-bit MASH 1-1 sets the divider modulus every reference
cycle, and its accumulated quantisation error is cancelled in the charge
domain by an 8-bit current DAC that fires for exactly four VCO periods. A
sign-sign LMS loop trims the DAC gain against the pump through a chopped
sensor on the loop filter's total charge.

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
      logic (SystemVerilog, bausyn_logic): mash, dac_word (DWA, chop), lms, ssc,
      band_search, lock_detect, sequencer, regs (APB3)
```

| Block | File | Devices | Function |
|---|---|---|---|
| `bias` | `spice/bias.sp` | 18 | mirrors the 20 uA reference into pump, DAC and sensor |
| `pfd` | `spice/pfd.sp` | 24 | tri-state detector with delayed reset and an enable |
| `cp` | `spice/cp.sp` | 14 | 200 uA pump, class-A offset sink of Icp/4 in the window |
| `dac` | `spice/dac.sp` | 108 | 31 thermometer and 3 binary sinks, gain trim 0.6 to 1.4 |
| `lf` | `spice/lf.sp` | 0 | 3.85 kOhm, 16.5 pF, 1.1 pF |
| `vco` | `spice/vco.sp` | 37 | current-fed three-stage ring, 16 bands, stacked-PMOS tail |
| `div` | `spice/div.sp` | 145 | four TSPC 2/3 cells, DIV retimed by 2 TVCO, win and smp taps |
| `buf` | `spice/buf.sp` | 4 | inverter chain into 20 fF |
| `sensor` | `spice/sensor.sp` | 52 | follower on the C1:C2 charge sum held at its bias until LOCK, chopped delta-sigma stage |

## 2. Results

Every figure below names the bench that made it and says whether it comes
from the schematic (transistors in ngspice) or from the C++ loop model. No
layout is drawn on ASAP7. Rows not met or not yet built stand in
`signoff/pending`. The figures in sections 2.1 to 2.4 are those of the
`signoff run` of the CI run recorded in section 5.

Corners: tt (0.70 V, 25 C), ss (0.665 V, 100 C, R and C +20 %), ff
(0.735 V, -40 C, R and C -20 %).

### 2.1 Closed loop

The `loop` bench takes the specification's two-run form. Both runs use
N.F = 23 + 1/64 (5.7539 GHz), the band and control voltage of the fit at
that corner, gain code 128 and a 0.4 ns phase step with REF early against
its locked position.

- The settling run has a behavioural ring (an XSPICE `d_osc` on vctrl with
  the fitted tuning curve of the band) and a behavioural divider in the
  logic's d_cosim library, with the fitted tap delays. Bias, detector,
  pump, DAC, filter, sensor and buffer are on transistors. It runs 128
  reference cycles, and the frequency error is the mean over the last 64.
- The transistor run has every block on transistors and the logic
  Verilated in d_cosim. It starts in lock with the MASH 32 steps into its
  pattern, holds vctrl and v1 at the lock value until the logic enables
  the detector, and runs 11 reference cycles. Every cycle's VCO count is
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
| Frequency error (ppm) | -4.83 | -13.69 | -3.25 | Settling run, schematic | within 100 (`lock_typical`, `lock_corners`) |
| VCO count errors, sign errors | 0, 0 | 0, 0 | 0, 0 | Transistor run, schematic | 0 (`loop_divider_counts`, `loop_correction_sign`) |
| Supply power (mW) | 0.489 | 0.429 | 0.554 | Transistor run, schematic | at most 36 at tt (`power`) |
| Model against transistors (%) | 11.6 | 12.5 | 6.7 | Model and transistor run | at most 20 (`model_agreement`) |
| Band, lock control voltage (V) | 8, 0.297 | 10, 0.350 | 5, 0.288 | Fit | |

The power is the analog supply alone, and the logic's share waits for the
flow. The model's gap comes mostly from the transistor run's ring, which
starts 1.2 % below the fitted band and is still 0.35 % below it at the
close, while the fitted ring holds its frequency from 4 ns on. The lock
transient of the settling run at tt is in `doc/plots/lock_tt.png`, and the
step response of the transistor run and the model in
`doc/plots/step_tt.png`. DIV is the retimed divider edge, two VCO periods
after the raw one, so the locked DIV - REF sits near 2 TVCO (0.35 ns).

`make loop-full CORNER=...` keeps the whole 128-cycle transistor run with the
same step. Its results are in the table below.

| Corner | Steps a VCO period | Frequency error, last 64 cycles (ppm) | VCO count errors of 129, sign errors of 127 | Supply power (mW) | CPU (s) | Run |
|---|---|---|---|---|---|---|
| tt | 50 | -4.76 | 0, 0 | 0.484 | 6139 | `make loop-full CORNER=tt`, schematic |
| ss | 50 | -14.55 | 0, 0 | 0.424 | 5727 | `make loop-full CORNER=ss`, schematic |
| ff | 100 | -4.61 | 0, 0 | 0.549 | about 5500 | first pass of `make loop-full CORNER=ff`, schematic, measured by hand |

These runs were made at commit 7ec9c1f, before the loop decks ended in
`quit` (`doc/notes.rst`, 1.21), so ngspice ran each a second time after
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
| Phase margin, worst over N = 20 to 26 and bands (deg) | 51.1 | 47.2 | 50.2 | Model | at least 45 (`phase_margin`) |
| Fractional spur at 23 + 1/64 after trim (dBc) | -42.7 | -45.1 | -40.5 | Model | at most -35 (`fractional_spur`) |
| The same at code 128 (dBc) | -41.2 | -44.4 | -38.6 | Model | |
| Trim from code 128 to cal_done (us) | 564 | 529 | 616 | Model | at most 1000 (`lms_convergence`) |
| Residual mismatch after trim (%) | 1.25 | 0.97 | 2.74 | Pump and DAC, schematic, at the model's code | at most 3 (`residual_mismatch`) |
| Trimmed less balanced code near 5.0 and 6.5 GHz | +5.8, +1.9 | +0.3, -1.3 | +5.0, +4.8 | Model and schematic | |
| Cold start, LOCK and cal_done (us) | 24.7, 435 | 24.7, 393 | 24.7, 398 | Model | |
| Sensor noise a sample (uV rms) | 755 | 775 | 752 | Fit, schematic | |

The phase margin is that of the fitted loop gain Icp Kvco Z(s)/(N s), with
the ring's tuning pole and half a reference period of delay, at every N from
20 to 26 and every band that reaches N x 250 MHz inside 0.20 to 0.45 V. The
spur is read from the model's VCO edge times at the fractional offset, and
meets the stretch goal of -40 dBc at every corner, by 0.47 dB at ff. With
5000 ppm of spread the trim held `cal_done` and LOCK at every corner.
Random jitter (`rj_ps`) is not estimated yet.

### 2.3 Logic

The logic bench (`logic`, no corners) closes the Verilated `bausyn_logic`
around the loop model with the typical parameter set typed into
`tests/cases/typical.params`. `verif/README.rst` lists its cases and the rule
each must meet.

| Figure | Value | Run | Limit |
|---|---|---|---|
| Cases run | 139 | Logic bench, model | at least 6 (`logic_cases`) |
| Failed cases | 0 | Logic bench, model | 0 (`logic_bench`) |
| Unknown output bits after reset | 0 | Icarus reset test | 0 (`logic_reset`) |
| Seeds reaching cal_done at 1 and 2 times the sensor noise | 1.00, 1.00 | Logic bench, model | |

The register map, the start-up sequence and the trim's error rates are in
`doc/registers.rst`.

### 2.4 Tuning range

The `ring` bench runs every band at 0.20 and 0.45 V of control voltage.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest frequency (GHz) | 3.51 | 3.17 | 4.11 | at most 5.0 (`range_low`) |
| Highest frequency (GHz) | 8.26 | 7.49 | 9.36 | at least 6.5 (`range_high`) |
| Least band overlap (%) | 32.5 | 26.1 | 40.6 | at least 10 (`band_overlap`) |

The tuning curves are in `doc/plots/tuning.png` (`make plots`).

### 2.5 Design-review benches

These benches are run by `make review` and are not part of CI. The pump
figures come from the run of the first loop (ss and ff), the sensor figures
from runs at tt, ss and ff at commit 40bf5a7.

| Figure | ss | ff | Run |
|---|---|---|---|
| vctrl extremes over the window and p = -1 to +1 (V) | 0.195 to 0.472 | 0.187 to 0.487 | `pump` |
| UP charge against p, largest departure from a line (%) | 0.39 | 0.18 | `pump` |
| DAC cells, largest departure of a thermometer cell (%) | 0.24 | 0.17 | `pump` |

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Balanced gain code, static | 131.4 | 132.6 | 127.0 | `sensor` |
| Follower gate from its bias point when hold falls (uV) | -5 | -23 | -2 | `sensor_hold` |
| The same with the gate never held (mV) | -255 | -223 | -273 | `sensor_hold` |
| Mean sensor input at codes 168 and 88 under the logic's chop (uV) | -7.4, +23.4 | -2.7, +11.6 | -12.0, +36.1 | `sensor_chop` |

## 3. Set-up and use

A fresh machine needs two commands, run from the repository's root:

| Command | What it does |
|---|---|
| `make loop` | Main job. Builds the measurement tools, the model and the Verilated logic, runs the `loop` bench at the typical corner (fit, settling run, transistor run and model comparison), prints its figures and writes `doc/plots/lock_tt.png` and `doc/plots/step_tt.png`. |
| `make test` | Builds everything, runs the unit tests of the logic, the model and the measurement code and the synthesis check, then `signoff run` on each configuration in `signoff/`. |

Both need ngspice 45, Verilator, Icarus Verilog, Yosys, g++ and the ASAP7
PDK under `PDK_ROOT`, which this machine has, and gnuplot, FFTW3 and Eigen,
which they install with apt-get if missing (`.ci/run` installs them the same
way). Other targets are `make ring`, `make review` (the design-review
benches), `make plots` (the tuning curves), `make loop-behavioural` (the
settling run alone) and `make loop-full` (the whole 128-cycle transistor
run).

## 4. Sign-off

The project is signed off by `signoff`, a tool this machine provides and the
project needs (`signoff help`). `signoff/bausyn.toml` includes the locked rows
of the specification (`signoff/bausyn.limits.toml`, an exact copy of the
locked file) and lists the leaf blocks as cells. Only a run whose last line is
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the run
ends `SIGNOFF OPEN`, which CI accepts, and the pending list is printed by CI.

## 5. Run time of CI

`.ci/run` was run whole in a fresh clone of commit 332fb0e with `../shared`
beside it and an empty HOME, on this machine's 8 cores with nothing else
running. It ended `SIGNOFF OPEN` with exit code 0 after 41 min: 4 for the
packages' check, the build and the unit tests, 24 for the benches of the
specification's rows and 13 for the planted faults. The figures of
sections 2.1 to 2.4 are those of this run.

`signoff` runs up to eight bench runs at once (a bench at one corner is one
run), and each command bench runs up to four simulations at once. The
table gives the CPU seconds that each bench printed in this run.

| Bench | tt | ss | ff | Parts at ff |
|---|---|---|---|---|
| `loop` | 1298 | 1222 | 1704 | fit 386, settling run 569, transistor run 623 at 100 steps a VCO period, its timing run 102 |
| `model` | 1182 | 1166 | 1237 | block fits 963, model runs 128, pump and DAC at the trimmed codes 131 |
| `model` under the fault `sensor_swapped_coupling` | 1272 | 1234 | 1307 | |
| `logic` (no corners) | 517 | | | 139 cases in four processes |
| `logic` under the fault `chop_previous_word` | 1172 | | | the failing trims run to their cycle limits |

The benches sum to 13 310 CPU seconds, and the machine's counters gave
14 030 s of user and system time over the whole run with the build and unit
tests, or 234 CPU minutes. On a 2-core machine CI would take about 117
minutes, within the 120 allowed but with no margin. This stands in
`signoff/pending` as `ci_time_two_cores`. The largest part left to shorten
is the model bench's block fits, which run twice at every corner (once
under the residual fault).

The whole 128-cycle transistor run of `make loop-full` is not part of CI.
Its one simulated pass takes about 50 minutes of one core at tt and ss and
90 at ff, under load (section 2.1).

## 6. Repository

The repository holds sources, benches, tests and a few small plots.

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a block, the top `bausyn.sp`, and the settling run's behavioural ring and divider in `spice/behav/` |
| `rtl/` | the logic, one module a file under `bausyn_logic` |
| `model/` | the event-driven C++ loop model, its parameter reader, phase margin, spur extractor and the `bausynmodel` tool |
| `benches/` | ngspice decks, the fit decks and command benches (`fit.sh`, `model.sh`, `loop.sh`, `logic.sh`, `units.sh`), the d_cosim wrappers of the logic |
| `verif/` | the logic bench around the model and its case list |
| `src/` | C++ measurement tools: loop edges and counts (`loopmeasure`), mismatch netlists (`mismatch`), residual slopes (`residual`) |
| `tests/` | unit tests of the measurement, the model and the logic, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | logic datasheet, design notes, design review record, plots |
