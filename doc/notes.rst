.. ---------------------------------------------------------------------------
.. notes.rst     Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=====================
bausyn design notes
=====================

Each entry is a failure met while the design was brought up, with its cause
and the fix that was kept. Entries are grouped by the part they concern.

1. Loop bench and logic co-simulation
=====================================

1.1 Wide output vector read wrongly
   The d_cosim shim shipped with ngspice 45 packs port bits with a plain
   ``int`` shift, so every bit above 31 of the logic's 51-bit output vector
   came out wrong and ``m`` toggled with the thermometer bits. The build
   copies the shim and widens the shift to 64 bits, and fails if that edit
   does not apply.

1.2 Library without a name
   vlnggen names its library after the first ``.v`` source and ends with
   status 0 on errors. The SystemVerilog sources gave a library named
   ``.so``. Each library is now built in its own folder, checked for its
   port map and renamed.

1.3 Reset that never fired
   The Verilated model starts every input at 0, so an asynchronous reset held
   low from time zero gave no falling edge and the DAC word started at zero.
   The loop bench drives ``rst_n`` high at time zero and then low.

1.4 Library not loaded
   A d_cosim library named without a directory (``loop_logic.so``) is looked
   up on the system's library path, not in the run folder. ngspice then ran
   without complaint and every output of the instance stayed low. The bench
   names each library by its absolute path.

1.5 Two co-simulations in one deck
   A second d_cosim instance beside the loop logic crashed ngspice 45 with a
   segmentation fault inside the event-driven scheduler, after the warning
   ``Duplicate value 1 in cm_irreversible()``. Two copies of a small library
   ran together, but any pair that held the loop logic crashed. The
   behavioural divider of bring-up was therefore built into the logic's
   library (``spice/behav/loop_logic_div.sv``).

1.6 Bridge delay below the limit
   An ``adc_bridge`` delay of 0.1 ps is below the model's 1 ps limit and was
   refused with a warning. Bridges now use 1 ps.

1.7 Divider edge before the first reference edge
   The behavioural divider started with its count at zero and gave a DIV edge
   within 0.4 ns of time zero, before any REF edge, so the PFD would have held
   DN for most of the first reference period. The model now keeps its taps
   quiet until its first full cycle.

1.8 Preset frequency read on a moving control voltage
   The preset search first drove vctrl through 3.85 kOhm into 1.1 pF. With the
   run started from zero (``uic``) vctrl was still rising while the frequency
   was measured. The preset deck now holds vctrl with its source.

1.9 Cells inlined by signoff
   The netlist that signoff hands to a command bench holds each cell inline
   under a ``* NAME`` line, not as an ``.include``. The loop bench takes each
   block from that file by its marker.

1.10 Detector disturbed before the loop closed
   The transistor divider gave its first DIV edge 0.75 ns after the start,
   before any REF edge could lead it by 2 TVCO and the 0.4 ns phase step, and
   a DIV edge with no REF edge holds DN for most of a reference period. The
   detector got an enable (``en``) that holds both flip-flops in reset, and
   the bench closes the loop 0.3 ns before the chosen REF edge.

1.11 Bias settling in the lock run
   Started from ``uic``, the bias and pump took about 40 ns to deliver their
   currents, and the ring's reference, with its 2 pF supply-tracking
   capacitor, takes 200 to 400 ns. The lock run now starts bias, pump, DAC,
   sensor and the ring's reference from the operating point of a deck with
   idle stand-ins for the dynamic blocks.

2. Ring oscillator and buffer
=============================

2.1 Kvco proportional to frequency
   With capacitor-only bands, or any ring current taken from vctrl alone,
   Kvco scaled with frequency over a 2.4:1 span. The bands now step a current
   taken from an internal reference, and the capacitor band only flattens
   Kvco across the codes.

2.2 Exponential Kvco
   A start-up device with its gate on vctrl made the tuning curve
   exponential. Start-up was moved off vctrl.

2.3 Positive feedback through the band cascode
   A band-current cascode biased from the ring supply inflated Kvco by a
   different amount at each corner. The cascode now has its own bias from the
   reference.

2.4 Supply sensitivity of the reference
   The first reference moved 1.2 % for 10 mV of supply. Its mirror is now
   cascoded.

2.5 Tail in triode
   The top device of the stacked tail was in triode at ss and rejected supply
   ripple poorly. The tail is now a true cascode with a wide low-threshold
   device.

