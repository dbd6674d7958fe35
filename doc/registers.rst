.. ---------------------------------------------------------------------------
.. registers.rst     Logic of bausyn: ports, registers and timing
.. ---------------------------------------------------------------------------

=========================
bausyn logic datasheet
=========================

1. Design
=========

The logic of bausyn is the synthesisable SystemVerilog in ``rtl/``, one
module a file, under the top ``bausyn_logic``. It runs in three clock
domains. The modulator, DAC word, trim and spread run on DIVCLK, the rising
edge of ``win`` (the raw divider edge E[k]), with the DAC word register on
``smp``. The sequencer, band search and lock detector run on REFCLK. The
register block runs on the APB clock ``pclk``.

``rst_n`` is asynchronous and is released through a two-flop synchroniser in
the REFCLK and DIVCLK domains. ``presetn`` resets the register block alone,
so a pulse on ``rst_n`` keeps the register contents. Settings leave the
register block through toggle handshakes with two-flop
synchronisers, and status returns the same way. A domain that leaves reset
takes the current register contents at its first edge.

2. Ports
========

The ports of ``bausyn_logic`` are listed below. Outputs to the analog blocks
are driven by flip-flops.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - Port
     - Width
     - Dir
     - Function
   * - ``rst_n``
     - 1
     - in
     - Reset of the REFCLK and DIVCLK domains, asynchronous, active low
   * - ``refclk``
     - 1
     - in
     - 250 MHz reference
   * - ``win``
     - 1
     - in
     - Divider window tap, its rising edge is E[k]
   * - ``smp``
     - 1
     - in
     - Divider sample tap (E[k] + 8 TVCO), loads the DAC word
   * - ``bit_in``
     - 1
     - in
     - Sensor decision of the last sample, read at E[k+1]
   * - ``pclk``, ``presetn``, ``psel``, ``penable``, ``pwrite``, ``paddr``,
       ``pwdata``, ``prdata``, ``pready``, ``pslverr``
     - 8, 32
     - in, out
     - APB3 slave with 8-bit address and 32-bit data, wait states only on a
       write that leaves the spread on (section 4)
   * - ``m``
     - 4
     - out
     - Modulus less 16, changes at E[k]
   * - ``th``, ``bn``
     - 31, 3
     - out
     - DAC thermometer cells and binary bits, change at ``smp``
   * - ``gain``
     - 8
     - out
     - DAC gain code, changes at ``smp``
   * - ``band``
     - 4
     - out
     - Ring band, changes at a REFCLK edge
   * - ``chop``
     - 1
     - out
     - Sensor chop, registered at E[k] and held to E[k+1]
   * - ``pfd_en``, ``preset``
     - 1, 1
     - out
     - Detector enable (loop closed) and preset of vctrl and v1
   * - ``sensor_hold``
     - 1
     - out
     - Holds the sensor follower's gate at its bias point until LOCK
   * - ``lock``
     - 1
     - out
     - LOCK
   * - ``cal_done``, ``cal_fail``, ``cal_idle``
     - 1, 1, 1
     - out
     - Trim status, see section 7
   * - ``ready``
     - 1
     - out
     - READY, LOCK and ``cal_done`` together, changes at a REFCLK edge
       (section 7)

3. Straps
=========

Every register field that a run must set without the APB port has its reset
value as a parameter of ``bausyn_logic``. The parameters and their defaults
are given below.

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Parameter
     - Default
     - Field
   * - ``RESET_ENABLE``
     - 1
     - CTRL.enable
   * - ``RESET_N``, ``RESET_F``
     - 23, 16384
     - FREQ (N.F = 23 + 1/64)
   * - ``RESET_BAND_OVERRIDE``, ``RESET_BAND``
     - 0, 8
     - CTRL.band_override, BAND
   * - ``RESET_CAL_MODE``, ``RESET_GAIN``
     - 0, 128
     - CTRL.cal_mode, GAIN
   * - ``RESET_SSC_ENABLE``, ``RESET_SSC_STEP``, ``RESET_SSC_HALF``
     - 0, 0, 4000
     - CTRL.ssc_enable, SSC_STEP, SSC_HALF
   * - ``RESET_REQUANT``
     - 1
     - CTRL.requant
   * - ``RESET_SETTLE``, ``RESET_PRESET``
     - 6400, 250
     - TIMERS
   * - ``RESET_ACC1``, ``RESET_ACC2``
     - 0, 0
     - MASH_ACC1, MASH_ACC2
   * - ``LATENCY``
     - 0
     - Not a register. 1 holds p one more cycle for a divider that applies
       each modulus a cycle late.

