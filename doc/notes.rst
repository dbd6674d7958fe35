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
   behavioural divider of the settling run is therefore built into the
   logic's library (``benches/loop_logic_osc.sv``).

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

1.14 Time step collapse at the small dynamic nodes
   The settling run, with steps up to 50 ps between edges, stopped with
   ``Timestep too small`` at the detector's reset and at the sensor latch's
   decision. The detector alone stopped the same way above about 4 ps under
   every integration method and tolerance tried. The default charge
   tolerance (10 fC) lies far above the charge of the 0.15 fF dynamic
   nodes, so the step control never saw them switch. The settling run
   takes ``chgtol=1e-18`` with ``xtrtol=7``, and a run at 1e-16 placed every
   DIV edge within 1 ps of it.

1.15 Ideal sources on gates
   A ``dac_bridge`` or a DC source wired straight onto transistor gates
   (divider taps, sensor hold) stopped runs with a collapsed step at the
   source's branch. Every logic output and tap reaches the blocks through
   1 kOhm.

1.16 d_cosim out of step with ngspice
   The settling run printed ``XSPICE time is behind vtime``. d_cosim cuts an
   analog step short when an output falls inside it, and when that step
   fails again the co-simulation is left ahead of ngspice. The d_cosim
   delay (100 ps) now exceeds the longest step (50 ps), the taps take their
   fitted offsets from ``d_buffer`` delays, and the bench fails on the
   message.

1.17 Phase of d_osc between analog points
   XSPICE events do not force analog time points, so ``d_osc`` advances its
   phase at the frequency of the last analog point, and with 1 ns steps a
   10 ns control ramp left its edges 21 ps late. The settling run takes a
   maximum step of 50 ps. Breakpoints paced from the digital side gave steps
   of 0.1 to 0.5 ps after each and were dropped.

1.18 First detector edge after the enable
   With ``pfd_en`` registered at a rising REF edge, the DIV edge of the
   cycle before the first compared REF edge came 0.4 to 0.9 ns after
   ``pfd_en``, so DN ran about 3.3 ns and the run did not start in lock
   (model: vctrl fell from 0.337 to about 0.13 V). ``pfd_en`` now rises at
   the falling edge of refclk, half a period ahead of the first REF edge
   it admits, and the bench checks that the DIV edge before it comes
   0.1 ns or more ahead of ``pfd_en``.

1.19 Filter drift before the loop closes
   With the detector off for the five REF cycles that the logic takes after
   reset, the offset sink and the DAC pull the filter about 4 mV a cycle.
   Both loop runs hold vctrl and v1 at the lock value through a source
   until ``pfd_en`` rises, in place of the preset circuit, which is not
   built.

1.20 Ring below the fitted band in the transistor run
   In the transistor run's open stretch, with vctrl held at the lock value,
   the ring ran 1.2 % below the fitted band 2 ns after its start and still
   0.35 % below at the close, while the fit's ring holds its frequency from
   4 ns on. The model's step response therefore runs ahead of the run's
   (``model_error_pct`` 6.7 to 12.5 %, 0.8 to 1.9 % with the model's ring
   lowered by 3000 ppm by hand). The run starts its ring nodes from zero;
   the cause is not settled and the item stays open.

1.21 Every transistor run simulated twice
   The loop decks ran ``.tran`` from their ``.control`` section without a
   closing ``quit``, and ``ngspice -b`` then runs the deck's analysis a
   second time after the section ends, discarding it. The measure of the
   supply current was printed twice (the bench had taken the unique
   value), and the transistor runs cost twice their CPU: the 11-cycle run
   at tt took 698 s in CI and takes 349 s with ``quit``, with every figure
   unchanged, and a 128-cycle run spent about 50 minutes of one core at tt
   and ss, and some 90 at ff, on the discarded pass. A small RC deck gave 271 s without ``quit`` and 133 s
   with it. The three loop decks end in ``quit``, and the bench now fails
   unless the supply current is printed exactly once. A single-pass
   transistor run at ff with 50 steps a VCO period still stopped with
   ``Timestep too small`` at 44.3 ns, so the collapse of 1.12 does not come
   from the discarded pass, and ff keeps 100 steps.

1.22 Window between the preset's release and the detector's enable
   The sequencer let the preset go at the rising REF edge that ends the
   preset, and ``pfd_en`` rose at the falling edge after it. With the preset
   block in the loop, the window that opened between the two sank the
   offset's and the DAC's charge with no UP from the detector, and vctrl
   fell by 38 mV at tt just before the loop closed. The preset output is now
   registered at the falling edge with ``pfd_en``, so both change together.

1.23 Balanced comparator in the start of the loop runs
   With the preset block in the loop, the settling run at tt stopped at
   89.2 ns with ``Timestep too small`` at a decision of the sensor's
   comparator, whose two outputs had stayed equal through every decision
   before it while inta and intb drifted to 20 uV apart. The operating
   point that starts the runs held smp low, so the comparator sat at its
   balanced point (5.9), and the runs never left it. The same deck with
   ``rshunt=1e12`` stopped at the same time and with ``chgtol=1e-17`` at
   133 ns, while ``gmin=1e-11`` ran through and ``method=gear`` ran through
   at 54 % more time points. The operating point now holds smp high, where the
   comparator is precharged, and the output latch reset, and the settling
   run at tt ran through under trap. A transistor run at ff with 50 steps
   a VCO period still stopped at 26.2 ns, at a DIV edge with smp low, so
   ff keeps 100 (1.12).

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

