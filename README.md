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

RESULTS_TABLE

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
with trap integration and 50 steps a VCO period, on one core.

CPU_TABLE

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