The strap values are not checked against the limits of section 4.

4. Register map
===============

Registers are 32 bits wide at word addresses. Unlisted bits read as zero and
ignore writes. The map is given below.

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 60

   * - Address
     - Name
     - Bits
     - Field
   * - 0x00
     - CTRL
     - 0
     - ``enable``: 0 holds the sequencer in bias settle with the loop open
   * -
     -
     - 1
     - ``band_override``: 1 skips band search and drives BAND
   * -
     -
     - 3:2
     - ``cal_mode``: 0 trim runs, 1 frozen, 2 gain code held at GAIN, 3 refused
   * -
     -
     - 4
     - ``ssc_enable``: spread runs while LOCK is held, and is held at its middle while LOCK is low
   * -
     -
     - 5
     - ``requant``: 1 sends the requantised DAC word, 0 the plain rounding
       of p (section 8)
   * - 0x04
     - FREQ
     - 24:0
     - N.F, with N in bits 24:20 and F in units of 2\ :sup:`-20`
   * - 0x08
     - SSC_STEP
     - 19:0
     - Change of the spread per DIVCLK cycle, in units of 2\ :sup:`-32`
   * - 0x0C
     - SSC_HALF
     - 12:0
     - DIVCLK cycles in each half of the triangle
   * - 0x10
     - BAND
     - 3:0
     - Band used while ``band_override`` is 1
   * - 0x14
     - GAIN
     - 7:0
     - Gain code while ``cal_mode`` is 2, and the trim's start code
   * - 0x18
     - TIMERS
     - 15:0
     - Bias settle, in REF cycles less one
   * -
     -
     - 31:16
     - Preset before band search, in REF cycles less one
   * - 0x1C
     - MASH_ACC1
     - 19:0
     - Modulator first accumulator. A new value loads the modulator.
   * - 0x20
     - MASH_ACC2
     - 19:0
     - Modulator second accumulator. A new value loads the modulator.
   * - 0x24
     - STATUS
     - 6:0
     - ``lock``, ``pfd_en``, ``preset``, ``sensor_hold``, ``cal_done``,
       ``cal_fail``, ``cal_idle`` (read only, bit 0 first)
   * -
     -
     - 7
     - ``error``: a write was refused. Writing 1 clears it.
   * -
     -
     - 11:8
     - Band in use (read only)
   * -
     -
     - 12
     - ``ready``: LOCK and ``cal_done`` together (read only)
   * -
     -
     - 23:16
     - Gain code in use (read only)

A write is checked as the setting it would leave, so N.F and spread are
judged together whichever register is written. A write is refused when the
setting breaks any rule of the table below. A refused write changes nothing,
sets ``error`` and answers with ``pslverr``. An access to an unmapped or
misaligned address also answers with ``pslverr`` and changes nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Rule
     - Applies
   * - 20.0 <= N.F <= 26.0
     - always
   * - N.F - depth >= 20.0, where depth = SSC_STEP x SSC_HALF / 2\ :sup:`32`
     - spread on
   * - depth <= N.F / 200 (5000 ppm)
     - spread on
   * - 3788 <= SSC_HALF <= 4166 (33 to 30 kHz at 250 MHz)
     - spread on
   * - ``cal_mode`` is not 3
     - always

To move between settings that are valid only without spread, spread must be
turned off first.

A write that leaves the spread on is answered after 14 wait states
(``pready`` low), while the depth is formed one bit of SSC_HALF a ``pclk``
cycle. Every other access, reads included, has no wait state.

5. Start-up and lock
====================

The sequencer takes the loop from reset to LOCK in the order below. While
``enable`` is 0 it stays in bias settle.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - State
     - Outputs
     - Leaves
   * - Bias settle
     - ``preset`` high, ``pfd_en`` low
     - after TIMERS.settle + 1 cycles
   * - Preset
     - ``preset`` high, ``pfd_en`` low
     - after TIMERS.preset + 1 cycles, to close when the band is overridden
   * - Band search
     - ``preset`` high, ``pfd_en`` low
     - when the search ends
   * - Close
     - ``pfd_en`` high
     - at LOCK, or back to preset after 16384 cycles without it when the
       band is automatic
   * - Locked
     - ``pfd_en`` high, ``sensor_hold`` low, trim and spread run
     - at a loss, to preset when the band is automatic, else to close

