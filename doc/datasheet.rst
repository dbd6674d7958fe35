.. ---------------------------------------------------------------------------
.. datasheet.rst     bausyn fractional-N PLL, datasheet for integration
.. ---------------------------------------------------------------------------

============================
bausyn datasheet
============================

1. Description
==============

bausyn is a fractional-N charge-pump PLL that makes a 5.0 to 6.5 GHz
transmit clock for a serial-link PHY from a 250 MHz reference. It is
designed on the ASAP7 predictive PDK at 0.7 V. A 20-bit second-order MASH
sets the divider modulus every reference cycle, and its accumulated
quantisation error is cancelled in the charge domain by an 8-bit current DAC
that fires for exactly four VCO periods. The DAC gain is trimmed against the
pump by a sign-sign LMS loop that reads the loop filter's total charge
through a chopped sensor. The trim runs on chip after every LOCK and then
tracks in the background.

The IP consists of two parts. The analog top is the subcircuit ``bausyn``
in ``spice/bausyn.sp``, made of hand-written transistor-level blocks. The
logic is the synthesisable SystemVerilog top ``bausyn_logic`` in ``rtl/``,
which holds the modulator, DAC word, trim, spread, band search, lock
detector, start-up sequencer and an APB3 register block. The two parts are
joined by the internal nets listed in section 2 of ``doc/registers.rst``.
No analog block is laid out, so every analog figure in this datasheet is
pre-layout, with estimated wire loads.

The block diagram is shown below.

::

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
        logic (bausyn_logic): mash, dac_word, lms, ssc, band_search,
        lock_detect, sequencer, regs (APB3)

The operating conditions of the design are given below. The three corners
at which every figure of section 6 is given are tt (0.70 V, 25 C), ss
(0.665 V, 100 C, R and C +20 %) and ff (0.735 V, -40 C, R and C -20 %).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Note
   * - Supply VDD
     - 0.665 to 0.735 V
     - 0.7 V nominal
   * - Temperature
     - -40 to 100 C
     -
   * - Reference
     - 250 MHz
     - see section 7
   * - Output frequency
     - 5.0 to 6.5 GHz
     - N.F x 250 MHz, N.F from 20.0 to 26.0
   * - Frequency step
     - 238.4 Hz
     - 250 MHz x 2\ :sup:`-20`
   * - CLKOUT load
     - 20 fF
     -

2. Ports
========

The ports of the IP are listed below. The analog pins are those of the
subcircuit ``bausyn``, and the digital pins those of ``bausyn_logic`` that
leave the IP. The nets between the two parts (modulus, DAC word, gain code,
band, chop, detector enable, preset, sensor hold, the divider taps ``win``
and ``smp`` and the sensor bit) stay inside.

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 62

   * - Port
     - Width
     - Dir
     - Function
   * - ``VDD``
     - 1
     - supply
     - 0.7 V supply of the analog blocks
   * - ``VSS``
     - 1
     - supply
     - Ground
   * - ``REFCLK``
     - 1
     - in
     - 250 MHz reference, CMOS levels. It drives the detector and the
       logic's ``refclk``.
   * - ``IREF``
     - 1
     - in
     - 20 uA reference current into the pin, which the bias block mirrors
       into pump, DAC, sensor and preset
   * - ``CLKOUT``
     - 1
     - out
     - 5.0 to 6.5 GHz output of the buffer, for a load of 20 fF
   * - ``rst_n``
     - 1
     - in
     - Reset of the REFCLK and DIVCLK domains of the logic, asynchronous,
       active low
   * - ``LOCK`` (``lock``)
     - 1
     - out
     - Asserted when the loop has held frequency lock for 4096 REF cycles
   * - ``READY`` (``ready``)
     - 1
     - out
     - LOCK and ``cal_done`` together, for the PHY
   * - ``cal_done``, ``cal_fail``, ``cal_idle``
     - 1, 1, 1
     - out
     - Trim status (section 4)
   * - ``pclk``, ``presetn``
     - 1, 1
     - in
     - APB clock and reset of the register block
   * - ``psel``, ``penable``, ``pwrite``
     - 1, 1, 1
     - in
     - APB3 control
   * - ``paddr``, ``pwdata``
     - 8, 32
     - in
     - APB3 address and write data
   * - ``prdata``
     - 32
     - out
     - APB3 read data
   * - ``pready``, ``pslverr``
     - 1, 1
     - out
     - APB3 response. A write that leaves the spread on takes 14 wait
       states, and every other access none. ``pslverr`` answers a refused
       write and an unmapped or misaligned address.

