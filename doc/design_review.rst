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
       The trimmed code against the balanced code waits for the model bench
       (not built yet).
   * - R2
     - The chop was applied in the sensor and again in the engine, so at
       F = 1/64 the decision followed the block sum, not the gain.
     - serious
     - One chop, in the sensor. The engine steps on the sign of its count of
       sensor bits.
     - ``make test-logic`` (``tb_lms``): step direction for gains either side
       of balance, with stage offsets of both signs. The full case list of
       gains, offsets and fractions waits for the logic bench around the
       model (not built yet).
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
     - ``make test-logic``: F = 0 gives ``cal_idle`` with the code held. The
       sequencer and its mode switches wait for the logic bench.
   * - R5
     - One device a cell gives 2.3 to 3.7 % rms DAC nonlinearity at 10 mV
       sigma.
     - serious
     - Data-weighted averaging of the 31 thermometer cells in ``dac_word``.
     - ``make test-logic`` checks the rotation. The pump bench prints every
       cell's charge (thermometer cells within 0.2 % of each other without
       mismatch). The five mismatch seeds wait for the model bench.
   * - R6
     - Decisions that do not follow the gain give eight reversals in sixteen
       about half the time, so a dead sensor reported ``cal_done``.
     - serious
     - Before ``cal_done`` the engine offsets the code by eight steps each way
       and requires the decisions to point back, four blocks a side.
     - ``make test-logic``: a stuck bit and random bits of four seeds end in
       ``cal_fail``.
   * - R7
     - N.F = 20.000 with 5000 ppm of down-spread reaches a modulus of 18.
     - minor
     - The register block rejects such a setting with an error bit.
     - Not built yet (``ssc`` and ``regs``).
   * - R8
     - 32-cycle band counts picked a band that could not reach the target in
       14 % of searches.
     - minor
     - 128-cycle counts, then the neighbour band tried and the nearer kept.
     - Not built yet (``band_search``).
   * - R9
     - At F = 1/64 a residual of up to 50 % still passes the -35 dBc spur
       row, so that row barely tests the trim.
     - minor
     - No limit changes. The residual row carries the trim, the model prints
       the spur at the trimmed code and at mid-code, and a planted circuit
       fault aims at the residual row.
     - Not built yet (model bench and fault).
   * - R10
     - The power table summed to 7 mW, not 9 mW. The sampled phase margin is
       46 to 48 degrees in the worst case.
     - minor
     - The table states 7 mW. Kvco stays at or below 3 GHz/V in every band
       and the margin is recomputed from measured gains.
     - Ring bench prints each band's Kvco. The phase-margin row waits for
       the model (not built yet).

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
     - The detector has an enable that holds both flip-flops in reset. The
       transistor preset of vctrl and v1, and the enables of pump and DAC,
       are not built yet.
     - The loop bench closes the loop with the enable at every corner. The
       preset circuit is listed as ``preset_circuit`` in the pending list.
   * - S2
     - The chop sign changed at the sensor's sample, where the word register
       loads p[k+1], so the sensor could chop with the next sign.
     - serious
     - ``dac_word`` registers the chop at E[k] and holds it to E[k+1].
     - Row ``chop_held_through_sample`` (unit test of ``dac_word``). The
       transistor sensor driven by the logic's chop at codes either side of
       balance is not built yet (``sensor_chop_bench``).
   * - S3
     - A stage offset measured once before calibration drifts with
       temperature and moves the null of a background trim.
     - serious
     - ``lms`` inverts the chop for the second half of each block and decides
       on the difference of the half counts, which cancels offsets after the
       flip at every block. Offsets ahead of the flip are not cancelled by
       it: the sensor's feedback switches leave about 70 uV there, which
       cancels only where sign(p) averages to zero, so near-integer
       fractions remain open.
     - ``make test-logic`` (``tb_lms`` with stage offsets of both signs).
       Still open and listed: ``sensor_offset_ahead_of_flip``, and the
       moving-offset case of the model bench.
   * - S4
     - A loop parked 0.32 % off frequency counts 255 or 256 per window and
       never declares loss, and LOCK can rise while slipping.
     - serious
     - Not built yet. ``lock_detect`` is to keep a running DIV minus REF count
       that is never cleared, declare loss when it moves by two, and require
       it to hold constant over a longer interval before LOCK.
     - Listed as ``lock_detect``.
   * - S5
     - A band chosen at one temperature extreme has too little range left
       for the ring's drift to the other.
     - serious
     - Ring drift from -40 to 100 C at tt was measured: 2.2 % in band 8,
       where the step is 4.8 % and the range 8.6 %, so range covers step and
       drift from band 5 up. Bands 0 to 4 drift 5.5 to 10 % and fall short,
       and 5.0 GHz at tt lies in bands 4 to 6.
     - Still open and listed: ``band_temperature_margin``, with the row that
       selects a band at one extreme and holds it to the other.
   * - S6
     - The residual figure is signed, so a DAC at 0.90 of the pump's slope
       reads -10 % and passes an upper limit of 3 %.
     - serious
     - The model bench, when built, prints the absolute value of the slope
       ratio less one, the largest over all seeds, and its extractor is
       tested with unequal errors of both signs in both orders.
     - Not built yet (``model_bench``).