Counting the first rising edge of ``refclk`` after ``rst_n`` rises as edge 1,
``pfd_en`` rises at the falling edge of ``refclk`` that follows edge
4 + settle + preset when the band is overridden and ``enable`` is set, so the
first edge the detector sees is the next REF edge and not a late DIV edge. ``rst_n`` must be released away from a
``refclk`` edge for the count to be exact. The modulator first steps at the
third rising edge of ``win`` after ``rst_n`` rises.

Band search holds ``preset`` so that vctrl sits at the middle of the window.
With ``ssc_enable`` set it counts at the middle of the spread, N.F less half
the depth (section 6). It sets the four band bits from the top by counting
divider edges over 128 REF cycles, after 8 cycles of settling at each trial
band. A bit is kept
while the count is 128 or less. The result is then counted again, its
neighbour on the side of the target is counted, and the band whose count is
nearer 128 is kept. The search takes 816 REF cycles.

The lock detector keeps a running count of divider edges less REF edges that
is never cleared. Divider edges reach REFCLK through a 10-bit Gray counter
and two-flop synchronisers. A move of the count by two or more from its
anchor is a slip, which re-anchors the count and ends LOCK. LOCK is asserted
when the count has held within one of its anchor for 4096 REF cycles. A
frequency error of 700 ppm moves the count by two in 2858 cycles and never
asserts LOCK, and a loop parked 0.32 % off slips within 625 cycles.

6. Spread
=========

The spread is a triangle subtracted from N.F on DIVCLK. It rises by
SSC_STEP each cycle for SSC_HALF cycles, then falls for as many, so its
period is 2 x SSC_HALF DIVCLK cycles and its mean is half the depth. It runs
only while LOCK is held and ``ssc_enable`` is set. For 5000 ppm at
N.F = 23.4 and 31.25 kHz, SSC_HALF is 4000 and SSC_STEP is 125627.

While ``ssc_enable`` is set and LOCK is low, the spread is held at
SSC_STEP x floor(SSC_HALF / 2), the triangle's mean, so that band search and
lock acquisition run at the middle of the spread. The hold value is formed
by shift and add within 14 DIVCLK cycles of the loop opening or of a new
setting. After LOCK the triangle starts from this point and rises, so N.F
does not step. N.F returns to its setting as soon as ``ssc_enable`` falls.
A spread turned on while LOCK is held starts from N.F and keeps the band
that was searched without it, so the spread is best set before band search
starts.

7. Calibration
==============

The trim steps the DAC gain code by one on the sign of each block's count of
sensor bits. It starts from GAIN when LOCK is first asserted, and it runs in
the background because the sequencer never waits for it.

Each sample is given a sign by the chop. A sample whose DAC word lies 8 or
more codes from mid-scale is strong, carries the trim's signal and takes the
sign of its word. A weak sample takes the sign that pulls the running sum of
signs back to zero, and a strong one is turned over when its own sign would
take that sum beyond 16. Every sample of a block is counted, weak or strong,
because the sensor's delta-sigma stage spreads each sample over the bits
that follow it.

A block has two halves, and the chop is inverted for the second. The first
half reaches its length at 512 strong samples or 2048 cycles and then runs
on, with every sign pulling towards zero, until its sum of signs is zero.
The second half runs exactly as long as the first and turns its last signs
towards zero so that it also ends with a sum of zero. An offset that the
sensor adds ahead of its flip therefore cancels within each half, and an
offset after the flip cancels between the halves, at every fraction. A
block with fewer than 256 strong samples makes no decision and sets
``cal_idle``.

