Design notes
============

Failures met while the blocks were designed, each with its cause and the fix
that is now in the netlist, bench or RTL. Figures are from block simulations of
the schematic at tt, made while sizing and not rerun in CI, unless a note says
otherwise.

Comparator
----------

Preamplifier input pair out of headroom
   A 10/4 pfet_01v8 pair needs about 1.06 V of Vsg at 0.375 uA, which left no
   room for the tail at 1.71 V and 0 C. The pair is now 50/0.8 (40 um2, the
   same offset area) and sits with its cascodes in an n-well tied to the
   common source, which lowers Vsg by 40 mV and leaves the tail 0.22 V.

MOS loads made the preamplifier too slow
   Diode and cross-coupled nfet loads 16 um long put about 230 fF of gate on
   each output. After a 50 mV overdrive the output took 1.3 us to recover, so
   the next decision was wrong. The loads are now res_high_po (1.4 Mohm each),
   which add no gate capacitance, match better, and track the bias resistor
   over the resistor corners.

Kickback through the input pair's drain overlap
   Without cascodes the StrongARM kicked the 200 kohm tap by 16.5 mV at every
   rising edge, and both mean trip points moved by about +0.9 mV. Cascodes
   with their gates at VSS keep the kick on the preamplifier's outputs. The
   tap now moves by under 5 mV at the edges and settles long before the next
   decision.

Trip points scattered with the time step
   With ngspice's default reltol the taps settled loosely and the bisection
   moved by 0.3 mV from one time step to the next. The offset bench runs at
   reltol 1e-4, which agrees with 1e-5 to within 5 uV.

Comparisons in a control block
   ``>`` and ``<`` in an ngspice control block are file redirections. They
   silently broke the first bisection loop and wrote stray files. The bench
   uses ``gt`` and ``lt``.

Pass unit
---------

Switch too small at ss_hot
   A 1 um switch measured 4.4 kohm at ss_hot and 1.71 V, over the 3 kohm that
   the unit resistance budget leaves it. It is now 2 um (2.06 kohm there).

Accumulator co-simulation
-------------------------

Wide ports in the Icarus shim
   ngspice's Icarus shim keeps one 32-bit word per port. A 40-bit port came
   out as zeros and a 264-bit one crashed ngspice. The wrapper splits its
   output into the code and eight banks of 32 thermometer lines, in the same
   node order as one vector.

One bridge with many outputs
   ngspice 45 stopped while reading the deck (``realloc: can't allocate
   -2147483648 bytes``) for a dac_bridge with 200, 250 or 257 outputs. The
   logic uses nine dac_bridges, one for the code and one for each bank.

Unknown outputs on a concatenation
   In Icarus 13, ``$isunknown({code, unit_on})`` returned 1 on known nets.
   The reset test checks each output on its own.

Edges at time zero
   The shim writes 0 to every input before the Verilog processes wait on
   them, so an X to 0 step of clk or rst_n at time zero may or may not count
   as a falling edge. The wrapper holds the accumulator's clk low and its
   rst_n high until 1 ps, clears every flop from 1 ps to 2 ps, and then follows
   the bench. Note that the co-simulated logic therefore always starts from a
   clear, which is what RST_N held low at power-up gives the real flops. The
   benches keep RST_N low from time zero, so they do not rest on it.

Whole circuit
-------------

Hold runs over the CPU bound
   The first hold run at tt did not finish 200 cycles in 10 minutes. Most of
   the time went into loading the 768 MOSFETs of the pass array at every time
   point, although they sit still between code changes. Device bypass
   (``.options bypass=1`` in the bench fixture) halved the time with VOUT
   unchanged to within 3 uV over 20 cycles. A hold run still takes about
   7 CPU minutes, over the plan's bound of 3, and the times of every bench
   are recorded in ``doc/results.rst``.