3. Registers
============

The registers are 32 bits wide at word addresses on the APB3 port. The map
is summarised below, and ``doc/registers.rst`` gives every field, the rules
by which a write is refused and the strap parameters that set the reset
values.

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Address
     - Name
     - Content
   * - 0x00
     - CTRL
     - ``enable``, ``band_override``, ``cal_mode``, ``ssc_enable``
   * - 0x04
     - FREQ
     - N.F, N in bits 24:20 and F in units of 2\ :sup:`-20`
   * - 0x08
     - SSC_STEP
     - Change of the spread per DIVCLK cycle
   * - 0x0C
     - SSC_HALF
     - DIVCLK cycles in each half of the spread's triangle
   * - 0x10
     - BAND
     - Band used while ``band_override`` is set
   * - 0x14
     - GAIN
     - Gain code while the trim is overridden, and the trim's start code
   * - 0x18
     - TIMERS
     - Bias settle and preset times, in REF cycles
   * - 0x1C, 0x20
     - MASH_ACC1, MASH_ACC2
     - Modulator accumulators
   * - 0x24
     - STATUS
     - LOCK, READY, loop and trim status, band and gain code in use, write
       error

4. Modes
========

The frequency modes are set by FREQ and the spread registers. They are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Mode
     - Setting
     - Behaviour
   * - Integer
     - F = 0
     - The modulus is N every cycle. No sample of the sensor is signed, so
       the trim makes no decision, holds the gain code and asserts
       ``cal_idle``.
   * - Fractional
     - F other than 0
     - The MASH dithers the modulus from N - 1 to N + 2, and the DAC cancels
       its accumulated error. The spur figures of section 6 are given at
       N.F = 23 + 1/64.
   * - Fractional with spread
     - ``ssc_enable`` = 1, SSC_STEP, SSC_HALF
     - A triangular down-spread of up to 5000 ppm at 30 to 33 kHz is
       subtracted from N.F while LOCK is held. Before LOCK, N.F less half
       the depth is held, so band search counts at the spread's middle, and
       the triangle starts there. For 5000 ppm at 31.25 kHz,
       SSC_HALF is 4000 and SSC_STEP is 125627 at N.F = 23.4.

The calibration of the DAC gain has three modes, set by ``cal_mode``.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Calibration
     - ``cal_mode``
     - Behaviour
   * - Running
     - 0
     - The trim starts from GAIN when LOCK is first asserted, reports
       ``cal_done`` once a check of its centre passes and then tracks in the
       background.
   * - Frozen
     - 1
     - The gain code is held where the trim left it.
   * - Overridden
     - 2
     - The gain code is GAIN.

A value of 3 is refused. The trim reports ``cal_fail`` when a check fails
or its decisions push against either end of the code, and ends at GAIN
after three failed checks in a row.

Band search has two modes, set by ``band_override``.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Band search
     - ``band_override``
     - Behaviour
   * - Automatic
     - 0
     - The sequencer searches the 16 bands with vctrl preset to the middle
       of its window, and a loss of lock starts the search again.
   * - Overridden
     - 1
     - BAND is used and the search is skipped. A loss of lock returns to the
       closing of the loop.

5. Start-up sequence
====================

After ``rst_n`` is released with ``enable`` set, the sequencer takes the
loop through the states below. A state timed by TIMERS lasts the field's
value plus one REF cycle, and the times below are those of the reset
values.