3.13 False falls of the fitted gain law
   The gain law of the DAC fit fell into codes 224 and 192 at ss (-0.35 and
   -0.09 LSB) while an operating-point sweep of all 256 codes of the
   schematic (``dac.sp`` of a063d34, ss) rises by 0.96 to 1.03 LSB at every
   code. The fit added the five low bits' increments, measured over code 0,
   to every multiple of 32. The cell bias diode rises by 66 mV from code 0 to
   255, and over the code range this shrinks the step by some 3 % through the
   gain sources and some 4 % through the cells, whose drains are held at
   vctrl. The low bits therefore counted 1.35 LSB high at code 223. The
   sources keep 0.12 V from source to drain at ss, and the schematic's law
   rises without more headroom, so no device was changed. The fit takes the
   low bits' increments over code 0 and over code 224 and sets each group's
   on a line between them, and codes 191 and 255 are measured as checks of
   the sum (within 0.04 % at every corner and seed). The least step of the
   fitted law is now 0.944, 0.963 and 0.970 LSB at ss, tt and ff (into codes
   240, 224 and 160) and the largest 1.027, 1.013 and 1.011 LSB (model bench
   of a39c901 at each corner, gain law of the DAC fit on the schematic).

3.14 Cell mirrors left in weak inversion
   At ss, vctrl 0.20 V and code 128 a thermometer cell's drain sits at
   0.165 V and its source at 0.041 V, with Vgs 0.232 V against a threshold
   of 0.287 V and gm/Id of 24 /V, so 10 mV of threshold moves a cell by
   12 % through its degeneration. Strong inversion needs some 0.1 V of
   Vdsat, and degeneration that holds 3 sigma to a few per cent needs some
   0.3 V across the resistor, which the 0.165 V at the drain cannot hold.
   The cell bias would also rise from 0.27 V to about 0.5 V, above the
   0.43 V at the gain sources' own source nodes. The cells and the cell
   bias stay in weak inversion with 37 mV of degeneration.

3.15 Full-scale spread over mismatch
   Over twenty seeds of 10 mV delvtrand at ss the full-scale current lies
   from -11.2 % (seed 20) to +12.6 % (seed 19) of nominal, against a target
   of 10 % (cell run of the DAC fit at vctrl 0.325 V on the bias and DAC of
   a063d34, schematic). With the offsets on the DAC alone the range is -11.3
   to +12.9 %, so the bias adds next to nothing. The cell bias diode sets
   most of it, because its eight instances move every cell together. Their
   mean offset is -8.2 mV at seed 19 and +7.5 mV at seed 20, against +1.6 and
   +0.7 mV for the 31 thermometer cells. Splitting the diode into more
   instances of fewer fins would lower the figure only because each instance
   draws one offset whatever its fins, so it was not done, and more
   degeneration is ruled out by the cells' headroom (3.14). The
   ``pump_spread`` bench, with the bias's offsets too, gives 15.5, 12.5 and
   19.6 % at tt, ss and ff (commit cc4e4ae).

   A second attempt freed 19 mV at the select switches (4 fins), moved the
   cells and their diode to super-low-threshold devices and raised their
   degeneration to 81 mV at tt. The spread fell to 10.9, 8.5 and 13.4 % at
   tt, ss and ff (DAC alone, seeds 1 to 20, vctrl 0.20 to 0.45 V), and the
   model bench's rows stayed met, but a window with every cell on then drew
   0.9 to 1.5 % less charge at ss than the sum of its cells, the residual
   at ss rose from 0.96 to 1.50 %, and the DAC fit stopped with a collapsed
   time step at ff and 0.20 V at five of the twenty seeds. It is kept on
   the branch ``dac`` (commit 1bce965) and not in the netlist.

3.16 Gain carries under mismatch
   With the fit's gain law corrected, the nominal law rises at every code and
   corner, but the five mismatch seeds of the model bench (a39c901, gain law
   of the DAC fit on the schematic) still fall at the carries of bits 6 and
   7. Seed 4 falls 4.28, 5.32 and 6.81 LSB into code 64 at ss, tt and ff and
   rises 5.71 LSB into code 128 at ss, and seeds 1 and 2 fall by 1.0 to 2.5
   LSB into code 64 or 128 at every corner. Each of the 32-unit source
   instances carries its own offset through 200 mV of degeneration, so a
   carry that swaps one group of instances for another moves by some LSB.
   This is left open, and no row holds the seeds' steps.

3.17 Pump sinks in weak inversion
   The DN sink and the offset sink mirror ioff from one undegenerated diode
   at a gm/Id of about 20. Over mismatch seeds 1 to 20 of 10 mV delvtrand
   the offset sink moves by up to 71.6, 54.6 and 95.9 % at tt, ss and ff,
   DN by up to 61.6, 51.3 and 72.7 % and UP by up to 15.5, 11.9 and 20.4 %
   (``pump_spread`` bench of commit cc4e4ae at each corner, schematic). A
   first rework split the diode, both sinks, UP and the bias mirrors into
   some 300 degenerated instances, most of one fin at 84 nm, and brought the
   largest deviation of UP, DN and the offset to 7.07, 4.80 and 9.48 %. It
   was not kept, for two reasons. The bench draws one 10 mV offset for
   each instance whatever its area, and a one-fin device at 84 nm is
   smaller than the devices that figure suits, so most of the gain came
   from the count of draws rather than from the gate area. And bias and cp
   grew from 32 to 346 devices, which made the model bench take 1558 CPU s
   at tt against 547 s, far beyond what CI on two cores can carry.

   A second rework degenerated every mirror of bias and cp and split each
   into 4 to 10 instances of at least 4 fins at 42 nm, 71 devices in all:
   160 mV across the NMOS bias mirrors' resistors, 150 mV across the PMOS
   ones, 70 mV at the sinks, their diode and UP (what their headroom at ss
   allows), with ioff raised to 40 uA. The largest deviation fell to 17.1,
   11.2 and 22.5 % at tt, ss and ff, all DN at seed 15 (``pump_spread``
   bench of commit 55609ed on the branch ``pump2``), and the model bench at
   tt and the loop bench at ff met every row, with 13 and 19 % more CPU.
   Two instances a group on the PMOS side gave 23.1, 13.4 and 31.9 %, and
   200 mV on the PMOS resistors starved ioff at ss. At ff every group is
   about twice as sensitive as at ss, since the resistors are 0.8 times and
   the devices cold while the ss headroom sets the resistors, so 10 % at ff
   would take about twice the instances or a DN path with fewer mirror
   stages than its six. None of the three attempts is in the netlist, and
   ``pump_sink_mismatch`` stays open with the figures above.

