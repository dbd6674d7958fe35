<!-- README.md    Logic bench around the loop model -->
# Logic bench

## 1. Design

The logic bench closes the Verilated `bausyn_logic` around the event-driven loop model (`model/loop.hpp`) with the typical parameter set `tests/cases/typical.params`. Each case builds one model, writes the registers over APB with `rst_n` low, releases it and runs for a number of reference cycles (4 ns each). It then prints `case NAME: pass` or `case NAME: FAIL reason`. After the last case the runner prints `cases` and `failures`, and the noise cases print the share of seeds that reach `cal_done`. A case that throws inside the model fails with the model's message. Sensor seeds are fixed, and every limit is a count of reference cycles.

Only one model may exist at a time, because a second Verilated logic hangs on its own destruction while the first is alive.

`benches/logic.sh` is the `logic` command bench. It runs the bench's own tests (`build/tests/verif_test`) and then the cases, and checks that every line of the case log is a verdict, a comment or a figure and that the counts agree with the verdicts. Last it runs the Icarus reset test `tests/logic/tb_reset.sv`. The bench exits non-zero if any of these cannot run or gives an incomplete log. It prints the following figures.

| Figure | Meaning | Row |
|---|---|---|
| `failures` | Cases that failed | `logic_bench`, at most 0 |
| `cases` | Cases run | `logic_cases`, at least 6 |
| `reset_unknowns` | Output bits of `bausyn_logic` unknown after reset, from `tb_reset` | `logic_reset`, at most 0 |
| `cal_done_share_noise1`, `cal_done_share_noise2` | Share of ten seeds reaching `cal_done` within 1 ms of LOCK, sensor noise at one and two times its estimate | printed only |

## 2. References of the trim cases

The null of a setting is the DAC gain code at which the sensor's input carries no signal. It is measured with the code held by override. The mean of s (vq[k] - vq[k-1]) is taken over the strong samples (DAC word at least 8 from mid-scale), where s is the sign of the sample's own window word and vq is the sensor's input formed with the parameter set's gains. The mean is measured at two codes 64 apart for 8192 cycles each and interpolated to zero in the DAC gain factor. The chop that the logic sends, the sensor's noise and its offsets do not enter the null, so it judges the logic and not itself. The charge-balanced code (DAC charge slope equal to the pump's at the locked control voltage) is printed beside it as a comment.

The trimmed code of a settle case is the mean gain code over the 65536 cycles after `cal_done`. Its gain factor is compared with the null's like a residual mismatch, against the specification's limit of 3 %.

## 3. Cases

The trim cases run at N = 23 with the fractions and gain errors below. The near-integer fractions start the MASH with its first accumulator 1/8 from the integer, where it would be about 0.5 ms after a reset. Every sample is then strong but one sign of p dominates each block.

| Fraction F | MASH start (acc1) | Gain errors of the DAC |
|---|---|---|
| 1/64, 0.3, 0.5 | 0 | +5, -5, +20 and -20 % |
| 2^-20 | 2^17 | +5, -5, +20 and -20 % |
| 1 - 2^-20 | 2^20 - 2^17 | +5, -5, +20 and -20 % |

The table lists every case with its setting and the rule it must meet.