.. list-table::
   :header-rows: 1
   :widths: 18 24 58

   * - State
     - Time
     - Action
   * - Bias settle
     - 6401 REF cycles (25.6 us)
     - The loop is open and vctrl is preset. The time covers the settling
       of the ring's filtered band bias after power-up at ss.
   * - Preset
     - 251 REF cycles (1 us)
     - The preset block drives vctrl and v1 to 0.311 V, the middle of the
       control window.
   * - Band search
     - 816 REF cycles (3.3 us)
     - The four band bits are set from the top by counting divider edges
       over 128 REF cycles, and the nearer of the result and its neighbour
       is kept.
   * - Close loop
     - until LOCK
     - ``pfd_en`` enables the detector and the preset lets go. Without LOCK
       within 16384 cycles the sequencer returns to preset when the band is
       automatic.
   * - LOCK
     - after 4096 REF cycles in lock at least
     - LOCK is asserted when the count of divider less REF edges has held
       within one of its anchor for 4096 cycles.
   * - Calibrate
     - from LOCK to ``cal_done``
     - The sensor's hold is released and the trim runs from GAIN. The
       sequencer does not wait for it.
   * - Spread
     - while LOCK is held
     - With ``ssc_enable`` set the spread starts at LOCK, alongside the
       trim.

The check that precedes ``cal_done`` moves the gain code 48 codes to each
side of the trim's centre, so the spur and jitter figures of section 6 hold
from READY and not from LOCK. The cold-start times of the model are
given in section 6.4.

6. Results
==========

The tables of this section are generated by ``scripts/datasheet.py`` from
the folder of one ``signoff run``, whose commit and verdict are given
below. Every figure is from that run unless a table says otherwise, and each
says whether it comes from the schematic (transistors in ngspice), from the
C++ loop model fitted to the schematic benches at the same corner, or from
an estimate. The limits are those of the specification and of the project's
own rows in ``signoff/``.

.. include:: datasheet_tables.rst
   :start-after: .. ---- run ----
   :end-before: .. ---- end run ----

6.1 Summary at every corner
---------------------------

The main figures of the run at each corner are given below with the bench
that made them. The band temperature margin is taken with the band chosen
at one temperature end at the middle of a 5000 ppm down-spread and held at
both ends of the spread at the other, and the gain trim's steps are those
of the gain law fitted to the DAC at every code, in units of its mean step.

.. include:: datasheet_tables.rst
   :start-after: .. ---- results ----
   :end-before: .. ---- end results ----

Random jitter is estimated at ss alone, where its row is judged.

6.2 Closed loop
---------------

The ``loop`` bench runs the loop in two parts from the preset with a
0.4 ns phase step at N.F = 23 + 1/64. The settling run has a behavioural
ring and divider fitted at the corner and every other block on transistors,
and runs 128 reference cycles. The transistor run has every block on
transistors with the logic co-simulated and runs 11 reference cycles, in
which every VCO count and every DAC correction is checked. The model runs
the transistor run's case and is compared with it cycle by cycle. The
figures are given below.

.. include:: datasheet_tables.rst
   :start-after: .. ---- loop ----
   :end-before: .. ---- end loop ----

The lock transient of the settling run at tt is shown below.

.. figure:: plots/lock_tt.png

   Lock transient at tt, settling run of the ``loop`` bench (schematic,
   behavioural ring and divider), from the run named at the head of the
   tables.

6.3 Tuning
----------

The ``ring`` bench runs every band at 0.20 and 0.45 V of vctrl. Its
figures are given below (schematic).

.. include:: datasheet_tables.rst
   :start-after: .. ---- tuning ----
   :end-before: .. ---- end tuning ----

The tuning curves of the three corners are shown below.

.. figure:: plots/tuning.png

   Tuning curves of bands 0 to 15 at tt, ss and ff, ``ring`` bench
   (schematic), from the run named at the head of the tables.

6.4 Start-up timing
-------------------

The preset block's settling comes from the ``preset`` bench on the real
filter. The cold start runs the model from ``rst_n`` through band search to
LOCK and ``cal_done`` at N.F = 23 + 1/64. The figures are given below.