3.18 Operating points in the spread deck
   Separate operating points for each current each went through gmin
   stepping and took 4.4 s a deck. One DC sweep through twelve states starts
   each from the last and takes 1.7 s.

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

5.6 Bias noise of the sensor
   The 5 uA diode that sets the follower's sink and the integrator's tail
   had only gate capacitance on it, so the wideband noise of the bias
   mirror reached the follower and the tail unfiltered, a third of the
   noise variance of a sample (0.84 mV at tt). A 1 pF capacitor on isen
   puts the mirror's pole near 16 MHz, where the difference of two samples
   4 ns apart cancels most of it (0.74 mV at tt).

5.7 Follower gate far from its bias after power-up
   With only the 1 GOhm bias, the follower's gate came out of power-up,
   preset and lock 255 mV (tt), 223 mV (ss) and 273 mV (ff) below its bias
   point (``sensor_hold`` bench, a second sensor never held). A pass gate
   ties the gate to vcasn while ``hold`` is high. At release the gate is 5,
   23 and 2 uV from vcasn, and the release moves it by 32, 29 and 47 uV.

5.8 Late charge in the integrator
   The follower, the 5 kOhm sampling switch and the telescopic amplifier
   settle together with a time constant near 0.6 ns at ss, so 16 % (tt),
   39 % (ss) and 4 % (ff) of a sample's charge reaches the integrator one or
   two samples later, under their chop (``fit_sensor``,
   ``sensor_delayed_v1``). Twice the amplifier current or wider switches cut
   the ss share from 26 to about 19 % of the total, so nothing was changed.
   The late part meets a chop uncorrelated with its own and adds noise
   without moving the null. The model carries the direct gain only, and
   the item stays open.

5.9 Time step at a balanced comparator
   A deck that starts the integrator at rest with smp low has the
   comparator's pair balanced in the operating point, and its first
   decision stopped ngspice with ``Timestep too small``. The fit, hold and
   chop decks set the latch to one side with ``.ic`` or hold smp high while
   the sensor idles.

5.10 Supply ramp at ff
   A 10 ns supply ramp from 0 V stopped the hold bench at ff (-40 C) after
   3.3 ns with a collapsed time step at iref. The hold bench ramps the
   supply in 100 ns.

5.11 Comparator offset against the fit
   With 10 mV of ``delvtrand`` a device the comparator's threshold moved by
   about 17 mV (seed 1 at ff), the integrator walked towards it with one
   decision throughout, and the offset fit was singular. The fit deck first
   finds the threshold by halving the start voltage of the integrating
   capacitor over seven short runs, and carries the charge lost at each
   turn-over (1.2 % of an 18 mV offset) in the offset after the flip.

5.12 Comparisons in ngspice control scripts
   ``let x = a > b`` is read as output redirection, writes a file named
   after the right-hand side and leaves x equal to a. The sensor decks use
   ``gt``, ``lt``, ``ge``, ``le``, ``eq``, ``ne`` and ``or``.

5.13 Noise integral on a coarse sweep
   The weight 2 (1 - cos(2 pi f 4 ns)) of a sample difference turns over
   every 250 MHz. On 20 points a decade the integral read 2.6 % low on the
   test sensor of known noise (``tests/cases/sensor_model.sp``), and on 200
   points a decade within 0.1 %.

5.14 Chop bench at ff
   The chop bench stopped at ff 12.8 ns in, at a comparator decision, with
   a 5 ps maximum step, under trap and under gear. It runs at every corner
   with 2.5 ps (8.2 minutes at ff).

5.15 Chop bench spans after the chop balance change
   With the running sum of chop signs bounded at 16 (was 4), the chop at
   N.F = 23 + 1/64 from the strapped start summed to +8 and -8 over the
   bench's spans, and the bench stopped on its own zero-sum check. Spans
   proposed from an Icarus run were numbered one REF edge later than the
   deck. A d_cosim run of the logic alone with the deck's clocks gave the
   chop of samples 1 to 100, and the bench now measures samples 8 to 45
   and 55 to 72 with the gain code switched after REF edge 49.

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

6.4 Trim decisions aliased with the stage's idle tone
   Counting only the bits of signed samples, at F = 0.5 every other sample
   has p = 0 and the first-order stage's idle pattern alternates at the
   same rate, so the counted bits fell on one phase of it and block counts
   were large and random (64 of 78 checks failed at balance in a
   behavioural model). Every sample's bit is now counted over a contiguous
   block, and samples near mid-scale take a chop sign of their own.

6.5 Offset ahead of the flip at round fractions
   At F = 0.2 and 0.4 the signs of the words away from mid-scale do not sum
   to zero over a block, so 70 uV ahead of the flip moved the trim by 2.7
   and 4.7 codes in a behavioural model. Words 8 or more codes from
   mid-scale are strong and take their own sign, weak ones take the sign
   that pulls the running sum of signs back to zero (see also 6.9).

6.6 Toggle handshake lost a reset of the register side
   The first crossing sent a bundle only when its value changed, so a reset
   of the register block with equal request and acknowledge left the
   REFCLK and DIVCLK copies at the old setting (``tb_cdc_bundle``). After
   its own reset the source now sends its copy once, after its acknowledge
   synchroniser has filled, and the destination takes the copy once after
   its own reset.