| Case | Setting | Passes when |
|---|---|---|
| `cold_start_<f>_mhz` (16) | 5000 to 6500 MHz in steps of 100 MHz, timers at their reset values, first count end 3.3, 11.7 and 19.1 ring cycles after time zero | LOCK within 60000 cycles from every start phase with no restart of band search, in a band that reaches the target between 0.20 and 0.45 V, and held for 2048 more cycles |
| `integer_cal_idle` | N.F = 21.000 | `cal_idle` within 12800 cycles of LOCK, code held at 128 for 16384 more cycles, no `cal_done` or `cal_fail` |
| `integer_to_fractional` | 21.000 changed to 21 + 1/64 while locked | `cal_done` within 250000 cycles, no fall of LOCK or restart, frequency within 20 ppm |
| `integer_spread` | 21.000 with 5000 ppm of spread at 31.25 kHz | spread of 4000 to 5300 ppm within 70 windows of 128 cycles after LOCK, LOCK held |
| `loss_restarts_search` | 20.000 changed to 26.000 while locked | LOCK falls within 4096 cycles, band search runs exactly once and the loop relocks within 60000 cycles in a band that reaches 6.5 GHz |
| `held_loop_off_frequency` | filter held, band overridden, ring offset 0, +700, -700 and +3200 ppm | on frequency LOCK within 16384 cycles and loss within 2048 cycles of a move to 3200 ppm, and no LOCK in 32768 cycles at either 700 ppm offset |
| `cal_frozen` | freeze with code 150 | code 150 for 32768 cycles, no calibration flag |
| `cal_overridden` | override with code 90, then 170 | the DAC code follows the register, no calibration flag |
| `band_overridden` | band whose control voltage lies nearest 0.325 V, then a band 3 steps away | band constant from `pfd_en` on and LOCK without search, and in the far band no LOCK in 40000 cycles and no search |
| `spread_30_khz`, `spread_33_khz` | 5000 ppm with half periods of 4166 and 3788 cycles | depth within 10 % of the set depth, top within 10 % of the depth from N.F, period within 3 %, back within 20 ppm after the spread is turned off, LOCK held |
| `register_read_back` | rest of the logic in reset | every register reads its reset value, then back what was written under its mask |
| `unmapped_write` | writes to 0x28, 0x2C, 0x40, 0x80, 0xFC, 0x01, 0x06 and 0x27 | PSLVERR on each, no register changed |
| `spread_limit_20` | locked with 5000 ppm of spread | N.F = 20.000 under the spread, the spread turned on at 20.000, N.F above 26 or below 20 and 6000 ppm are each refused with PSLVERR and the error bit and change nothing, the error bit clears, the loop stays within 100 ppm and locked |
| `direction_<gain>_<F>_ahead`, `..._after` (40) | sensor noise off, +3 mV ahead of or -3 mV after the flip, start 48 codes from the null | every step from farther than 24 codes moves towards the null, the code comes within 24 codes within 150000 cycles, the check does not open before and no `cal_fail` |
| `settle_<gain>_<F>` (20) | noise at its estimate, the sensor's own offset ahead, -3 mV after the flip, start at 128 | `cal_done` within 600000 cycles of LOCK, trimmed code within 3 % of the null, no `cal_fail`, LOCK held |
| `round_fraction_0.4_ahead` | F = 0.4, +3 mV ahead of the flip, noise at its estimate | as a settle case |
| `sensor_stuck_low`, `sensor_stuck_high`, `sensor_random` | sensor bit stuck or random | `cal_fail` high and no `cal_done` after 200000 cycles |
| `dac_too_strong`, `dac_too_weak` | DAC scaled by +75 % from code 24, by -40 % from code 232 | `cal_fail` within 250000 cycles at code 0 or 255, no `cal_done` |
| `freeze_during_check`, `override_during_check` | freeze 4096 cycles into the check, or override with code 200 and then freeze | the frozen code is the centre and stays there for 8192 cycles, and on release the check restarts at centre + 32 and ends in `cal_done` |
| `noise_1x`, `noise_2x` | ten seeds, noise at one and two times its estimate, from code 128 | `cal_done` within 250000 cycles of LOCK for every seed at 1x and nine at 2x |

## 4. Planted fault

`tests/faults/chop_previous_word.patch` registers the sign and strength flags of the DAC word at the divider edge instead of at `smp`, so the chop of each sample follows the previous cycle's word. The `[[fault]]` entry in `signoff/bausyn.toml` plants it in a copy, removes the built Verilated logic so that it is rebuilt, and requires the `logic_bench` row to fail.

## 5. Results

The table gives the runs of the bench with the typical set, each on one core.

| Run | Cases | Failures | Shares at 1x and 2x | CPU time |
|---|---|---|---|---|
| `build/bin/logicbench tests/cases/typical.params` | 99 | 0 | 1.00, 1.00 | 214 s |