.. include:: datasheet_tables.rst
   :start-after: .. ---- startup ----
   :end-before: .. ---- end startup ----

The cold start's LOCK includes the bias settle of 25.6 us.

6.5 Random jitter
-----------------

ngspice devices are silent in transient, so random jitter is an estimate.
The ``model`` bench measures the ring's impulse sensitivity from charge
kicks on its nodes and its device noise from ``.noise`` at bias points along
the cycle, the noise of pump, offset sink, DAC and bias at their operating
points weighted by their duty, and the edge noise of divider, detector and
buffer. Each source is carried to the output through the fitted loop at the
operating point given below.

.. include:: datasheet_tables.rst
   :start-after: .. ---- operating ----
   :end-before: .. ---- end operating ----

The jitter from 10 kHz to 100 MHz is given below for each source, with the
wire loads as estimated and doubled (section 6.11). The quantisation share is
the in-band rms of the model's own CLKOUT edges at the trimmed code of the
worst mismatch seed. The reference's phase noise is not specified, and a
clean source of -150 dBc/Hz far out and -130 dBc/Hz at 10 kHz, falling
20 dB a decade, is assumed.

.. include:: datasheet_tables.rst
   :start-after: .. ---- jitter ----
   :end-before: .. ---- end jitter ----

The phase noise L(f) of each continuous source at the decades of the band
is given below in dBc/Hz, and the total includes the assumed reference. The
quantisation residual is left out, because at a fraction of 1/64 it consists
of lines, which section 6.7 shows.

.. include:: datasheet_tables.rst
   :start-after: .. ---- phase_noise ----
   :end-before: .. ---- end phase_noise ----

The same spectra are plotted below.

.. figure:: plots/phase_noise_ss.png

   Phase noise by source at ss, ``model`` bench (estimate from ``.noise``
   and sensitivities through the fitted loop, reference assumed). The plot
   names the commit of its run.

6.6 Supply jitter
-----------------

The ``ripple`` bench runs the ring with its reference and tail, the buffer
into 20 fF and the divider's first stage, with 10 mV at 50 MHz on VDD
through 1 Ohm, at the bands that serve 5.0, 5.75 and 6.5 GHz. The figure is
the peak-to-peak time-interval error of CLKOUT over two ripple periods after
the mean frequency is removed. The results are given below (schematic).

.. include:: datasheet_tables.rst
   :start-after: .. ---- supply ----
   :end-before: .. ---- end supply ----

6.7 Fractional spur
-------------------