6.7 Loop wrapper handed band and gain over early
   The wrapper writes the gain code at REF edge 5 and, with a four-phase
   handshake tried on the way, it reached the DIVCLK domain at edge 17,
   after the hand-over at edge 16. The hand-over is at edge 32, which
   leaves margin for either handshake.

6.8 Integer mode never idle after a start-up
   N.F = 21.000 written over APB with rst_n low reached the modulator only
   after the crossing, about 28 divider cycles after release, and meanwhile
   the MASH left 26/64 in its first accumulator at the reset fraction. With
   F = 0 that residue kept the second stage carrying for good, so every
   sample was strong and ``cal_idle`` never rose (logic bench,
   ``integer_cal_idle``). The MASH now restarts from its start state
   whenever N or F changes in the DIVCLK domain.

6.9 Offset ahead of the flip at near-integer fractions
   The chop balance kept the running sum of signs within its bound, so a
   block's sum could end anywhere within about twice the bound. With 3 mV
   ahead of the flip and no noise the leftover outvoted a signal of 0.3 to
   0.6 counts a code a block at F = 2^-20 and 0.5, and the centre settled
   6 to 16 codes off the null. Each half now ends only when its own sum of
   signs is back at zero, and the second half is exactly as long as the
   first.

6.10 Held decision counted as settling
   The search counted held decisions beside reversals, so a noise-free
   sensor resting in a dead band of its stage ended the search at code 198
   with the null at 207.4. Only a reversal, or a held decision right after
   a settling one, counts now, and a held decision repeats the last step.
   A stuck bit is caught by a block whose bits never change.

6.11 Chop bound of 4 at the measured noise
   At F = 1/64 the bound turned over many strong samples (75 % of the
   signal of a chop that follows sign(p)), and with the measured 0.755 mV a
   sample a block 32 codes from balance decided wrong 1.7 % of the time.
   With every half closed at zero sum the bound was raised to 16 and the
   check offset to 48 codes (below 2.3e-4 wrong at the measured noise).

6.12 Offsets on both sides of the flip overload the stage
   With the measured feedback step of 3.229 mV, 3 mV ahead of and after the
   flip at once exceed the first-order stage's range and the trim settled
   about 30 codes off. The bench cases apply 3 mV on one side at a time,
   and the limit is stated in ``doc/registers.rst``.

6.13 Short trim chain of the unit test
   ``tb_lms`` runs long cases on blocks an eighth as long, and the full chop
   bound then filled a quarter of each half and left the code 6 codes off
   at F = 2^-20. The short chain takes an eighth of the bound.

6.14 Quiet sensor never ended its search
   Without noise, 3 mV after the flip at F = 1/64 gave a limit cycle of
   about 5 codes with 5 reversals in 16 decisions, short of 8, and two
   logic bench cases gave no ``cal_done`` in 600000 cycles. The search also
   ends when 4 of the last 16 decisions settle and the code has moved by no
   more than 2 over them.

6.15 Requantiser idle at F = 1/64
   The requantiser was to be judged at N.F = 23 + 1/64, but there every p
   from a zero start is a multiple of 2^14 and the plain rounding drops
   nothing, so the words and the model's trim were the same with it and
   without it (spur -44.18 dBc both ways at tt). The logic bench shapes at
   F = 0.4 and checks at 1/64 only that the exact words are left alone,
   and the model bench compares a pair of nominal trims at each of f1 and
   f2.

6.16 Clamp at the ends of the word
   At F = 0.4 the logic bench saw the word's error below fref/32 fall by
   26 dB, not the 50 dB that (1 - z^-1)^3 gives a white error. In a cycle
   model of the modulator, 20 of 39000 requantised words ran past 0 or 255
   near the ends of p's range, and the part that the clamp cuts is not fed
   back. Feeding the clamped error back reached the full shaping there but
   let the word move 8 LSB from the plain rounding and the error grow to
   2.9 LSB at F = 0.3, so the error is still taken before the clamp.

6.17 Feedback summed in front of the word adder
   Holding the dropped bits of the last three words and forming
   3 e[n-1] - 3 e[n-2] + e[n-3] from them left one adder after p on paper,
   but ABC merged that sum into the word adder. Mapped for delay with
   generic gates, the path from p to the cells took 47 levels against 24
   for the plain rounding. The offset is now a register of its own, loaded
   with the next cycle's feedback, which gave 34 levels to the cells and
   33 to the offset register.

6.18 Band search at the top of the down-spread
   The spread was held at zero until LOCK, so band search counted against
   N.F, the top of a down-spread. With 5000 ppm the loop then had to pull
   vctrl down by about 15 mV below the point the band was chosen at. While
   ``ssc_enable`` is set and LOCK is low, ``ssc`` now holds the offset at
   SSC_STEP x floor(SSC_HALF / 2), the triangle's mean, and at LOCK the
   triangle starts from there, rising, so N.F does not step. The product
   is formed by shift and add in the offset register, one bit of SSC_HALF a
   DIVCLK cycle, on the triangle's own adder, and the output register holds
   the last whole pass. A separate product register cost 398 generic cells
   in ``make synth-logic`` (7199 to 7597), and the shared form costs 214.
   The stock flow (``flow/run.sh`` on two cores, logic of commit 79b26a1)
   gave 9470 cells after synthesis against 8975, a worst setup slack of
   60.35 ps, a worst hold slack of 19.02 ps and no violations.
   The logic bench's case ``spread_search_middle`` first took its
   reference search with the spread off, and it passed on the old logic
   too, because the CTRL write that turns the spread on takes 14 wait
   states and so moves the start phase of every count. The reference is
   now a spread of zero depth, which keeps the transfers alike, and the
   old logic then fails the case (band 9 at N.F 22.418, where the middle
   gives band 8).