The trim searches until 8 of its last 16 decisions count as settling, or 4
of them do while the code has moved by no more than 2 over those 16
decisions. A reversal counts, and so does a held decision (equal counts in
the halves) right after a settling one, but a held decision alone never
does. In the search a held decision repeats the last step, so that a sensor
without noise crosses a dead band of its delta-sigma stage and reverses on
the far side instead of resting at its edge. The second rule ends the
search of such a sensor, whose code keeps a limit cycle of a few codes with
few reversals. The trim then averages the code over 16 more blocks to find
the centre, and checks the centre by offsetting the code 48 codes to each
side in turn. At least 18 of 24 blocks on each side must point back towards
the centre. A pass sets ``cal_done``, clears
``cal_fail`` and returns to the centre to track.

A failed check sets ``cal_fail``, returns to the centre and searches again.
A block in which every bit has the same value counts as a failed check
wherever it falls, because a working delta-sigma stage never gives one.
Three failures in a row return the code to GAIN and end the trim until LOCK
falls. Sixteen decisions in a row pushing against either end of the code
set ``cal_fail`` and restart the search. Freeze, override or a loss of LOCK
during the check returns the code to the centre, and the check starts again
from its first block on release. Outside the check a loss of LOCK holds the
code and the status flags until LOCK returns. Outside a block the sum of
signs runs free under the same rule, so the chop pattern under freeze or
override depends on the bound of 16.

The check holds the gain code 48 codes from the centre for 24 blocks on
each side, so the spur and jitter rows hold from READY and not from LOCK.
READY is LOCK and ``cal_done`` together, registered at REFCLK, and is
meant for the PHY. ``cal_done`` reaches REFCLK through a two-flop
synchroniser. READY therefore rises one REF edge after LOCK or three after
``cal_done``, whichever comes later, and falls one REF edge after LOCK
falls or three after ``cal_done`` falls. The STATUS bit follows the port
through the same synchronisers as the other flags.

The model bench prints the spur of the seed that sets the spur row with its
gain code held at each of the check's codes (the trimmed code plus and
minus 48) and with the DAC's cells off, at N.F = 23 + 1/64. The table
below gives the figures of the ``model`` bench at tt, commit ecd6ab6
(model).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Gain code
     - Figure
     - Spur
   * - Trimmed, worst of five seeds
     - ``spur_dbc``
     - -42.43 dBc
   * - 128, worst of five seeds
     - ``spur_mid_dbc``
     - -41.38 dBc
   * - Check codes 103 and 199 of seed 5, the worse
     - ``spur_check_dbc``
     - -38.97 dBc
   * - DAC off, seed 5
     - ``spur_dac_off_dbc``
     - -24.06 dBc

The block length, offset and vote were sized for the sensor measured at tt
(6 uV per code and unit p, 0.755 mV rms of noise on each sample and a
3.229 mV feedback step). The figures below come from the Verilated ``mash``,
``dac_word`` and ``lms`` driven by a model of that sensor, -46.5 uV ahead
of the flip and 8.4 uV after it, with fixed seeds. A wrong decision is a
block that steps away from the balance or holds. Its rate was taken from 20
starts of 250000 cycles each with the balance kept a fixed number of codes
from the code, and is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Fraction F
     - Wrong, 48 codes, 0.755 mV
     - Wrong, 48 codes, 1.51 mV
     - Wrong, 32 codes, 0.755 mV
     - Wrong, 32 codes, 1.51 mV
   * - 1/64
     - below 2.3e-4
     - 0.026
     - 0.005
     - 0.099
   * - 0.3, 0.4, 0.5
     - below 2.3e-4
     - 0.019 to 0.022
     - 0.004 to 0.006
     - 0.085 to 0.087
   * - 2\ :sup:`-20`, 1 - 2\ :sup:`-20`
     - 0.014 to 0.015
     - 0.097 to 0.098
     - 0.056 to 0.057
     - 0.191

From the binomial law of 24 blocks, at 48 codes a healthy sensor passes a
check with a probability of 0.99999 or more at every fraction at the
measured noise, 0.99999 at twice it at F = 1/64, 0.3, 0.4 and 0.5, and
0.987 at twice it at the near-integer fractions. A random bit passes one
side with a probability of 0.011 and a whole check with 1.3e-4, so it ends
the trim at GAIN with a probability of 0.9996. A stuck bit fails at its
first block and ends the trim after three. In the model all 1000
random-bit starts ended at GAIN within 0.84 ms, and 100 starts with the bit
stuck high and 100 with it stuck low within 14 us.