The ``model`` bench trims the DAC gain from code 128 at five mismatch seeds
(10 mV sigma on every device's threshold) and reads the largest line of the
CLKOUT phase spectrum from 1 to 125 MHz off the carrier at
N.F = 23 + 1/64, with the gain code held at the trimmed code and at 128.
The seed that sets the row is then run again with its code held from the
start, at 128, at its trimmed code, at the two codes of the calibration
check (trimmed code plus and minus 48) and with the DAC off, and its spectra
are kept for the plot. The DAC off shows what the cancellation buys, code
128 against the trimmed code what the trim buys, and the check's codes the
spur between LOCK and READY. The figures are given below (model).

.. include:: datasheet_tables.rst
   :start-after: .. ---- spur ----
   :end-before: .. ---- end spur ----

The spectra of the rerun at ss are shown below.

.. figure:: plots/spur_ss.png

   CLKOUT phase spectrum at ss before trim (code 128) and after trim, at
   N.F = 23 + 1/64, ``model`` bench (model). The plot names the commit of
   its run.

6.8 DAC word requantiser
------------------------

The DAC word is the modulator's error p rounded to 8 bits through a
third-order error-feedback requantiser (``rtl/requant.sv``), which moves the
error of the dropped bits to high offsets, where the loop filters it. The
word stays within 4 LSB of the plain rounding. CTRL.requant turns it off.
At N.F = 23 + 1/64 every p from a zero start is a multiple of 2\ :sup:`-6`
of a VCO period, so nothing is dropped and the two settings give the same
words. The ``model`` bench trims the nominal fit with the requantiser and
without it at both fractions, and the figures are given below.

.. include:: datasheet_tables.rst
   :start-after: .. ---- requant ----
   :end-before: .. ---- end requant ----

6.9 Power
---------

The analog power is the supply current of the ``loop`` bench's transistor
run times VDD, with the band currents steered into the dummy included. The
logic's power comes from the power report of the ``flow`` bench on the
routed logic at its slow and fast corners, with the clocks of the SDC
(the divider clocks at 585 MHz, 2.3 times their locked rate) and the
flow's default switching activity, so it bounds the logic's share from
above. The figures are given below.

.. include:: datasheet_tables.rst
   :start-after: .. ---- power ----
   :end-before: .. ---- end power ----

6.10 Logic
----------

The logic goes through the PDK's stock OpenROAD flow (``flow/run.sh`` with
``flow/config.mk`` and ``flow/bausyn_logic.sdc``), synthesised at the slow
corner and repaired and timed at the slow and fast corners with a 5 %
derate, early and late. The divider cycle is timed at its shortest
modulus, 19 VCO periods of 90 ps (11 GHz, the highest clock of the divider
bench), with the DAC inputs due 11 periods after smp and the modulus 15
periods after the divider edge. REFCLK is timed at 250 MHz and ``pclk`` at
100 MHz, with 30 % of the period on each side of the APB port. Crossings
between the three clocks are bounded to one divider cycle. The results of
the routed logic and of the logic bench are given below.

.. include:: datasheet_tables.rst
   :start-after: .. ---- logic ----
   :end-before: .. ---- end logic ----

6.11 Margins with doubled wire loads
------------------------------------

No analog block is laid out, so the layout step is a rerun of the ``ring``,
``ripple`` and ``model`` benches with the wire load of every local net
doubled from 0.15 to 0.30 fF (``ring_wire2``, ``ripple_wire2``,
``model_wire2``). The model rerun trims at mismatch seeds 1 and 4. The
figures with the loads as estimated and doubled are given below.

.. include:: datasheet_tables.rst
   :start-after: .. ---- wire ----
   :end-before: .. ---- end wire ----

7. Integration notes
====================

The requirements on the SoC, as the design assumes them, are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Requirement
   * - Supply
     - VDD from 0.665 to 0.735 V. The supply figures of section 6.6 were
       measured with 10 mV of ripple at 50 MHz through 1 Ohm, and no other
       supply noise was applied.
   * - IREF
     - 20 uA into ``IREF`` from a current source. The bias block mirrors it
       into pump, DAC, sensor and preset, so every current of the loop
       scales with it.
   * - Reference
     - 250 MHz square wave from 0 to VDD with 20 ps edges, driven through
       100 Ohm, as in the loop benches. The random-jitter estimate assumes
       the phase noise of section 6.5.
   * - CLKOUT
     - 20 fF of load, the buffer's design load in every bench
   * - APB
     - APB3 at up to 100 MHz of ``pclk``, the rate the flow times. A
       write that leaves the spread on takes 14 wait states. The logic's
       model runs ``pclk`` at 25 MHz.
   * - Reset
     - ``rst_n`` must be released away from a REFCLK edge for the start-up
       count to be exact. ``presetn`` resets the register block alone.
   * - Ready
     - The clock meets the spur and jitter figures from READY, which
       follows LOCK by the trim's time (section 6.4).

The following items are not measured:

- the jitter and power of the laid-out IP, since no analog block is drawn
- random jitter at tt and ff, which the ``model`` bench estimates at ss
  alone
- the reference's own phase noise, which the estimate assumes
- supply noise other than the 10 mV, 50 MHz ripple
- the logic's power at the locked clock rates, since the flow's report
  takes the divider clocks at the 585 MHz of the SDC and its default
  switching activity
- CLKOUT duty cycle and edge rates
- the loop's behaviour at the corner crossings (``signoff/pending`` lists
  the rows missed there)