2.6 Ripple through lagging mirror gates
   Mirror gates that lagged vdd at 50 MHz gave 13 to 16 ps of ripple jitter.
   Capacitors from vdd to the gates (300 fF on the tuning path, 2 pF on the
   reference) make them follow the supply.

2.7 Temperature drift of a PTAT reference
   A PTAT reference moved the ring by 49 % over temperature at tt. The
   reference is now Vgs over R, with the device biased below its
   zero-temperature-coefficient point.

2.8 Weak band switches
   Band capacitors lost their effect at ss and with temperature. Their
   switches are sized for Ron C under 10 ps.

2.9 Fragile operating point
   The level restore rested mid-rail at DC, and a start-up path tied to the
   ring supply made the operating point fail. The second restore inverter is
   skewed so that its output rests at ground, and start-up is gated locally
   by the reference node.

2.10 Resistor value read as milliohms
   A start-up resistor written ``10M`` is 10 milliohm in SPICE, so start-up
   stayed on. It is written ``10meg``.

2.11 Pole in the tuning path
   The tuning-path mirror put a pole near 160 MHz, 3.6 degrees of phase at
   10 MHz. The diode current was doubled, which moves the pole to about
   350 MHz.

2.12 Operating point broken by a kick
   An ``.ic`` on a ring node and ``.option rshunt`` made the operating point
   fail at ff. The ring bench starts the ring with a 6 ps pulse on band0.

3. Pump, DAC, bias and filter
=============================

3.1 Starved gain-DAC MSB
   A 2-fin switch starved the gain DAC's top bit. Code switches are sized
   with the bit weight and use low-threshold devices.

3.2 Bias headroom at ss
   The PMOS side of the bias lost current at ss because its NMOS feeder ran
   out of headroom under 120 mV of degeneration. The PMOS side has light
   degeneration.

3.3 Half the intended mirror current
   A wrong instance ratio gave 10 uA in place of 20 uA. The mirror is 8 fins
   with 6 kOhm.

3.4 Slow UP edge
   UP took over 100 ps to reach full current through a weak gate-pass
   device. A 12-fin low-threshold pass device reaches it in 60 to 70 ps.

3.5 Pump to DAC ratio across the window
   With 21 nm devices the ratio moved by 13 to 15 % across the control
   window. The UP source and DAC cells use 42 nm, which leaves 5 to 8 %.

3.6 Mismatch of the ratio
   Single-device diodes gave a ratio sigma of 17 to 22 %. Degenerated
   multi-instance diodes and mirrors bring it to 6.6 to 10.5 %.

3.7 Memory in the DAC cells
   Cells switched below the sink left floating nodes whose charge depended
   on earlier words, and the shared rail stayed charged after windows with
   few cells (up to 1 LSB). The switch sits above the sink and the rail is
   reset between windows.

3.8 Word-dependent kick on the cell bias
   The kick bowed the DAC's linearity to 0.4 % at ff. A 10 pF capacitor holds
   the cell bias.

3.9 DAC slope above the pump's
   At code 128 the DAC slope was 8.6 % above the pump's. The cell-bias ratio
   is 280:8 fins and the DC LSB 0.357 uA, which makes the slopes equal at
   code 128 in mid-window.

3.10 Spread of the gain code's carry
   The 127 to 128 step had a sigma of 5.6 to 7 codes. The MSB is built of
   4 x 32 units and bit 6 of 2 x 32, with 200 mV of degeneration.

3.11 DN switch drop
   The DN switch dropped 94 mV at 0.2 V at ss. A 32-fin low-threshold switch
   drops 45 mV.

3.12 Pump deck pitfalls
   The offset sink fired during the per-cell slots (the pump got its own
   window net), ngspice read ``compose ... 0.5 -1`` as one expression, a tag
   such as ``5g0`` read as 5e9, and a ``meas`` window past the end of the run
   returned 0 instead of failing. Each is avoided in the deck.

4. Divider and detector
=======================

4.1 No DC solution
   Dynamic TSPC and detector nodes float, so ngspice finds no operating
   point. Every deck with them starts with ``uic``.

4.2 Droop of TSPC outputs
   Outputs fell from 0.7 to 0.47 V in every clock-low phase by charge
   sharing with the stack node. The clock device now sits next to the output
   in every stack.

4.3 Glitch on an inverted output
   The inverted end-of-cycle output glitched at every clock edge. The flop
   gives a true output, with its data input inverted and the modulus input in
   its dynamic stage.