The time to ``cal_done`` was run from code 128 with the balance at 88, 128
and 168, 100 seeds each, and the tracked code is the mean over the 65536
cycles after ``cal_done``. The table below gives the results.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Fraction F
     - Noise
     - Median time
     - Longest time
     - Starts over 1 ms
     - Tracked code less balance
   * - 1/64
     - 0.755 mV
     - 369 to 525 us
     - 608 us
     - 0 of 300
     - -0.5 to +0.7 codes
   * - 0.4
     - 0.755 mV
     - 408 to 585 us
     - 679 us
     - 0 of 300
     - -0.7 to +0.2 codes
   * - 0.3
     - 0.755 mV
     - 364 to 523 us
     - 632 us
     - 0 of 300
     - -0.5 to +0.4 codes
   * - 0.5
     - 0.755 mV
     - 655 to 942 us
     - 1098 us
     - 23 of 300
     - -0.6 to +0.9 codes
   * - 2\ :sup:`-20`, 1 - 2\ :sup:`-20`
     - 0.755 mV
     - 338 to 469 us
     - 701 us
     - 0 of 600
     - -3.1 to +3.6 codes
   * - 1/64
     - 1.51 mV
     - 369 to 498 us
     - 608 us
     - 0 of 300
     - -4.2 to +4.2 codes
   * - 0.4
     - 1.51 mV
     - 408 to 555 us
     - 675 us
     - 0 of 300
     - -3.9 to +3.5 codes
   * - 0.3, 0.5
     - 1.51 mV
     - 364 to 901 us
     - 1198 us
     - 27 of 600
     - -5.3 to +5.6 codes
   * - 2\ :sup:`-20`, 1 - 2\ :sup:`-20`
     - 1.51 mV
     - 338 to 654 us
     - 1181 us
     - 1 of 600
     - -7.9 to +8.1 codes

Note that F = 0.5 leaves half of the words at mid-scale, so its blocks last
2053 cycles against 1157 at F = 1/64, and a start 40 codes from the balance
can take longer than 1 ms there. At twice the noise the search often
settles 10 to 30 codes short of the balance, the check still passes from
there, and the tracking that follows closes most of the gap. At the
near-integer fractions the check then fails and is repeated in about half
of those starts. No start ended the trim at GAIN.

Without noise, 3 mV ahead of the flip or 3 mV after it leaves the tracked
code within 1 code of the balance at F = 1/64, 2\ :sup:`-20`, 0.3, 0.5 and
1 - 2\ :sup:`-20` in the same model (four starts at each of the balances
95.3, 128, 161.7 and 201.3, every start reaching ``cal_done``, the latest
after 1.25 ms at F = 0.5). The offsets ahead of and after the flip must
together stay below the feedback step, because the stage overloads beyond
it. With 3 mV ahead and 3 mV after at once the tracked code lay 29 codes
off.

8. DAC word
===========

The DAC sinks the pump's share of the modulator's accumulated error p,
counted in 2\ :sup:`-20` of a VCO period. Its 8-bit word holds p in steps
of 2\ :sup:`13`, so the plain word is 128 + p / 2\ :sup:`13` rounded and
clamped to 0 to 255, and the 13 bits below it are dropped.

With ``requant`` set, which is the reset value, a third-order requantiser
forms the word instead. It subtracts 3 e[n-1] - 3 e[n-2] + e[n-3] from p
before the rounding, where e is the rounding error of each word before the
clamp, so the error of the word sent is e through (1 - z\ :sup:`-1`)\ :sup:`3`
and lies mostly above the loop's bandwidth. The word sent lies within
4 LSB of the plain word, and the structure is stable for every input. The
state updates at each ``smp`` edge with the word register and rests at
zero while ``requant`` is 0, when the word is exactly the plain rounding.
The sign and strong flags of the trim (section 7) are taken from the plain
word in either case.

The requantiser acts only where p has bits below the word. At F = 1/64
from a zero start every p is a multiple of 2\ :sup:`14`, so the word is
exact and the same either way. Near either end of the range the clamp can
cut the requantised word, and that part of the error is not shaped. The
table below gives the word's error below fref/32 in the logic bench and
the model's spur, quantisation edges and random jitter, with the
requantiser and without.

