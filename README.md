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
the logic Verilated into a d_cosim instance.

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
      logic (SystemVerilog): mash, dac_word (DWA, chop), lms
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
| `sensor` | `spice/sensor.sp` | 48 | follower on the C1:C2 charge sum, chopped delta-sigma stage |

## 2. Results

Every figure below names the run that made it. All come from the schematic
(no layout is drawn on ASAP7), none from the model, which is not built yet.
Rows not met or not yet built are listed in `signoff/pending`.

Corners: tt (0.70 V, 25 C), ss (0.665 V, 100 C, R and C +20 %), ff
(0.735 V, -40 C, R and C -20 %).

**Closed loop on transistors** (`loop` bench, `make loop CORNER=...`, that is
`signoff sim signoff/bausyn.toml loop`; schematic, every block on
transistors, logic Verilated). N.F = 23 + 1/64 (5.7539 GHz), started 0.4 ns
off in phase from the preset band and control voltage, 128 reference
cycles; the frequency error is the mean over the last 64.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Frequency error (ppm) | -1.08 | -6.28 | +1.97 | within 100 (`lock_typical`, `lock_corners`) |
| Preset band, control voltage (V) | 8, 0.288 | 10, 0.334 | 5, 0.286 | |
| DIV - REF, first and last cycle (ns) | 0.741, 0.371 | 0.739, 0.374 | 0.688, 0.370 | |
| Supply power (mW) | 0.483 | 0.424 | 0.548 | at most 36 at tt (`power`) |

DIV is the retimed divider edge, two VCO periods after the raw one, so the
locked DIV - REF sits near 2 TVCO (0.35 ns). The lock transient at tt is in
`doc/plots/lock_tt.png`.

**Tuning range** (`ring` bench, `make plots`; schematic). Every band at
0.20 and 0.45 V of control voltage.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest frequency (GHz) | 3.51 | 3.17 | 4.11 | at most 5.0 (`range_low`) |
| Highest frequency (GHz) | 8.26 | 7.49 | 9.36 | at least 6.5 (`range_high`) |
| Least band overlap (%) | 32.5 | 26.1 | 40.6 | at least 10 (`band_overlap`) |
| Kvco over the bands (GHz/V) | 1.99 to 2.05 | 1.74 to 1.80 | 2.30 to 2.49 | at most 3 (plan) |

The tuning curves are in `doc/plots/tuning.png`.

**Design-review benches** (`make review`; schematic).

| Figure | ss | ff | Run |
|---|---|---|---|
| vctrl extremes over the window and p = -1 to +1 (V) | 0.195 to 0.472 | 0.187 to 0.487 | `pump` |
| UP charge against p, largest departure from a line (%) | 0.39 | 0.18 | `pump` |
| DAC cells, largest departure of a thermometer cell (%) | 0.24 | 0.17 | `pump` |
| DAC slope against pump slope, less one, mid-window (%) | -1.22 | +0.23 | `pump` |
| The same at the two window ends (%) | -6.75 and +7.95 | -4.71 and +6.07 | `pump` |

The slope ratio moves with the control voltage, since pump and DAC sinks
see it on their drains differently, so a gain code trimmed at one
control voltage does not hold at another, and the trim has to follow the
operating point in the background.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Sensor output at code 128, p = +0.5 and -0.5 (uV) | 10.50 | 11.90 | -3.79 | `sensor` |
| Ideal total-charge signal (uV) | 10.50 | 11.85 | -3.78 | `sensor` |
| One gain code's signal (uV) | 3.09 | 2.57 | 3.86 | `sensor` |
| Balanced gain code | 131.4 | 132.6 | 127.0 | `sensor` |

Not yet measured: residual mismatch after trim, phase margin, fractional
spur, random and supply jitter, LMS convergence, the model's agreement with
the transistors, and the logic's bench, reset test and flow. Each stands in
`signoff/pending` with its reason.

## 3. Set-up and use

A fresh machine needs two commands, run from the repository's root:

| Command | What it does |
|---|---|
| `make loop` | Main job. Builds the measurement tool and the Verilated logic, runs the closed loop on transistors at the typical corner, prints its figures and writes `doc/plots/lock_tt.png`. |
| `make test` | Builds everything, runs the unit tests of the logic and of the measurement code, then `signoff run` on each configuration in `signoff/`. |

Both need ngspice 45, Verilator, Icarus Verilog, g++ and the ASAP7 PDK under
`PDK_ROOT`, which this machine has, and gnuplot, which they install with
apt-get if it is missing (`.ci/run` installs it the same way). Other targets
are `make ring`, `make review` (the design-review benches), `make plots` (the
tuning curves) and `make loop-behavioural` (bring-up with behavioural blocks
from `spice/behav`, which never counts as a result).

## 4. Sign-off

The project is signed off by `signoff`, a tool this machine provides and the
project needs (`signoff help`). `signoff/bausyn.toml` includes the locked rows
of the specification (`signoff/bausyn.limits.toml`, an exact copy of the
locked file) and lists the leaf blocks as cells. Only a run whose last line is
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the run
ends `SIGNOFF OPEN`, which CI accepts, and the pending list is printed by CI.

## 5. Run time of the loop bench

The loop bench simulates 128 reference cycles of the whole transistor deck
with trap integration and 50 steps a VCO period at tt and ss, and 100 at
ff, on one core.

| Corner | Steps a VCO period | CPU (s), `make loop CORNER=...` | CPU (s), `signoff run` of `.ci/run` |
|---|---|---|---|
| tt | 50 | 2422 (40 min) | 2107 (35 min) |
| ss | 50 | 2264 (38 min) | 1987 (33 min) |
| ff | 100 | 3673 (61 min) | 3608 (60 min) |

The run passes 30 minutes at every corner. At ff ngspice stops the run at
50 steps a VCO period with a collapsed time step 26 ns in, which no
tolerance removed, so the bench takes 100 there (`doc/notes.rst`, 1.12).
Each time was read from the bench's own `cpu_s`, on one core of this
machine, with other runs sharing its cores, which accounts for the spread
between the two columns. Both runs gave the same frequency errors. The
whole `.ci/run` took 63 minutes, with the three corners in parallel.

## 6. Repository

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a block, the top `bausyn.sp`, and bring-up models in `spice/behav/` |
| `rtl/` | `mash`, `dac_word`, `lms` |
| `benches/` | ngspice decks and command benches, the d_cosim wrapper of the logic |
| `src/` | C++ edge measurement of the loop run (`loopmeasure`) |
| `tests/` | unit tests of the measurement and of the logic |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | design notes, design review record, plots |
