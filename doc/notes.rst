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