.. list-table::
   :header-rows: 1
   :widths: 52 10 19 19

   * - Figure
     - Corner
     - Plain rounding
     - Requantised
   * - Word error below fref/32 at F = 0.4, logic bench
     - tt
     - 3.25e-3 LSB\ :sup:`2`
     - 7.9e-6 LSB\ :sup:`2`
   * - Spur at N.F = 23 + 1/64, nominal fit
     - tt, ss
     - -44.18, -47.04 dBc
     - -44.18, -47.04 dBc
   * - Spur at N.F = 23.4, nominal fit
     - tt, ss
     - -44.33, -44.81 dBc
     - -44.26, -44.87 dBc
   * - Quantisation edges at N.F = 23 + 1/64, 10 kHz to 100 MHz
     - tt, ss
     - 0.633, 0.470 ps
     - 0.633, 0.470 ps
   * - Quantisation edges at N.F = 23.4, 10 kHz to 100 MHz
     - tt, ss
     - 0.617, 0.512 ps
     - 0.621, 0.517 ps
   * - Random jitter at N.F = 23 + 1/64, nominal trim
     - ss
     - 4.224 ps
     - 4.224 ps

The model's spur and its quantisation edges stay where they were at 23.4,
where the word moves, so they are set by the charge left within each cycle
and not by the dropped bits.

9. Verification
===============

Every module passes ``verilator --lint-only -Wall``, the whole logic
synthesises with Yosys (``make synth-logic``, 7262 generic cells, no
latch), and the Icarus unit tests below run under ``make test-logic`` and
the ``units`` bench. Each test prints ``tb_NAME: PASS`` or
``tb_NAME: N errors``.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Test
     - Cases
   * - ``tb_mash``
     - Modulus range, mean and exact error over eight N.F, start state from
       straps and from a load against a reference
   * - ``tb_requant``
     - Twelve constant inputs over 32768 words each, a random and a ramped
       input, with the mean word equal to the input to 2\ :sup:`-13` LSB and
       the three running sums of the word's error within 2, 1 and 1/2 LSB,
       every word within 4 LSB of the plain rounding over the whole range,
       and the plain rounding exactly while off
   * - ``tb_dac_word``
     - Word rounding and clamping, the requantised word against a
       reference, strong flag at the 8-code edges of the plain word, cell
       rotation, chop registered at E[k] and held through ``smp``
   * - ``tb_lms``
     - First step either side of balance against offsets at F = 1/64, 0.4,
       0.5 and 2\ :sup:`-20`, integer setting and ``cal_idle``, a zero sum
       of signs in every half and equal halves, 3 mV ahead of the flip
       without noise at 2\ :sup:`-20` and 0.5, convergence and tracking,
       held decisions that never settle, stuck and random bits, the top end,
       a chance failure cleared by a later check, freeze, override and
       ``run`` in the check
   * - ``tb_ssc``
     - Depth, period and return to N.F at 30 and 33 kHz
   * - ``tb_band_search``
     - 32 targets and 3 start phases with bands 2 % and 5.5 % apart, and
       targets beyond either end
   * - ``tb_lock_detect``
     - LOCK on frequency and with 0.4 REF periods of wander, loss at 0.32 %,
       no LOCK at 700 ppm either way
   * - ``tb_sequencer``
     - Order, timers, relock, acquisition time-out and ``enable``
   * - ``tb_regs``
     - Reset values, every register written and read back, the status
       flags in two opposite patterns, unmapped addresses, every refusal
       rule
   * - ``tb_cdc_bundle``
     - Changes fast and slow between unrelated clocks, no torn value,
       changes made while either side is in reset
   * - ``tb_bausyn_logic``
     - Strapped start with ``pfd_en`` at edge 4, cold start through band
       search to LOCK, requantiser on from reset, APB overrides, spread
       mean, words within 4 LSB of the rounded p at N.F = 23.4 and equal to
       it with ``requant`` cleared, refusal, loss and relock, READY against
       LOCK and a forced ``cal_done`` at every REF edge, its latencies and
       its STATUS bit
   * - ``tb_reset``
     - Reset asserted with every clock running, unknown output bits counted
       (``reset_unknowns``)

``tb_lms`` runs most of its long cases on a second trim with blocks and a
chop bound an eighth as long and a sensor scaled to give the same counts,
so that the test ends in seconds. The first steps, the integer case and the
runs with 3 mV ahead of the flip use the full blocks.
