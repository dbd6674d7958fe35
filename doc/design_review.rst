.. ---------------------------------------------------------------------------
.. design_review.rst     Findings of the plan's reviews and their cover
.. ---------------------------------------------------------------------------

=============================
bausyn design review record
=============================

1. First review of the plan
===========================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below names its failing case, its
severity, the fix taken into the plan and the test or run that covers it.
Where that test is not built yet the table says so, and ``signoff/pending``
lists it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A sensor on vctrl alone sees fresh charge on C2 fifteen times larger
       than its settled share, so a matched DAC reads -8 to -10 mV per unit p
       and the trim settles at a gain of 0.66 to 0.80.
     - serious
     - The sensor reads the total charge (C1 v1 + C2 vctrl)/(C1 + C2) through
       150 fF and 10 fF coupling capacitors, and ``lf`` brings out v1.
     - Review bench ``sensor`` (``make review``, schematic): with the DAC at
       code 128 and p = +0.5 and -0.5 the sensor reads 10.50, 11.90 and
       -3.79 uV against ideal total-charge signals of 10.50, 11.85 and
       -3.78 uV at tt, ss and ff, and one gain code moves it by 3.09, 2.57
       and 3.86 uV (balanced codes 131.4, 132.6 and 127.0).
       The ``model`` bench prints the trimmed code's distance from the
       balanced code of pump and DAC on the loop filter next to 5.0 and
       6.5 GHz at every corner (section 3).
   * - R2
     - The chop was applied in the sensor and again in the engine, so at
       F = 1/64 the decision followed the block sum, not the gain.
     - serious
     - One chop, in the sensor. The engine steps on the sign of its count of
       sensor bits.
     - ``make test-logic`` (``tb_lms``), and the ``logic`` bench's
       ``direction_*``, ``settle_*`` and ``settle_quiet_*`` cases: gain errors
       of +5, -5, +20 and -20 % with 3 mV ahead of or after the flip at
       F = 1/64, 2^-20, 0.3, 0.5 and 1 - 2^-20. Every step from farther than
       24 codes moves towards the null, and without noise the centre settles
       within 6 codes of it.
   * - R3
     - With a class-A offset of Icp for 4 TVCO, about 240 fC landed on C2
       before any sink started, vctrl swung 175 mV and the usable window
       shrank below 90 mV at ss.
     - serious
     - Offset Icp/4 in a window centred on the retimed DIV edge, so at most
       1.5 Icp TVCO is in flight.
     - Review bench ``pump`` at ss and ff: vctrl stays within 0.190 to
       0.487 V over the whole window and p, and the UP charge is linear in p
       within 0.4 %.
   * - R4
     - In integer mode no sample is signed, so calibration never ended and a
       sequencer waiting for it hung.
     - serious
     - A block with fewer than 256 signed samples in 4096 cycles makes no
       decision and reports ``cal_idle``. The sequencer does not wait.
     - ``make test-logic``, and the ``logic`` bench's ``integer_cal_idle``,
       ``integer_spread`` and ``integer_to_fractional`` cases.
   * - R5
     - One device a cell gives 2.3 to 3.7 % rms DAC nonlinearity at 10 mV
       sigma.
     - serious
     - Data-weighted averaging of the 31 thermometer cells in ``dac_word``.
     - ``make test-logic`` checks the rotation. The ``model`` bench fits
       every cell's current at five mismatch seeds, the model trims with
       them, and the residual row is taken at each seed's trimmed code.
   * - R6
     - Decisions that do not follow the gain give eight reversals in sixteen
       about half the time, so a dead sensor reported ``cal_done``.
     - serious
     - Before ``cal_done`` the engine offsets the code by eight steps each way
       and requires the decisions to point back, four blocks a side.
     - ``make test-logic``, and the ``logic`` bench's ``sensor_stuck_low``,
       ``sensor_stuck_high`` and ``sensor_random`` cases, which end in
       ``cal_fail``.
   * - R7
     - N.F = 20.000 with 5000 ppm of down-spread reaches a modulus of 18.
     - minor
     - The register block rejects such a setting with an error bit.
     - ``make test-logic`` (``tb_regs``) and the ``logic`` bench's
       ``spread_limit_20`` case: the setting is refused with PSLVERR and the
       error bit, and nothing changes.
   * - R8
     - 32-cycle band counts picked a band that could not reach the target in
       14 % of searches.
     - minor
     - 128-cycle counts, then the neighbour band tried and the nearer kept.
     - The ``logic`` bench's ``cold_start_*`` cases: 16 targets from 5.0 to
       6.5 GHz, three start phases each, LOCK with no restart.
   * - R9
     - At F = 1/64 a residual of up to 50 % still passes the -35 dBc spur
       row, so that row barely tests the trim.
     - minor
     - No limit changes. The residual row carries the trim, the model prints
       the spur at the trimmed code and at mid-code, and a planted circuit
       fault aims at the residual row.
     - The ``model`` bench prints ``spur_dbc`` and ``spur_mid_dbc`` side by
       side, and the planted fault ``sensor_swapped_coupling`` fails the
       residual row.
   * - R10
     - The power table summed to 7 mW, not 9 mW. The sampled phase margin is
       46 to 48 degrees in the worst case.
     - minor
     - The table states 7 mW. Kvco stays at or below 3 GHz/V in every band
       and the margin is recomputed from measured gains.
     - Ring bench prints each band's Kvco, and the ``model`` bench's
       ``pm_deg`` is the worst over N = 20 to 26 and every band that can
       reach N x 250 MHz inside the control window.