6.19 Force on a driven output port
   ``tb_bausyn_logic`` forced ``cal_done`` at the top's port to test READY,
   since a random sensor bit never passes the check. Icarus refused to
   elaborate a force on an output variable driven by the ``lms`` instance,
   so the test forces the register inside ``lms`` instead.

7. Measurement
==============

7.1 DIV paired with the wrong REF edge
   Pairing each REF edge with the first DIV edge after the previous REF edge
   read a DIV edge 25 ps late as -3.975 ns. The search now starts halfway
   through the cycle that ends at the REF edge.

8. Loop model
=============

8.1 Pump current taken beyond a divider tap
   The sources are held at their value for the midpoint of each step, and
   when a divider tap ended a step early the current had been taken at the
   midpoint of the longer step, up to 1 ns later, where vctrl lay beyond
   0.45 V. The locked loop carried a false -25 dBc spur and a sensor null
   15 codes low. After a tap ends a step the midpoint of the shorter step
   is taken and the crossing found again, and a test runs the locked loop
   with and without a 0.2 ns step limit.

8.2 Registers written during reset reach the logic late
   Registers written over APB with rst_n low reach the REFCLK and DIVCLK
   domains several cycles apart, so the MASH start state loaded one update
   after a strap would set it and the band override arrived after band
   search had begun. The step case writes the registers with the sequencer
   disabled, enables it once the crossings have settled, and sets the MASH
   state as a strap leaves it.

8.3 Step case closed one REF edge early
   The step case took the REF edge after the first one that found pfd_en
   high. With pfd_en rising at the falling edge of refclk the detector
   then saw one REF edge more than the case claimed, with an UP pulse of
   about 0.54 ns, which happened to offset a slow transistor ring and made
   the compare read 3.8 % at tt. pfd_en is now read a quarter period ahead
   of each REF edge, the filter is held until pfd_en, and ``step
   --divider-edges-before`` places the divider with the run's own count.

8.4 Asynchronous resets of derived domains in Verilator
   Verilator starts every register at zero, so the synchronised resets are
   already low when rst_n falls and give no falling edge. Registers reset
   by them take their reset values at their first clock edge, so outputs
   read before any clock edge are zero. The model's tests read them after
   clocks have run.

8.5 Two loop models alive at once
   A second ``LoopModel`` destroyed while the first was alive hung in the
   Verilated logic's scope removal, on a lock of the shared Verilator
   context already held. The logic bench keeps one model at a time, and
   ``model/loop.hpp`` says so.

8.6 Straight lines between control voltages
   Pump and DAC currents interpolated on lines between 0.20, 0.325 and
   0.45 V put the pump slope 0.3 % low at ss near 0.35 V. Every
   vctrl-indexed current is now taken on the least-squares quadratic.

9. Block fits and the model bench
=================================

9.1 Charge of short pulses from meas integ
   ``meas tran integ`` gave DAC cell charges 0.4 % below a trapezoid over
   the same points, and up to 4 % off on cells whose window held other
   breakpoints. The decks integrate the current with ``integ`` and read
   the running integral at both ends of each interval.

9.2 Minus sign in a compose list
   ``compose p values 0.5 -1 0.99`` read ``0.5 -1`` as a subtraction, so the
   deck ran the wrong p. Lists in control sections hold no negative
   numbers (2 + p, or 34 for an empty slot).

9.3 DAC cells and unrelated breakpoints
   With pump and DAC in one deck a pump edge inside a DAC slot changed the
   time steps there, and those cells came out 1 to 6 % off their
   neighbours. Pump and DAC are fitted in separate decks, and the cells
   then agree within 0.05 %.

9.4 Ring fast for its first 3 ns
   From the operating point the ring runs 0.25 % fast until about 3 ns
   while its supply node settles, so six periods read from 1.4 ns, as the
   ring bench does, read high. The fit reads five periods from 3 ns.

9.5 Step of 25 ps in the DAC deck
   A 25 ps maximum step stopped the DAC deck at the close of a window with
   a collapsed step at iref. The decks take 10 ps.

9.6 Pulse order of the UP current
   Each UP pulse leaves the pump's mirror gate a little lower for the next,
   so UP pulses fitted in order of width gave a slope 0.5 % away from the
   lock cycles. The UP current is fitted on lock cycles in the modulator's
   mixed order.

9.7 Gain law from five codes
   Five gain codes with lines between them missed a 1.3 % step at the carry
   into bit 7, and the trimmed code at one seed came out 3.4 % off. The law
   is measured at every multiple of 32 and at the codes of the five low
   bits, and built for all 256 codes. At one seed it falls from code 191
   to 192, which the model accepts.

9.8 Fixed charge of a DAC window
   A thermometer cell sinks a fixed charge each window besides its current
   (0.055 to 0.109 fC at tt over the control window), so the currents read
   at 174 ps made the DAC strong next to 5.0 GHz by 1.5 to 2.8 codes. The
   fit measures it from two window widths as ``dac_window_c`` and the model
   adds it for every selected cell.

9.9 Static lock deck for the residual
   The lock deck first held vctrl on 100 pF, so its UP charge against p had
   the static slope. On the loop filter vctrl rises on C2 during UP, and the
   p-dependent UP charge falls by about 1.4 % of the slope, about three
   times what the static curve gives. The loop's null lies 6.9 (tt) and 8.6
   (ss) codes below the static balance at N.F = 20 + 1/64. The residual row
   is taken with pump and DAC driving the loop filter. The model still
   misses the loss and trims about 1 % above the transistors' balance.

9.10 Net charge of the lock deck
   With REF placed at E for p = 0, a cycle at seeds 1 and 2 (tt) left +20
   and -19 fC, which moved vctrl's mean by 19 mV and the residual by about
   1 % per 100 ps of lead. The lead and the control voltage now come from
   the fitted charges (``residual point``), and a cycle leaves 1.3 fC at
   most.