4.4 False toggle of cell 4
   Cell 4 toggled falsely (26 in place of 19) when a stack node shared charge
   onto the floating first-stage node. The bit device moved next to that
   node, and the toggle flops' later stages got two fins.

4.5 Taps too slow
   The tap stage could not charge 5 fF in half a period, and the window tap
   missed its first tick at 9 GHz at ss. Static inverters follow the taps,
   and the taps read cell 4 one stage earlier (17 ps of setup margin left).

4.6 Window width and DIV skew
   The window was 3 to 8 ps off through an inverted tap clock, and DIV came
   23 ps early on its lighter load. The true clock passes a matched pass
   gate (1.5 ps skew) and all taps use identical drivers padded to 5 fF.

4.7 Modulus register not needed
   The cells read their control bits 15 to 22 periods after E, so the value
   the logic sets 150 ps after E governs the cycle that began at E with no
   register at E + 4 TVCO (modulus latency 0 at every corner).

5. Calibration sensor
=====================

5.1 Comparator stuck on its last decision
   The NAND latch loaded its outputs with state-dependent gate charge. The
   decisions are buffered and drive a keeper latch.

5.2 Slow, low-gain integrator
   The first amplifier had a gain of 15 and settled in about 1 ns with its
   inputs near triode. The bias ladder, the 30 fF plate, the 120 fF
   integrating capacitor and a 26 uA tail were retuned for a gain of about 30.

5.3 Unequal turn-over
   One direction of the chop turn-over lost about 40 % of the stored
   voltage. Skewed drivers make both directions break first and mirror each
   other (0.1 mV a turn-over, cancelling in pairs).

5.4 Feedback branch locking the comparator
   One feedback branch alternating between plates put its drive edge on a
   comparator input while it decided. One branch per plate, each reset to the
   amplifier output, with matching dummy capacitors.

5.5 Floating operating point
   The plate and the integrator floated with the amplifier open. Two 1 GOhm
   resistors give them a DC path.

6. Logic
========

6.1 Slow Icarus test
   The LMS test took 64 s through ``always_comb`` loops. Data-weighted
   averaging is written as a doubled-vector shift and the count as
   ``$countones`` (10 s).

6.2 Dead sensor passing the check
   With two probe blocks a side, one random-bit seed reported ``cal_done``.
   Four blocks a side are required, and a decision of Y = 0 counts as
   settling so that a stuck bit reaches the check and fails.

6.3 Icarus ``$isunknown``
   Icarus 13 gave wrong answers for ``$isunknown`` on concatenations. The
   tests use ``(^vector) === 1'bx``.

7. Measurement
==============

7.1 DIV paired with the wrong REF edge
   Pairing each REF edge with the first DIV edge after the previous REF edge
   read a DIV edge 25 ps late as -3.975 ns. The search now starts halfway
   through the cycle that ends at the REF edge.

1.12 Time step collapse at ff
   At ff the lock run stopped 2.5 ns after the loop closed with ``Timestep too
   small``, at the falling edge of smp, where the sensor's comparator
   decides. A current tolerance of 0.1 pA (``abstol=1e-13``, in place of the
   default 1 pA) carried it to 25.9 ns, where it stopped again at a later
   comparator decision. Runs of the same deck to 42 ns with other options
   (``itl4=100``, ``rshunt=1e12``, ``gmin=1e-10``, ``reltol=5e-4``, ``klu``,
   ``xmu`` of 0.4 and 0.2) stopped between 8.5 and 40 ns at other switching
   edges, so no single option removes it. With a maximum step of TVCO/100
   (1.7 ps) the run reached 42 ns with one rejected step against 1049 in
   26 ns at TVCO/50. The lock run therefore takes 100 steps a VCO period at
   ff and 50 at tt and ss, and prints ``steps_per_vco``. A first form of the
   bench that reran at 100 only after the 50-step run stopped was voided by
   signoff, which counts the stopped run's ngspice error against the bench.
   The cause inside the device evaluation at -40 C was not found.

1.13 Capacitors to the supply under uic
   With ``uic``, ngspice takes a node without ``.ic`` as 0 V when it sets a
   capacitor's initial charge, and then the source lifts it. The 300 fF from
   vdd to the ring's mirror gate threw that gate to 1.07 V at the first step
   and starved the ring for tens of nanoseconds. The supply node is listed in
   the bias preset's ``.ic`` lines.