2. Second review of the plan
============================

A second reading of the plan and the specification, with no simulation,
raised six more cases. Each was checked against the built design by the
shortest run that shows it. The table gives the state of each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Nothing opens the loop or presets vctrl for band search, so the pump
       pulls vctrl while bands are counted.
     - serious
     - The detector has an enable, driven by the sequencer's ``pfd_en``,
       which holds both flip-flops in reset, and the sequencer drives
       ``preset`` through band search. The ``preset`` block drives vctrl and
       v1 to 0.311 V, the middle of the window that keeps the pump's ripple
       peaks inside 0.20 to 0.45 V, through pass gates while ``preset`` is
       high, and
       gates the window that reaches the offset sink and the DAC, which
       serves as their enable.
     - Bench ``preset`` (schematic) with rows ``preset_level``,
       ``preset_settling``, ``preset_release``, ``preset_off_current`` and
       ``preset_window_width`` at every corner. The model's preset settles
       to the fitted level with the fitted time constant and adds the
       fitted release step. Both loop runs still hold vctrl and v1 with a
       source until ``pfd_en`` rises, because the block is not yet in the
       top (``preset_in_loop`` in the pending list).
   * - S2
     - The chop sign changed at the sensor's sample, where the word register
       loads p[k+1], so the sensor could chop with the next sign.
     - serious
     - ``dac_word`` registers the chop at E[k] and holds it to E[k+1].
     - Row ``chop_held_through_sample`` (unit test of ``dac_word``), and the
       ``sensor_chop`` review bench (``make review``, schematic): the
       transistor sensor driven by the logic's own chop gives opposite mean
       inputs at gain codes 168 and 88 at tt, ss and ff.
   * - S3
     - A stage offset measured once before calibration drifts with
       temperature and moves the null of a background trim.
     - serious
     - ``lms`` inverts the chop for the second half of each block and decides
       on the difference of the half counts, which cancels offsets after the
       flip at every block. Each half also ends only when its own sum of
       chop signs is back at zero, so an offset ahead of the flip cancels
       within every half at any fraction.
     - ``make test-logic`` (``tb_lms``: every half's sign sum is zero), the
       ``logic`` bench's ``settle_quiet_*_ahead`` cases with 3 mV ahead of
       the flip, and the ``model`` bench's residual at N.F = 23.4 with the
       fitted offsets (-23 to -94 uV ahead of the flip). The moving offset
       is not run as a case of its own.
   * - S4
     - A loop parked 0.32 % off frequency counts 255 or 256 per window and
       never declares loss, and LOCK can rise while slipping.
     - serious
     - ``lock_detect`` keeps a running DIV minus REF count that is never
       cleared, declares loss when it moves by two and asserts LOCK only
       after it has held over 4096 reference cycles.
     - ``make test-logic`` (``tb_lock_detect``), and the ``logic`` bench's
       ``held_loop_off_frequency`` (700 ppm off never asserts LOCK, 3200 ppm
       declares loss) and ``loss_restarts_search`` cases.
   * - S5
     - A band chosen at one temperature extreme has too little range left
       for the ring's drift to the other.
     - serious
     - Each band current mixes slvt fins on the reference gate, whose
       current falls with temperature, with lvt fins on the same gate, whose
       current rises, and the steps are 3.1 to 4.3 %. From -40 to 100 C the
       bands at tt now drift -0.2 to -0.8 % (band 0 drifted +10.3 % before).
       Band search counts at the preset's level, held near the middle of the
       window that keeps the pump's ripple peaks inside 0.20 to 0.45 V.
     - Row ``band_temperature_margin`` (``temperature`` bench, schematic) at
       every corner: for targets every 25 MHz from 5.0 to 6.5 GHz, the band
       the search chooses at one temperature end must reach the target at
       the other with the ripple's peaks inside the window. The narrower
       steps cost range at the passive crossings (README section 2.8).
   * - S6
     - The residual figure is signed, so a DAC at 0.90 of the pump's slope
       reads -10 % and passes an upper limit of 3 %.
     - serious
     - The ``model`` bench prints the absolute value of the slope ratio less
       one, the largest over five seeds and two fractions. Its extractor is
       tested with unequal errors of both signs in both orders.
     - ``tests/residual_test.cpp`` (``make test``) and row
       ``residual_mismatch``.

3. Review after the first loop
==============================

The first closed loop on transistors was read together with its netlists,
runs and pending list, and seven more cases were raised, F1 to F7, by
arithmetic and small block-level models and without transistor runs. The
table gives the fix taken and the run that covers each. Figures come from
the schematic benches named, at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The 128-cycle transistor loop took 35 to 70 minutes of one core a
       corner, and the three corners took about 80 minutes of a 2-core CI
       run on their own.
     - serious
     - The ``loop`` bench takes the specification's two-run form: a
       settling run of 128 reference cycles with a behavioural ring
       (``d_osc`` on vctrl, fitted per band) and divider, every other block
       on transistors, and a transistor run of 11 cycles started in lock.
       The full run stays as ``make loop-full``.
     - Each run prints its CPU seconds, and the README records the CI
       run's wall time and the summed CPU of its benches: the loop bench
       took 21 to 30 CPU minutes a corner in the CI run of commit 7643b99,
       and CI as a whole 399 CPU minutes with the margin benches, more than
       a 2-core machine can run in CI's time (pending ``ci_time``).
   * - F2
     - With about 0.4 mV of noise a sample, a block eight codes from balance
       decided right with a probability of 0.67, so the four-of-four check
       failed a working sensor most of the time and the failure was final.
     - serious
     - The trim was sized again from the measured sensor (0.755 mV a
       sample, twice the plan's figure): check offset 48 codes, 18 of 24
       blocks a side, a failed check returns to the search and only three in
       a row end in ``cal_fail``. A block 48 codes from balance decides
       wrong below 2.3e-4 of the time at F = 1/64 and 0.026 at twice the
       noise, and a random bit passes a check with a probability of 1.3e-4
       (``doc/registers.rst``).
     - The ``logic`` bench's ``noise_1x`` and ``noise_2x`` cases print the
       share of ten seeds that reach ``cal_done`` (1.00 and 1.00), and the
       ``model`` bench's ``lms_us`` carries the fitted noise at every seed.
   * - F3
     - At N.F = 23.4 a p of 1e-6 rounds to the mid-scale word but was signed
       with one sign every time, so 70 uV ahead of the flip moved the trim
       by 2 % or more.
     - serious
     - Only words 8 or more codes from mid-scale take their own sign; the
       others take the sign that pulls the sum back to zero, and every half
       block closes at a zero sum, so the chop follows the rounded word.
     - The ``model`` bench takes the residual at 23 + 1/64 and at 23.4 and
       prints the worse, and the ``logic`` bench's ``round_fraction_0.4_ahead``
       case.
   * - F4
     - The follower's gate, biased through 1 GOhm, came out of preset and
       lock far from its bias point and would start calibration starved.
     - serious
     - A pass gate holds the gate at its bias point while ``sensor_hold`` is
       high, which the sequencer releases at LOCK.
     - ``sensor_hold`` review bench (``make review``): without the hold the
       gate ends 223 to 273 mV from its bias point, with it 2 to 23 uV, and
       the release moves it by 29 to 47 uV.
   * - F5
     - A ten-cycle run from a reset MASH sees modulus 23 only, so a divider
       that applies each modulus a cycle late counts right in every cycle.
     - serious
     - The transistor run starts with the MASH 32 steps into its pattern at
       23 + 1/64, records the modulus of every cycle and checks each VCO
       count against it, and fails unless the run has moduli below and
       above N and p of both signs.
     - Rows ``loop_divider_counts`` and ``loop_correction_sign`` of the
       ``loop`` bench at every corner, and the model's step response
       compared with the same run (row ``model_agreement``).
   * - F6
     - Freeze or override during the check left the code eight steps off
       for as long as it held.
     - minor
     - Freeze, override or a fall of ``run`` in a check state restores the
       centre, and the check restarts on release.
     - ``make test-logic`` (``tb_lms``) and the ``logic`` bench's
       ``freeze_during_check`` and ``override_during_check`` cases.
   * - F7
     - The power row covers the analog blocks only.
     - minor
     - The logic's share comes from the flow's power report and is added
       in the datasheet. The row stays on transistors.
     - The ``flow`` bench prints ``power_slow_uw`` and ``power_fast_uw``
       from the routed logic, and ``scripts/datasheet.py`` adds them to the
       ``loop`` bench's figure in the datasheet's power table.

4. Review after the margins
===========================

After the margins were built, a reviewer who had no part in the design read
the specification, the plan, the netlists, the logic and the results, and
the ring was run alone from its operating point and from the loop runs'
start. Ten findings, M1 to M10, were checked against the files or by the
runs named before they were accepted. Items not built yet stand in
``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - The band fingers' gates sit behind a 2 us filter. A ``uic`` start of
       the loop runs kicked vbias by 0.43 mV and the ring ran 0.85 % fast,
       so ``model_agreement`` rose to 20.5 to 29.0 %, and a band switch
       kicked it by 0.2 mV and the ring by 0.43 % through band search's
       counts.
     - serious
     - Every finger group has its own cascode and steers its current
       between pgate and a dummy diode, so the finger drains stay put
       whatever the band (``doc/notes.rst`` 10.15). The timing and
       transistor runs hold vbias at its operating point for the first
       2 ns (10.16).
     - Row ``band_switch_error`` of the ``ring_switch`` bench at every
       corner, and row ``model_agreement`` of the ``loop`` bench at every
       corner.
   * - M2
     - The pump's DN and offset sinks run undegenerated in weak inversion,
       and one seed of 10 mV took DN from 196 to 75 uA.
     - serious
     - Not built yet. The ``pump_spread`` bench measures UP, DN, the offset
       sink and the DAC's full scale over mismatch seeds 1 to 20 at 0.20,
       0.325 and 0.45 V, and gives up to 95.9 % for the offset sink at ff. A
       rework into some 300 one-fin instances met 10 % on that bench but
       was not kept, since it rests on one draw an instance whatever its
       area and tripled the model bench's CPU, and 71 degenerated
       instances of 4 fins or more reached 17.1, 11.2 and 22.5 % at tt, ss
       and ff (``doc/notes.rst`` 3.17).
     - Pending ``pump_sink_mismatch``, with the ``pump_spread`` bench as a
       review bench until its row lands with the mirrors.
   * - M3
     - At F = 0.5 the trim took more than 1 ms in 23 of 300 behavioural
       starts, and the sensor's late charge falls under the opposite chop
       there, which the model leaves out.
     - serious
     - Not built yet. Sampling that settles within its pulse, the late
       charge in the model, and the block sized for F = 0.5.
     - Pending ``trim_half_fraction`` and ``sensor_late_charge``.
   * - M4
     - Band search counts at the top of the down-spread, so with 5000 ppm
       vctrl must fall about 15 mV, against a margin of 9.8 mV at ss.
     - serious at the limit
     - While the spread is on and the loop is not locked, ``ssc`` holds N.F
       at the triangle's mean, N.F less half the depth, so band search and
       lock run at the spread's middle, and at LOCK the triangle starts
       there with no step (``doc/notes.rst`` 6.18). The temperature bench
       searches at the target less 2500 ppm and holds the band at the
       target and at the target less 5000 ppm (10.17).
     - Row ``band_temperature_margin`` with a 5000 ppm spread at every
       corner, and the logic bench case ``spread_search_middle``, which
       fails on the logic that held the spread at zero, with ``tb_ssc``.
   * - M5
     - The ring misses its range where R and C spread against the process.
     - serious
     - Not built yet. Wider coverage of the ring, scheduled after the flow.
     - Pending ``crossing_range``.
   * - M6
     - The calibration check holds the gain code 48 codes off balance for
       about 200 us after LOCK.
     - moderate
     - ``bausyn_logic`` has a ``ready`` output and STATUS bit 12 of LOCK and
       ``cal_done`` together, registered at REFCLK with ``cal_done`` through
       a two-flop synchroniser. ``doc/registers.rst`` and the datasheet
       state that the spur and jitter rows hold from READY.
     - The logic bench checks READY against LOCK and ``cal_done`` at every
       REF edge of its trim cases and in ``ready_with_lock`` and
       ``ready_with_cal_done``, ``tb_bausyn_logic`` and ``tb_regs`` check
       the port and the bit, and the model bench prints the spur during the
       check (``spur_check_dbc``) and with the DAC off
       (``spur_dac_off_dbc``) beside the spur at code 128 and after trim.
   * - M7
     - CI needed about 200 minutes on the machine kind's two cores, against
       120.
     - serious for delivery
     - Faults aimed at short benches, each bench fitting only the blocks its
       rows use, and cuts shown to move their figures by less than a tenth
       of the margin (``doc/notes.rst`` section 11).
     - ``.ci/run`` pinned to two cores in a fresh clone: 81.5 minutes and
       157 CPU minutes at commit 7b6b555 (README, section 5).
   * - M8
     - The preset block was not in the loop, which held vctrl and v1 with
       ideal sources.
     - moderate
     - ``spice/bausyn.sp`` holds ``preset``, driven by the logic's preset
       output, which now falls with ``pfd_en`` (``doc/notes.rst`` 1.22),
       and both loop runs start from it.
     - Every row of the ``loop`` bench at every corner.
   * - M9
     - The gain-trim DAC's fitted law falls at its major carries at ss.
     - moderate
     - The fall came from the DAC fit, not the schematic. The fit added the
       low bits' increments, taken at code 0, to every multiple of 32,
       while the step shrinks by some 7 % over the codes as the cell bias
       rises. An operating-point sweep of all 256 codes rises by 0.96 to
       1.03 LSB at ss. The fit now sets the low bits' increments on a line
       between codes 0 and 224 and checks codes 191 and 255, and no device
       was changed (``doc/notes.rst`` 3.13). Falls at the carries under
       mismatch stay open (3.16).
     - Rows ``gain_trim_step_min`` (at least 0.5 LSB) and
       ``gain_trim_step_max`` (at most 1.5 LSB) on the model bench's fitted
       law at every corner, with ``make test-gain-steps``. Pending
       ``gain_trim_mismatch``.
   * - M10
     - The sensor's offset after the flip reaches 3.3 mV against a feedback
       level of 2.95 to 4.6 mV, so it saturates and the trim hangs.
     - serious
     - Not built yet. Range for the worst offset plus the trim's signal,
       and ``cal_fail`` after a stated number of blocks without a decision.
     - Pending ``sensor_range``.