9.11 Cells selected by the lock deck
   The deck's five cycles select cells by rotation from cell 0, and with
   mismatch the cells a start selects move the DAC slope by 0.5 to 1.1 %
   rms (+2.08 % at seed 2, tt). The deck starts the rotation where the
   fitted cell currents give the mean cell's slope.

10. Margins
===========

10.1 Band drift over temperature
   Every band current was a copy of one Vgs/R reference, whose current falls
   about 20 % from -40 to 100 C, while the ring's frequency per unit current
   rises 16 to 26 % over that range, most in the low bands, and the V-to-I
   current at a fixed vctrl rises as Vgs(Nv) falls. One slope could not
   cancel both, so at tt band 0 drifted +10.3 % and band 15 -2.1 %. Each band
   current now mixes slvt fins on the reference gate (falling about 30 %)
   with lvt fins on the same gate (rising about 80 %), the steps were cut to
   3.1 to 4.3 %, and every band drifts -0.2 to -0.8 % at tt. The mix follows
   Vt, so the bands still move +0.2 to +1.1 % at ss and -1.0 to -1.4 % at ff.

10.2 Narrower span misses the passive crossings
   With the steps cut for the temperature margin, each corner's fmax/fmin
   fell from 2.1 to 2.65 to 1.76 to 1.93. Every current of the ring is set by
   a resistor while its capacitance is mostly gate capacitance, so the
   frequency goes as 1/rscale, and the locked corners pair the passives with
   the process so that the two partly cancel. At the passive crossings the
   ring misses its range (README section 2.8). Not fixed: the ring needs a wider
   total range or currents that track the resistors less.

10.3 Pump ripple about the cycle's mean
   The pump bench prints the extremes of vctrl, and in its runs the cycle's
   mean sits up to 12 mV inside the window's end, so those extremes
   understate the excursion about the mean. The excursions were measured
   about each cycle's mean (+42/-14 mV at 5.0 GHz at tt, +52/-21 mV at ff)
   and the temperature bench takes them for its corner. A copy of a run.sp
   written by signoff also keeps the tt run's trailing ``.param`` lines,
   which override the corner's header, and must have them removed.

10.4 Band mask read a hair low
   A ``.csparam`` of 255 reached the control section slightly below 255, so
   the bit test gave 0 and band 0 was never run. The temperature bench
   caught it by counting the frequencies printed against the bands asked
   for. The deck rounds the mask before it reads the bits.

10.5 The ring's bias sets its phase noise
   The first noise estimate gave 19.5 to 20.8 ps rms (model estimate, tt,
   ss and ff) against the 5 ps row, 99 % of it from current noise into the
   ring's supply node. The reference's noise on vref reached the band
   fingers unfiltered and was multiplied by about 60 in current through the
   fingers and the x7 tail mirror. The ring's own devices alone gave about
   2 ps. The fix is in section 10.10.

10.6 Divider start-up edges taken for clocked edges
   From uic the divider chain gives one or two short pulses on win and div
   as it leaves its start state, two at ff with the wire loads doubled. The
   divider fit took the second win rise for E and counted 7.3 periods, and
   the noise deck took a start-up DIV rise with no divb edge before it. The
   fit takes E after 20 clock periods (figures at 1x unchanged to the last
   digit), and the noise deck seeks the DIV edge from two periods on.

10.7 Noise runs of the ring
   A kick's charge on a high ring node passes into vring and moves the
   frequency for a few periods, so a PMOS of the ring sees its node's
   sensitivity less that of vring. The ring's period was first read 2.5 %
   long because a measure that starts on a crossing does not count it, which
   placed every kick late in the cycle. Each kicked run also counts its
   delays from its own CLKOUT edge, because each operating point starts from
   the last one's solution. The held operating points converge only by
   source stepping, so gmin stepping is switched off there (0.15 s a point
   against 0.8 s). The divider's operating point for its edge noise needs
   every inner node held at its value at the crossing.

10.8 Quantisation share from charge alone
   The charge each cycle leaves after the DAC carries no timing, while UP
   ends at DIV and the DAC sinks over the four-period window, so vctrl's
   pulse and the phase gained in the cycle still depend on p. From charge
   alone the share was 0.07 ps against 0.64 ps from the model's own edges.
   The jitter budget takes the in-band rms of the model's CLKOUT edges at
   the trimmed code, with the charge route printed beside it.

10.9 Preset bench and supply-ripple bench
   The preset bench stopped with a collapsed step reported at node iref: the
   sensor loaded on the filter had its comparator evaluating from a balanced
   point with smp low. The bench holds smp high and starts the latch reset.
   Steps of 200 to 500 ps failed at the first window edge after a quiet
   stretch, so the bench takes the loop decks' tolerances and 100 ps at
   most. A control vector named after a node (vdd) resolves to the node's
   voltage and breaks measures, so the supply is passed as ``vsupply``. In
   the ripple bench a tail cascode biased from ncas, first tried as the
   planted fault, also slowed the ring by two bands, so the fault returns
   Cpg to vss instead, which leaves the bands unchanged.

10.10 Filtered band fingers and a 1:1 tail mirror
   An RC low-pass (200 kOhm, 10 pF, corner 80 kHz) now sits between the
   reference's vref and the gates of every band finger, and the tail mirror
   is 1:1, with the fingers, the cascode and the V-to-I scaled by seven so
   that the tail current, the band steps and Kvco are unchanged. The tail's
   white current noise at ss fell from 5.9e-21 to 1.35e-22 A^2/Hz, and the
   model estimate of random jitter at ss from 19.6 to 4.2 ps. Cpg grew with
   the diode, so the vctrl to pgate pole stays above 200 MHz. A first filter
   of 1 MOhm and 4 pF passed its own 4kTR below the corner, which the noise
   fit read as flicker.

10.11 Filter time constant against the bias settle
   The finger filter's time constant is 2.9 us at ss, and the ring has no
   enable, so with the old bias settle of 1000 reference cycles (4 us) the
   band fingers would still be settling during band search. Filters of
   40 and 30 kOhm lost the ripple bench's operating point at one search
   point each ("Timestep too small" at the initial time point), and the
   cause was not found. The filter stays at 200 kOhm, and the bias settle's
   reset value is 6400 reference cycles (25.6 us), which brings vbias within
   0.1 mV at ss.

10.12 Preset level for band search
   The band temperature margin depends on the control voltage at which band
   search counts, and the usable span of that voltage is about 0.300 to
   0.327 V at ss and 0.303 to 0.327 V at ff (estimate from the temperature
   bench's tables). A ratio of vdd moves 35 mV from ss to ff, so no ratio
   serves both, and a diode in the level network followed its own current.
   The preset sources a copy of the reference current into its divider tap,
   whose I x R runs opposite to vdd at the locked corners, so the level is
   within a few mV of 0.311 V at tt, ss and ff. At the passive crossings the
   two parts add (about 287 and 343 mV).

10.13 Crossings
   The ring bench sized each band's run for the old bands and stopped short
   at ff with R and C at 1.2 instead of printing a range miss. It now sizes
   the step and the stop time for every corner and crossing. The
   temperature bench took the pump's ripple excursions from a table of the
   locked corners and ran at no crossing, so it was run there with the
   table of the corner of the same passives.

10.14 Model agreement lost with the filtered ring
   With the band fingers filtered and the tail mirror 1:1, the gap between
   the model's step response and the transistor run grew to 26.7 % (tt),
   20.5 % (ss) and 29.0 % (ff) against the 20 % row (CI run of commit
   7643b99), from 11.6, 12.5 and 6.7 % before and 14.2 % at tt with the
   band redesign alone. In the transistor run's open stretch at tt the ring
   runs at 5.803 GHz at 0.327 V, 0.85 % above the fitted band 8, while the
   ring bench and the ring fit agree within 0.05 % at 0.20 V. The run starts
   vbias and vref from the bias preset's operating point (0.1717 V). The
   cause of the offset is not found, and the row stands in the pending list.

10.15 Band switches kicked the filtered bias
   Each band finger was switched at its drain, which fell to 0 V while the
   finger was off, so the charge of the finger gates on the filtered vbias
   followed the band code. A switch moved vbias by about 0.2 mV, which the
   2 us filter then held through band search's counts. The ``ring_switch``
   bench, run at tt on the ring of 7643b99, gave 0.40, 0.32, 0.42 and
   0.32 % for the switches 8 to 0, 8 to 15, 0 to 8 and 15 to 8, against
   the 0.15 % row. The fingers now run at all times: each group has its own
   cascode at the base group's current density, and an NMOS to pgate and a
   PMOS to a dummy diode on the same band bit steer its current. A single
   cascode for all groups would not do, since its source moved by 20 mV
   between band 0 and band 15 with its current. The finger drains now move
   by 0.2 mV (tt) and 0.4 mV (ss) between band 0 and band 15, and the bench
   gives 0.014, 0.012 and 0.013 % at tt, ss and ff. A first form with PMOS
   pairs needed four band inverters, which the pair on one bit leaves out,
   and the ring has 51 devices against 42 before. The dummy current raises the supply current at low bands by up to 126 uA at
   tt. The band temperature margin moved from 18.4, 14.1 and 11.0 mV to
   14.9, 9.8 and 15.0 mV (temperature bench, tt, ss and ff).

10.16 The start of the transistor run kicked the filtered bias
   The transistor run started from uic with the operating point of the bias
   and the ring's reference, and ``uic`` starts every BSIM-CMG device's
   internal nodes at 0 V, which ``.ic`` cannot reach. The charge they drew
   in the first picoseconds stayed on vbias behind the 2 us filter, and the
   ring ran 0.85 % above its fitted band, which broke ``model_agreement``
   (10.14). The timing and transistor runs hold vbias at its operating point
   with a source for 1 ns and let go over the next 1 ns, long before the
   first compared edge. In the open stretch at tt the ring then runs at
   5.705 GHz at a mean vctrl of 0.3122 V, 0.09 % below the fit at that
   voltage, and the gap between the model and the transistor run fell to
   5.7, 6.7 and 4.9 % at tt, ss and ff (loop bench runs of d48801e, the tt
   figure taken by hand from its transistor run).

10.17 Spread in the band temperature margin
   A band chosen at the spread's middle (6.18) must hold the target and the
   spread's bottom, so the temperature bench searches at
   target x (1 - 2500 ppm) and takes the margin at the target and at
   target x (1 - 5000 ppm). It simulates the bands chosen with and without
   the spread. The margin went from 14.871, 9.765 and 15.000 mV without the
   spread to 14.871, 7.773 and 3.859 mV with it at tt, ss and ff
   (temperature bench, tree of commit 69bc1e8, schematic). At tt the least
   case stays at the 6.4 GHz target. At ss band 12, chosen at -40 C for
   5.65 GHz, needs 0.2171 V at 100 C at the spread's bottom, 17.3 mV below
   its need at the target. At ff band 1, chosen at 100 C for 5.075 GHz,
   needs 0.2243 V at -40 C at the bottom, 11.2 mV below. In both cases the
   spread leaves the band unchanged, and the loss is the vctrl that the
   spread's depth takes. The bench took 115.6, 116.7 and 130.9 CPU s, and
   116.1 s at tt before the change on the same machine.

11. Run time of CI
==================

11.1 Planted faults on long benches
   The residual fault reran the whole model bench at three corners, 61 of
   the 399 CPU minutes of a CI run, the ripple fault the whole ripple bench
   and the logic fault the logic bench. Each now aims at a short bench of its
   own: the sensor's charge share (1336 % against the 10 % row under the
   fault at tt, 42 CPU s), one ripple run at 5.75 GHz at tt (116.9 ps
   against 25 ps, 78 CPU s) and the logic unit tests (2156 errors of the DAC
   word test).

11.2 Ripple over two periods
   The time-interval error of the ripple runs repeats with the ripple. Over
   the first two of the five ripple periods the worst figure came 0.17,
   0.19 and 0.17 ps above the five-period one at tt, ss and ff, against a
   tenth of the margin of about 1.8 ps, and the runs take two periods.

11.3 Settling run kept at 128 cycles
   The settling run starts at the preset's level, up to 52 mV from the lock
   value, and the filter's zero (R C1, 64 ns) leaves a slow tail. Cut to 96
   cycles, with the last 64 measured, the frequency error at ss came to
   -92.8 ppm against -18.7 ppm over 128 cycles, so the run keeps 128.

11.4 Fits of the loop bench
   The loop bench ran the whole block fit, sensor, preset and gain law over
   256 codes included, which its rows do not use. It now fits every band at
   0.325 V, picks the band and fits that band alone at 0.20 and 0.45 V, with
   the ring's step, divider, detector, filter, pump and DAC at code 128.
   The parameter file names its scope, and the model refuses a loop-scope
   file for any command but ``step``, a band that was not fitted while the
   filter is free, and a gain code other than 128. Before the band override
   the model's step case passes through band 0 and band 8 with the filter
   held, where it takes their 0.325 V frequency. The step cycles matched
   those from the whole fit at tt, ss and ff within 1e-6 ns, and the fit
   took 136 against 290 CPU s at tt.

11.5 Random jitter at ss, and the doubled-load model rerun
   The random-jitter rows hold at ss alone, so the model bench and its
   doubled-load rerun make the noise runs at ss only, 70 to 95 CPU s a
   corner. The rows of the doubled-load rerun take the phase margin and the
   residual, and it leaves out the trims next to 5.0 and 6.5 GHz and the
   spread run.

11.6 Faults on a short ring bench and jobs within the cores
   The wire-load fault of the band plate reran the doubled-load ring bench,
   every band at both window ends, at three corners. It now aims at bands 6
   to 9 alone at ss (-7.9 % against the 10 % row under the fault, 52.6 %
   without), which holds the step at the band MSB. signoff runs as many
   benches at once as it has cores, and each command bench started four
   simulations besides, so on two cores eight or more ngspice shared them.
   A bench now starts no more simulations than there are cores.


12. Logic flow
==============

12.1 Trim decision across one divider cycle
   The first pass of the stock flow, with the divider cycle timed at 19
   ticks of 90 ps (1.71 ns), ended 1083 ps short at the slow corner with 117
   failing endpoints. The sensor bit ran through the block count, the
   decision, the settling history, the average and the first check code
   into the gain code in one cycle, 2.9 ns at placement. The block's
   verdict is now registered and acted on one edge later, and RESTART sets
   the first check code from the registered centre, so the code moves one
   or two divider cycles later in a block of thousands. ``tb_lms`` waits
   one more edge for the first idle decision.

12.2 Ripple adders of the kit's full-adder cells
   The platform maps adders to its full-adder cells, which gave ripple
   chains: the modulus register missed by 69 ps and the word path by 426 ps
   at placement. With ``ADDER_MAP_FILE`` empty, Yosys's own parallel-prefix
   adders left the modulus met and the word path 50 ps short.

12.3 DAC word formed in the window's half-cycle
   The word register at smp took p from the divider edge through the
   rounding, the clamp and the cell rotation, within eight ticks (720 ps).
   With the clock trees built it missed by 202 ps, since the DIVCLK tree
   was 136 ps slower than smp's, and the requantiser would have added its
   adder. The word and the rounded word are now formed from the modulator's
   next error and registered at the divider edge with it, and the
   requantiser steps at that edge. The pointer's adder behind the word
   register still missed by 40 ps in a later placement, so the pointer now
   steps at the divider edge past the cells of the word that the last smp
   sent, and smp takes the cell rotation alone. The gain code
   passed straight through until the first smp edge, a path from DIVCLK to
   the DAC that no edge bounded (367 ps short). It is now a register at smp
   that resets to ``RESET_GAIN``. ``tb_dac_word`` presents the error ahead
   of the divider edge, and the chop fault patch was redrawn on the new
   file (4312 errors of the same test).

12.4 The model's logic never saw its synchronised resets
   With the gain code a register, the model's step case looked up gain code
   0 in its first window and stopped. Verilator starts every register at
   zero, the reset synchronisers' outputs too, so asserting ``rst_n`` gave
   them no falling edge and the registers behind them kept their zeros
   until their own clock came. The model now clocks each clock twice with
   the resets high before the first reset.

12.5 Multiplier of the spread check
   The register block's check of the spread depth, SSC_STEP x SSC_HALF, was
   a 20 by 13 bit multiplier and a third of the generic cells. It is now
   formed by shift and add over 14 wait states of a write that leaves the
   spread on, which took the mapped cells from 10148 to 9145. The flow's
   power report at its default activity had given the multiplier's glitches
   most of the logic's power: 18.5 and 30.5 mW at the slow and fast
   corners before, 2.82 and 4.58 mW after.

12.6 Run time of the flow
   Detailed routing takes three quarters of the flow. On the logic before
   the requantiser its first pass cost 11.0 CPU minutes and left 2193
   violations with the cells at 40 % of the core and a placement density of
   0.5, 12.8 minutes and 2066 violations at 25 % and 0.35, and 10.9 minutes
   and 2218 violations with a layer adjustment of 0.7 at 40 % and 0.6. No
   setting helped, so the flow keeps 40 % and 0.6. Pinned to two free cores
   the whole flow took 30 minutes and 53 CPU minutes on the logic of commit
   6972098.
