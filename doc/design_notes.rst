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

Comparator layout
-----------------

The comparator is drawn by ``layout/ldo_comparator.tcl``. These failures were
met while it was drawn and are fixed in the script or the schematic. The
figures come from block runs of the extracted cell at tt made while drawing.

Gate contacts of a short two-finger device
   For an l = 0.15 um device with two fingers the generator places one gate
   contact at the top and one at the bottom whatever ``topc`` and ``botc``
   say, and the lower one broke metal1 spacing against a riser. The
   StrongARM tail is drawn as two single-finger halves.

Tail current set by the finger count
   Three 2 um fingers for the 6 um preamplifier tail drew 2.9 times the bias
   current, where the schematic's single 6 um device draws 1.9 times,
   because the model picks its parameters from the finger width. The
   preamplifier outputs rose from 0.46 V to 0.71 V and decisions went wrong.
   The tail is drawn as one 6 um finger, as in the schematic.

Unequal wiring on the preamplifier outputs
   Switching nets ran beside one preamplifier output only (clk_b and ptail
   beside one, dec_a beside the other), which left pre_a and pre_b 9 % apart
   in capacitance, and the StrongARM's kick reversed a 1 mV decision. The
   outputs now run between VSS shields in mirrored track order, and their
   wiring is within 1.3 % (39.3 and 39.8 fF).

Slow StrongARM
   Long shared vertical wires put about 35 fF on dec_a and dec_b, and a 1 mV
   decision took 15 to 17 ns at tt. The wires now run over the StrongARM
   itself with dec_a and dec_b apart, and the decision takes 9.4 ns. It is
   still about three times the schematic's 2.9 ns, because the heavier
   StrongARM nodes let its kick erode the preamplifier's output difference.

Divider
-------

Units with no generator width
   Magic's sky130 generators draw res_high_po only at 0.35, 0.69, 1.41, 2.85
   and 5.73 um, so the first-cut 1 um units could not be drawn. Every unit is
   now the 1.41 um device, 42.2 um long for 10.0 kohm at tt.

Two model sets, two unit sigmas
   The kit's plain ngspice library gives a 1.41 by 42.2 um unit 0.45 % sigma,
   and the combined models that sign-off simulates give 0.28 % (0.65 % and
   0.38 % for the old 1 by 29.62 um unit). Every project figure comes from
   the combined models. The plain library's figure is the more cautious one
   for a budget, about 0.6 mV at VOUT on either threshold.

Ratio bench read before the taps settled
   The string's own capacitance (about 1 pF) and the tap loads settle with a
   time constant near 0.1 us, longer at ss_hot, so a 2 us run failed its own
   settling check. The bench runs 10 us and voids a run whose taps still
   move.

Pass unit
---------

Switch too small at ss_hot
   A 1 um switch measured 4.4 kohm at ss_hot and 1.71 V, over the 3 kohm that
   the unit resistance budget leaves it. It is now 2 um (2.06 kohm there).

Two models for the drawn strip
   Magic's generator draws a 0.35 um res_high_po as
   sky130_fd_pr__res_high_po_0p35. The kit's discrete model of that name
   (1112 ohm/um plus 590 ohm of contacts) reads about 11 % above the generic
   res_high_po at the same width, so the 87 um unit would have drawn about
   100 kohm at tt and the settled code at ss_hot, 1.71 V and 1 mA would have
   passed 230. In the combined library that sign-off loads, however, the
   0p35 name is the scalable res_high_po at w = 0.35, and a 100 um strip
   reads 100.46 kohm under either name. A length that suits one model set
   moves the design off centre in the other, so the unit is one 78.5 um strip
   between the two: 80.8 kohm at tt in sign-off and 89.1 kohm on the
   discrete models (``make unit-models``). Sign-off keeps a model hold margin
   of 5.3 mV at ff_cold (8.1 mV before), and the discrete models would take
   the highest resting code at ss_hot from 189 to about 220, still under 230.

Pass unit and array layout
--------------------------

The unit is drawn by ``layout/ldo_pass_unit.tcl`` and tiled 256 times by
``layout/ldo_pass_array.tcl``. These failures were met while drawing and are
fixed in the scripts, except the last, which is fixed in the bench fixture.

Devices drawn off centre
   With one gate contact the generator centres the device's bounding box,
   not its diffusion, so the nfet sat 0.155 um low and the pfets 0.18 um
   high, and LVS found the inverter output and the switch source open.
   Devices are now placed by the centre of their diffusion.

Inverter gate contacts too close
   The nfet's upper and the pfet's lower gate contacts were 0.165 um apart in
   poly, where 0.21 um is needed. One poly strip now joins the two gates, and
   the pfet sits higher to leave room for the via of the ``on`` line.

Metal1 slivers beside the diffusions
   Side wires that started at a diffusion edge overlapped the contact strips
   by only 0.035 um. They now start at the device centre.

Tap outside the well at the cell edge
   An n-tap running edge to edge broke the well's 0.18 um enclosure in a lone
   unit. The well now runs 0.18 um past both edges and overlaps its
   neighbours' wells in the array.

Implant gap between neighbouring strips
   Neighbouring strips' rpm implants lie 0.13 um apart across the unit
   boundary. Magic's GDS writer fills that gap in the parent cell, but a row
   tiled outside Magic fails rpm.2 (0.84 um). Every level that holds units is
   written by Magic.

Crossed thermometer lines invisible to LVS
   Two neighbouring lines swapped in the tiling loop still matched, because
   the units are identical and the swap is the same circuit, and it is
   harmless in operation too. The planted layout fault is therefore a slip
   that LVS does see: pins named by their port number, which counts from
   one, so ``on0`` has no pin.

Hold stopped at the start with the extracted unit
   With the extracted unit every whole-circuit run stopped within 0.4 ns on a
   time step too small. A bisection over the unit's ten coupling capacitors
   showed that any capacitor from the gate, drain or ``on`` node to VIN, or
   from the gate to ``on``, was enough, and that the run passed without KLU.
   KLU's relative pivot threshold of 0.1 (``.options pivrel=0.1`` in the
   fixture, default 1e-3) runs it with the same code and VOUT, and made the
   schematic run about 4 % faster as well (hold at tt and 0.5 mA, side by
   side: 195 s against 204 s). The extracted unit costs about 5 to 14 % more
   than the schematic one, from its 2,560 added capacitors.

Output cap layout
-----------------

Extracted capacitance 4.6 % high with a full top-plate contact
   Magic extracts the metal4 over each MIM top plate as metal4 over the
   metal3 bottom plate, a coupling that the top plate shields in the chip.
   With the generator's full via3 field that put 9.1 pF between VOUT and VSS
   on top of the 200 pF of the MIM model. The top-plate contact now covers a
   fifth of the plate's width (``ccov 20``), which leaves 2.4 pF of wiring, and
   the extracted cap reads 202.6 pF at tt. The narrower contact adds a few
   milliohms across the 110 units.

MIM units missing when no box was set
   Called before any ``box`` command, the generator printed "Box tool must be
   present" and placed nothing, and the script still wrote a GDS that held
   only the ring and straps. The script sets the box before the generator
   call, and LVS would catch an empty grid.

Analog core
-----------

The core is assembled by ``layout/ldo_analog.tcl`` from the four drawn
blocks, with straight routes.

Via3 columns notched the comparators' VSS spines
   Two via3s placed 0.4 um apart on a comparator's 0.3 um metal3 VSS spine
   each had a 0.32 um pad, which stood 0.01 um proud of the spine with a
   0.02 um notch between them, and both decks flagged metal3 spacing (4
   errors in KLayout, 16 in Magic). Each spine now takes one column of two
   via3 cuts under a single metal3 pad.

Metal3 under its minimum area at the VOUT via stack
   Where VOUT rises to the divider, the via2 and via3 pads left 0.125 um2 of
   metal3, under the 0.24 um2 rule. A 0.5 by 0.6 um metal3 pad now joins
   them.

Route loads in a netlist that LVS reads
   The analog top carried its estimated wire loads as capacitors, which no
   layout can match, so LVS of the drawn core would have failed on them. The
   analog top now holds only what is drawn, and ``scripts/gen_netlists.py``
   writes ``ldo_analog_routed.spice`` from it with the routes' extracted
   capacitance, which is what the benches simulate.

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

Run of decisions on the free clock
   With the run of equal decisions and its direction on the free clock, a
   hold drew 0.311 uA in the routed accumulator instead of 0.199 uA, because
   each of the three flops costs about 41 fJ a cycle at its clock pin and the
   ungated clock branch grew. They now load through a clock gate of their
   own, which opens only when the run or its direction changes, and a hold
   draws 0.258 uA (flow, tt Liberty).

Reversal after one decision
   When a run of one reverses, its count stays at 1 and only its direction
   changes. A run gate enabled only by a change of count missed this, and no
   directed case of the logic bench had such a reversal. The gate now also
   opens on a change of direction, the bench counts the run gate's edges,
   and a case of alternating single decisions was added.

Register enable behind the adder
   An enable of ``next_code != code`` put an 8-bit compare behind the step
   adders. A step is at least one unit, so the code changes whenever a
   decision is not blocked at the end it steps towards, and the enable now
   comes from the decision and the code's ends (871 to 816 cells).

Icarus and Yosys parse traps
   Icarus 13 warns "sorry: constant selects" for bit selects inside
   ``always_comb``, so the clipping sits in continuous assignments. Yosys's
   own parser reads ``-10'(x)`` as a cast to a width of -10, so a negated
   cast is written ``10'd0 - 10'(x)``.

Accumulator flow
----------------

Register clock in a hold
   The 263 code and thermometer flops were clocked every cycle, and the
   routed accumulator drew 10.6 uA at tt in a hold, nearly three times the
   analog part's 3.8 uA. They now load through a ``dlclkp`` clock gate that
   opens only for the PRESET loads and for a step, and a hold draws 0.21 uA.
   The gate's latch is transparent while CLK is high, so it takes the
   decision that the comparators make on the rising edge and the flops still
   load on the falling edge.

Delay buffers on the ungated branch
   With the flow's default clock tree the gated accumulator still drew
   1.34 uA in a hold, because the tree builder had balanced the short,
   ungated branch against the gated one with eight large delay buffers that
   toggle every cycle. The tree is now built without latency balancing and
   with the two smallest clock buffers, and the flow's hold repair absorbs
   the skew with one buffer.

Tie cells with a default activity
   The power analysis gives every undriven source, tie cells included, a
   default input activity, so the synchroniser's output seemed to toggle in
   a static hold. The script sets the default input activity to zero before
   it sets the workload.

Nets without parasitics
   Extraction alone left every net unannotated in the timer. The script
   writes the SPEF and reads it back, and fails if a loaded net is still
   unannotated.

A check that never ran
   The logic bench's check that one line moves per step was gated on a
   counter that stops at 2, so it never ran. It now runs on every counting
   edge.

Flow over its CPU bound
   The flow took about 580 CPU s, most of it in routing, and pin access ran
   twice (94 s in global routing, 116 s in the detailed router). The flow now
   stops at the route stage, because fill, the final report and the GDS fed
   no figure, and the detailed router reuses the pin access that global
   routing saved, with a hook that puts it back if a connected pin has none.
   The stage reports and the repair after global routing, which found
   nothing on this block, are skipped. One site of cell padding at a density
   of 0.70 shortened pin access and the router's passes, and gave a smaller
   clock tree (hold current 0.199 instead of 0.210 uA, hold slack 0.115
   instead of 0.125 ns). The flow now takes 320 to 355 CPU s. Tried and
   dropped: met4 as the top layer (30 s more), a density of 0.50 (20 s more)
   and no port buffers (10 s less, but the outputs would come straight from
   the flops).

Flow over its old cost
   With the fast step the netlist grew from 752 to 816 cells and the core by
   8 %, and the flow went from 319 to 365 CPU s to about 407 s. Pin access
   rose from about 75 s to 110 s, of which the two clock gate cells alone
   take about 25 s, and the detailed router needs a fourth pass because 82
   violations are left after its third (45 before). A run state on the free
   clock (493 s), no adder-cell mapping (496 s), a met1 routing adjustment of
   0.5 (441 s), met4 as the top routing layer (477 s) and router seeds 2 and
   3 (the same routing) did not help, and an ABC area script, one shared
   adder and an explicitly predecoded thermometer gave more cells.

Detailed routing stalled with the wide-range accumulator
   At 40 % core utilisation the detailed router of the 15-bit accumulator
   with small steps of K/128 was still at six violations after 28
   iterations and 23 CPU minutes, where the same block with K/256 had
   routed clean in about four minutes. At 35 % it routed clean in 2.6
   minutes of wall time (3.6 CPU minutes) with 16.75 ns of setup slack, and
   30 % gave the same. The flow now runs at 35 %.

Benches and simulation
----------------------

Bench load without its clamp
   The load was written ``i={...}*tanh(...)``, and ngspice keeps only the
   braced part of such a B source. The load drew its full current at any
   VOUT, so every bench with VIN up at time zero started with VOUT between
   -2.4 and -7.9 V and the off switches at nearly -10 V of Vds. The load is
   now written with parentheses, ``measure.py`` voids a run whose VOUT leaves
   -0.3 V to VIN + 0.3 V, and the step and load-change measures take the step
   time from the deck (``step_at``) instead of finding it in the load current.

Start-up stopped on a too small time step
   With KLU the corrected load, a tanh of max(v, 0), stopped the 0.2 mA
   start-up at tt at 35 us on "timestep too small" at node ``load``. The
   default solver and a 1 Gohm shunt at the load both passed. The load is now
   a logistic in VOUT, which has no corner and still collapses below about
   0.15 V.

KLU on one options line with others
   ``.options bypass=1 klu`` crashed ngspice while it read the whole-LDO deck.
   Each option now has a line of its own.

A let before the first analysis
   In the whole-LDO deck under the sign-off's HSPICE compatibility mode, any
   ``let`` before the first ``tran`` crashed ngspice. The start-up deck takes
   its times from ``.csparam`` lines and uses ``let`` only once the analysis
   has started.

Hold runs over the CPU bound
   The first hold run at tt did not finish 200 cycles in 10 minutes. Device
   bypass (``.options bypass=1`` in the bench fixture) halved the time with
   VOUT unchanged to within 3 uV over 20 cycles. The accounting of a hold run
   at tt then showed 4.5 Newton iterations per time point, 60 time points a
   cycle (most of them within 50 ns of the two clock edges) and 35 s of
   subcircuit and parameter expansion before the run starts. Two levers are
   kept. KLU took the run from 15.2 to 8.7 CPU minutes. XSPICE devices make
   ngspice lower the time-step tolerance trtol from 7 to 1 for the whole
   circuit, and ``set xtrtol=7`` keeps the default of an analog deck, which
   took the run to 5.0 CPU minutes (each with other runs on the machine).
   Both left the code and VOUT of the hold at tt and 0.5 mA unchanged (77,
   1.22582 V), and trtol 7 left the start-up at tt and 0.2 mA (16 cycles,
   1.20038 V) and the load step at tt (114.28 mV, 10 cycles) unchanged. A
   maximum step of 100 ns saved 7 % but moved the captured VOUT peaks between
   code steps by 15 mV. A trtol of 14 or a reltol of 2e-3 saved 15 % each but
   moved the settled code at tt, 1.71 V and 1 mA from 186 to 185, a case that
   rests 0.1 mV from a trip point. abstol, vntol, Gear integration and the
   print step saved nothing. None of these is kept.

Hold runs dearer with the extracted unit
   The extracted unit's coupling capacitors made a hold run 5 to 14 % dearer,
   on a CI that was already near its budget. A hold run spends a third of its
   time points between clock edges, one every 50 ns, where a frozen code
   leaves VOUT still. With the step capped at 200 ns the five hold runs
   compared (ss_hot and ff_cold at 1.71 V and 1 mA from PRESET 255, tt at the
   same, ff_cold at 0.2 mA and ss_hot at 1 mA from PRESET 128) froze at the
   same code and VOUT as with 50 ns, and a run took 20 % fewer time points.
   A 100 ns cap moved one of them (ff_cold at 1.71 V and 1 mA from 255 froze
   at 141, 1.2121 V, instead of 145, 1.2257 V): the fast steps' path into the
   window passes decisions a millivolt or two from a trip point, where the
   time step can tip one of them, and both ends are legitimate holds. Only
   the hold bench takes the 200 ns cap, because the start-up, step and
   load-change figures read VOUT peaks between time points.

Offset trials that remember the previous decision
   With the extracted comparator the offset bench took 46 s a run, most of it
   in 22 separate transients that each solve an operating point. Running
   both searches in one transient with one decision a trial moved the trip
   points by 0.13 mV (upper) and 0.30 mV (lower) at tt, because a decision
   read right after a different input carries part of the one before it.
   Each trial value is now held for two decisions and the second is read,
   which agrees with separate transients to within the bisection's step. A
   run took 25 s with nine bisection steps (76 uV at the tap) and takes 20 s
   with seven (0.3 mV bracket, 0.09 mV rms). At ff_cold, sample 1, seven steps
   moved the upper trip point by 0.11 mV and the lower by 0.04 mV.

A pass unit without its gate inverter
   Three quarters of the whole-circuit run time is device evaluation (a 30 us
   hold at tt spent 53 of 75 s loading the matrix, 3.8 Newton iterations per
   time point), and the 512 inverter transistors of the pass array are most
   of the devices. Driving each switch gate straight from the logic's bridge
   would remove them, so we tried it on a copy of one run. With the bridge's
   85 ps edges the run stopped with a time step too small at the first
   falling edge, when PRESET turns on 128 gates at once, and with 1 ns edges
   it took more iterations than before and stopped too. The pass unit keeps
   its inverter.

Supply current read off a run that does not hold
   The supply bench read the supply current whatever the loop did, so a
   run whose loop never settled would still have given a figure. The bench
   now writes its waveforms and prints ``regulating`` and ``both_asserted``
   over the same last 40 of its 60 cycles, and two project rows hold them.
   The planted swap of the lower comparator's inputs makes both comparators
   assert at every edge, so it is now aimed at that one-run bench instead of
   three hold runs.

Supply step from a code already inside the window
   The first supply-step run started from PRESET 96, which was already
   inside the window at 1.71 V, so the loop never moved and VOUT sat in the
   middle of the window (1.189 V) before the step. The peak came out about
   40 mV lower than from a loop that rests near the upper threshold (1.365 V
   against 1.405 V). The bench now starts from PRESET 128 like the hold rows,
   and steps VIN at 70.2 us to leave room for the walk down.

Codes that never existed in the plots
   Code traces drawn from every sample showed spikes to codes that never
   existed, because the bits switch within 85 to 100 ps and some samples fall
   inside a change. The plots read the code a quarter period after each
   falling clock edge.

Two hold runs for one curve
   ``signoff sim hold`` with the datasheet's load and PRESET also ran at
   1.71 V, because the settled-code row brings its own vdd. The make target
   gives vdd too, and the plot script picks its run by the parameters in the
   run's deck.

Logic levels at the corner's vdd
   The logic's bridges took their levels and thresholds from the corner's
   vdd. In a supply step the thermometer lines stayed at 1.71 V while VIN
   rose to 1.89 V, and a step from ff_cold's 1.89 V would have reached
   2.07 V, above the devices' 1.95 V rating. The lines are now unit-swing
   bridges multiplied by VIN in an XSPICE multiplier, the reset, preset and
   comparator inputs are read against half of VIN, and the supply step
   always runs from 1.71 to 1.89 V. A B source per line cost 14 % more CPU
   time in a hold at tt and 0.2 mA, the multiplier about 9 %, of which
   4.5 % came from reading the clock differentially, so the clock alone is
   read against a fixed half of the bench's level. A POLY source cost as
   much as the B source, and a fixed-gain E source stopped with a time step
   too small at the PRESET load.

A run cut short read as a quick recovery
   A run that ended before it settled gave its own length as its recovery,
   which could pass a row when the run was cut short. Each deck that ends
   early now writes its planned end (``end_at``), and ``measure.py`` fails an
   unsettled run that stops short of it.

Early end later than the measure
   The start-up deck paused every 10 cycles and needed 25 still cycles, so it
   ran up to 15 cycles past the point where ``measure.py`` could read it as
   settled. Start-up, step, load-change and supply-step decks now pause at
   every falling edge from 21 cycles after their event and check the
   measure's own condition (the start-up at ss_hot and 0.2 mA now ends at
   74.5 us instead of 80.5 us).

Load step read between two time points
   The load's ramp inside its B source set no time point, so a 50 ns step
   straddled its start and VOUT at the step read 5 mV high (1.2342 against
   1.2291 V at ss_hot). The ramp now comes from a PWL source, which puts time
   points at its corners, and the droop moved from 102.32 to 102.34 mV.

Release from a code inside the window
   At ss_hot and 1 mA one code moves VOUT by about 2.8 mV, so codes 187 to
   209 all hold inside the window. On the one-unit loop a release from
   PRESET 191 froze at once in the middle of the window (1.184 V), and the
   row was moved to PRESET 213, which rested at 209 under the upper
   threshold. With the fast steps the third decision down is a step of 13
   codes, and the loop rests at 198 (1.203 V) whatever PRESET above 211 it
   starts from. The model starts from the code nearest 1.2 V and gives the
   transistors' cycle counts within one, so the resting point costs at most
   a cycle there.

Supply step entered in the middle of the window
   The supply-step bench started from PRESET 108, four codes above the 104
   that rests on the upper threshold at ss_hot. With the fast steps the
   third decision down is a step of 6 codes, so the loop rested at 100 in
   the middle of the window (1.210 V), where a step up ends 19 mV lower and
   one cycle sooner (8 cycles, peak 1.386 V). The bench now starts one code
   above the highest resting code (105 at ss_hot, 81 at ff_cold at 1.71 V),
   the loop steps down by one unit onto the upper threshold, and the step up
   takes 9 cycles with a peak of 1.405 V, as in the model.

Model
-----

False failure at the first pause
   After an operating point that needs gmin stepping, ngspice prints "Too
   many iterations without convergence" at the first ``stop`` of a transient,
   and the transient then runs on with the same results as with
   ``noopiter``. The model bench accepts exactly that message after a pause
   when the log shows that gmin stepping completed, and any other failure
   message voids the run.

Second noise analysis read the first one's spectrum
   ``setplot noise1`` after the second ``.noise`` picked up the first
   comparator's spectrum. The deck now uses ``setplot previous``, and the
   bench checks that each spectrum integrates to its run's total output
   noise within 2 %.

Droop 5 mV low
   The model's average before the step ignored the unsampled ends of its
   5 us window and gave 109.3 mV against the transistors' 114.3 mV at tt. It
   now interpolates the ends, as ``measure.py`` does.

One code early at 0.2 mA
   With one time constant taken from the -3 dB point (164 ns), the model froze
   at code 30 at tt and 0.2 mA, where the transistors froze at 29. The input
   path has two poles (the tap, 93 ns, and the preamplifier, 141 ns), and a
   ramp sees their sum, so the model now has two lags set from the simulated
   group delays.

Start-up one cycle short
   The start-up bench releases RST_N on a rising edge, which reaches the
   logic a little before the clock through its 50 ohm, and the measurement
   counts that edge. The model now counts an edge at the release.

Trip-point runs over the CPU bound
   A search like the offset bench's costs about 20 s a sample. In the model
   each comparator sits on a divider of its own, so both searches share one
   transient of eight trials with a bracket of 20 mV either side at VOUT. The
   loop itself went from 15 to 1.2 s when the interpolation of the unit's
   current moved from NumPy calls to bisected lists.

Model bench voided by a loop that never froze
   With the planted pass-unit width fault the loop limit-cycles, the model's
   wake-up scenario found the loop moving before its load change, and the
   whole model bench exited with an error. The sign-off took that as a crash,
   so the fault was not caught although the hold margin had gone to -87 mV.
   A loop run that cannot be judged now leaves out only its own figures,
   whose rows then fail for want of a value, and the other figures, the hold
   margin among them, are still printed.

Trip-point sigma from five samples
   Five seeded transient searches gave each comparator's trip-point sigma 16
   to 18 % under the offset rows' 30 samples, so the hold margin stood about
   3.6 mV high. Thirty transient searches would have cost about 8 CPU
   minutes a corner. The model now takes the preamplifier's balance point
   from an operating point in 30 seeded samples, and the StrongARM's and
   latch's share (trip point less balance point) from the transient search
   of the first eight, at its one-sided 90 % upper bound. The balance point
   alone reads about 12 % under the trip point's sigma, because it leaves
   out the latch's share (about 0.8 mV at the tap). Part of the old gap was
   only which draws the seeds fell on: the deck now lists the divider and the
   comparators in the order of the offset bench of the signed-off design, so
   that seed k gave that bench's sample k. The combined sigma is 1.78 to
   2.16 mV at the tap, and the margin at ff_cold fell from 14.1 to 8.1 mV.

A gmin-stepped solve at every point
   Every operating point of the comparator pair needs gmin stepping, and a
   DC sweep for the balance point cost about 0.35 s a point. The balance
   point now comes from one operating point and one AC run at 10 Hz,
   followed by one Newton step (the preamplifier's gain changes by 0.1 %
   over 8 mV), and ``noopiter`` skips the direct attempt that always fails.

Ramp outcome not steady in the ramp time
   At tt a 150 us load ramp kept VOUT in the band while a 170 us ramp took
   it out, because the code steps fall at different moments of each ramp.
   A plain bisection would find whichever crossing it met first, so the
   search checks a log grid of ramp times first and then bisects next to
   the slowest ramp on it that leaves the band.

Supply step entered from inside the window
   A supply-step scenario that started three codes above the code nearest
   1.2 V held at once, and one that started two or three codes above the
   highest resting code let a fast-step rule land in the middle of the
   window, so rules were compared from different starting points. The
   model's scenario starts one code above the highest resting code at
   1.71 V, so every rule steps down one unit onto the top of the window.

Choosing the fast step rule
   The step rule was chosen in the model before the transistors ran it.
   ``model/rules.py`` runs every loop scenario of the model bench (hold at
   0.2, 0.5 and 1 mA, start-up, the 0.5 to 0.6 mA step, wake-up, release,
   supply steps, the settled code from PRESET 255 and the slowest load
   ramp) for each candidate rule, at the four corners and the four
   crossings, each also with its window narrowed by three sigma of both
   trip points and with four sampled pairs of trip points. A rule named
   "run 3 (N+1)/16" steps by one unit until the third equal decision and
   then by (N+1)/16. The worst figures of the sweep of 2026-12-21 (``make
   model-rules`` on the model bench runs of that day):

   .. list-table::
      :header-rows: 1

      * - rule
        - start-up at 1 mA
        - start-up peak
        - wake-up / release
        - supply up / down
        - misses
      * - one unit a cycle
        - 177
        - 1.219 V
        - 100 / 100
        - 35 / 40
        - the four new rows
      * - run 3 (N+1)/16 (chosen)
        - 51
        - 1.22 V
        - 35 / 38
        - 16 / 9
        - supply up in narrowed windows (12 to 16)
      * - run 2 (N+1)/16
        - 51
        - 1.22 V
        - 35 / 37
        - never / 8
        - never settles after a supply step in ss_cold's narrowed window
      * - run 3 (N+1)/8
        - 55
        - 1.274 V
        - 37 / 100
        - 35 / 40
        - hold at 0.2 mA, start-up peak, release, supply
      * - run 3 (N+1)/32
        - 92
        - 1.219 V
        - 67 / 71
        - 35 / 15
        - wake-up, release, supply
      * - run 3 (N+1)/16, from run 5 (N+1)/8
        - 33
        - 1.274 V
        - 26 / 31
        - 15 / 11
        - start-up peaks, supply
      * - run 3 (N+1)/16, down by (N+1)/8
        - 51
        - 1.22 V
        - 35 / 26
        - 10 / 9
        - none

   Steps of (N+1)/8 both ways overshoot the window at light load, where the
   output time constant is near a clock period, and lift the start-up peak
   to 1.27 V. Steps of (N+1)/32 miss the 40-cycle rows. The first cut, run 3
   (N+1)/16, meets every row at every corner and crossing with the nominal
   trip points and in 32 random draws of the trip points, and never
   oscillates in any case, so it is the rule in the RTL. With ss_cold's
   window narrowed by three sigma of both trip points, its supply step up
   is frozen only after 16 cycles, and after 12 in the narrowed windows of
   tt, ff_res_high and ss_cold_high_supply, against the project's row of 10.
   There a single step is followed by a decision that the lagging input path
   has not yet caught up with. Starting fast steps at the second decision
   saves a cycle on each supply edge, but in that narrowed window it turns
   the decision into a 4-unit step across the 4-code window and never
   settles. The rule that steps down by (N+1)/8 met every case of the sweep,
   with a settled code from PRESET 255 of 195, but it is not yet in the RTL
   or run on transistors, so the narrowed-window case stays on the open
   list. No rule changes the slowest load ramp that leaves the band (126 to
   206 us over the corners and crossings), which the loop's delay from a
   threshold crossing to the next step sets.

The fast step rule after the re-size
   With the re-sized unit (lower resistance, so more units on for a load and
   larger fast steps in millivolts) the sweep was run again (``make
   model-records model-crossings model-rules``, 2026-12-21, commit aa409b4).
   The chosen rule still meets every row at the nominal trip points, but in
   the windows narrowed by three sigma its supply step is frozen only after
   12 cycles up and 11 down (ss_hot), and the rule that steps down by
   (N+1)/8, which had met every case, now takes 12 cycles up there too. No
   rule of the sweep meets every case. On transistors at ss_cold a supply
   step up from PRESET 95 took 11 cycles: the third decision down from 95
   was a 5-unit step that left the loop resting at 88, in the middle of the
   window, and the fast steps after the supply edge crossed the window and
   cost a reversal. From PRESET 92, one above the highest code that rests
   there, it took 9. The datasheet's curve now starts each corner from its
   own PRESET, and the narrowed-window case stays on the open list until the
   step rule changes.

Wide-range loop
---------------

Choosing the wide-range step rule
   The rule was chosen in the model before the transistors ran it, with
   ``make model-rules`` over the four corners and the four crossings, each
   also with every trip point three sigma in and with two sampled sets of
   trip points, from model bench runs of the drawn core with the fine array
   and the outer pair (the sign-off model bench of 2026-12-21 before the
   last rule change, and ``make model-crossings`` of the same day; the model
   parameters do not depend on the rule). The first cut of the wide-range rule (small steps
   of K/256, waits of ceil(2000/2^p) - 1) held every load from 2 uA to 1 mA,
   but it took 35 cycles or more to refreeze after a supply step at 0.2 mA
   in a narrowed window and 14 at tt with the mean trip points, 26 cycles
   for the release from 1 to 0.2 mA (row 25) and 597 for the release to
   5 uA (row 500). After the outer steps the two small steps barely move a
   lagging VOUT, and the fast step that follows lands it past the window.
   Small steps of K/64 move VOUT by about 1.5 % of the dropout and end that
   approach sooner, and waits of c0 = 1000, about half an output time
   constant, halve the release to 5 uA. The small step of K/64 costs hold
   margin (27.5 mV at worst, against 34.3 mV with K/256), still over the aim
   of 20 mV. K/128 (the rule of a first transistor run) still took 13
   cycles for the supply step at tt and 0.2 mA with the mean trip points,
   and K/32 left 16.5 mV of margin. The chosen rule keeps the first cut's fast
   steps of K/16 from the third equal decision, outer steps of K/8 from
   K = 4096 and K/16 under it, and waits from K's leading bit, which the RTL
   takes from a table of 15 entries. It meets every row with the trip points
   at their means at every corner and crossing. The supply step up at
   0.2 mA takes 11 or 12 cycles in three of the eight narrowed windows and
   in two of the sixteen sampled sets of trip points (``fast_rule_margin``
   on ``signoff/pending``), and the model's wake-up
   scenario at ff_res_high with a narrowed window could not run, because the
   loop was still moving 30 cycles after the release. Worst figures over all
   of those cases (``build/model/rules.md``):

   .. list-table::
      :header-rows: 1

      * - rule
        - start-up peak
        - wake-up / release
        - from / to 5 uA
        - supply up, 0.5 / 0.2 mA
        - hold margin, specified / light loads
        - misses
      * - F 7, K>>6 then K>>4 from run 3, outer K>>3 from 4096, waits leading c0 1000
        - 1.238 V
        - 21 / 23
        - 78 / 334
        - 9 / 12
        - 27.5 / 26.7 mV
        - supply up at 0.2 mA; ff_res_high narrow not frozen before the wake-up
      * - first cut: K>>8 then K>>4 from run 3, outer K>>3 from 4096, waits leading c0 2000
        - 1.238 V
        - 21 / 26
        - 78 / 597
        - 5 / 35
        - 34.3 / 26.7 mV
        - release; light release; supply up at 0.2 mA; supply down at 0.2 mA; ss_hot narrow not frozen before the supply step; tt narrow not frozen before the wake-up; ff_res_high narrow not frozen before the wake-up; ss_cold_high_supply narrow not frozen before the wake-up
      * - L1 failing case: outer K>>3 at every K, counted into the run
        - 1.292 V
        - 19 / 33
        - 49 / 300
        - 9 / 35
        - 34.3 / 26.7 mV
        - startup peak presets; release; supply up at 0.2 mA; supply down at 0.2 mA; ss_hot narrow not frozen before the supply step; ff_res_high narrow not frozen before the wake-up; ss_cold_high_supply narrow not frozen before the supply step
      * - no outer window
        - 1.253 V
        - 31 / 44
        - 150 / 337
        - 11 / 35
        - 27.5 / 26.7 mV
        - startup peak presets; wake up; release; light wake up; supply up; supply up at 0.2 mA; supply down at 0.2 mA
      * - no waits
        - 1.238 V
        - 21 / 23
        - 78 / 700
        - 9 / 12
        - 27.5 / 26.7 mV
        - hold regulating 2ua; hold regulating 5ua; hold regulating 20ua; hold regulating 50ua; light release; light releaseout min; supply up at 0.2 mA; ff_res_high narrow not frozen before the wake-up
      * - F 7, K>>6 then K>>4 from run 3, outer K>>3 from 4096, waits exact c0 1000
        - 1.238 V
        - 21 / 23
        - 78 / 285
        - 9 / 12
        - 27.5 / 26.7 mV
        - supply up at 0.2 mA; ff_res_high narrow not frozen before the wake-up
      * - F 7, K>>6 then K>>4 from run 3, outer K>>3 from 4096, waits leading c0 500
        - 1.238 V
        - 21 / 23
        - 78 / 299
        - 9 / 12
        - 27.5 / 26.7 mV
        - hold regulating 50ua; light releaseout min; supply up at 0.2 mA; ff_res_high narrow not frozen before the wake-up
      * - F 7, K>>6 then K>>4 from run 3, outer K>>3 from 4096, waits leading c0 2000
        - 1.238 V
        - 21 / 23
        - 78 / 597
        - 9 / 12
        - 27.5 / 26.7 mV
        - light release; supply up at 0.2 mA; ff_res_high narrow not frozen before the wake-up
      * - F 7, K>>6 then K>>4 from run 3, outer K>>3 from 4096, waits leading c0 4000
        - 1.238 V
        - 21 / 27
        - 78 / 700
        - 9 / 35
        - 27.5 / 26.7 mV
        - hold regulating 2ua; release; light release; supply up at 0.2 mA; supply down at 0.2 mA
      * - F 7, K>>8 then K>>4 from run 3, outer K>>3 from 4096, waits leading c0 1000
        - 1.238 V
        - 21 / 26
        - 78 / 313
        - 5 / 35
        - 34.3 / 26.7 mV
        - hold regulating 50ua; release; supply up at 0.2 mA; supply down at 0.2 mA; ss_hot narrow not frozen before the supply step; tt narrow not frozen before the wake-up; ff_res_high narrow not frozen before the wake-up; ss_cold_high_supply narrow not frozen before the wake-up
      * - F 7, K>>7 then K>>4 from run 3, outer K>>3 from 4096, waits leading c0 1000
        - 1.238 V
        - 21 / 26
        - 78 / 334
        - 13 / 35
        - 32.1 / 26.7 mV
        - release; supply up; supply up at 0.2 mA; supply down at 0.2 mA; ff_res_high narrow not frozen before the wake-up
      * - F 7, K>>5 then K>>4 from run 3, outer K>>3 from 4096, waits leading c0 1000
        - 1.238 V
        - 20 / 21
        - 77 / 307
        - 5 / 12
        - 16.5 / 16.5 mV
        - hold margin; supply up at 0.2 mA
      * - F 7, K>>6 then K>>5 from run 3, outer K>>3 from 4096, waits leading c0 1000
        - 1.238 V
        - 28 / 24
        - 150 / 631
        - 7 / 14
        - 27.5 / 26.7 mV
        - wake up; light wake up; light release; supply up at 0.2 mA; supply down at 0.2 mA
      * - F 7, K>>6 then K>>4 from run 4, outer K>>3 from 4096, waits leading c0 1000
        - 1.238 V
        - 21 / 21
        - 79 / 337
        - 7 / 13
        - 27.5 / 26.7 mV
        - supply up at 0.2 mA
      * - F 7, K>>6 then K>>4 from run 2, outer K>>3 from 4096, waits leading c0 1000
        - 1.238 V
        - 20 / 24
        - 83 / 304
        - 8 / 14
        - 27.5 / 26.7 mV
        - supply up at 0.2 mA; supply down at 0.2 mA; ff_res_high narrow not frozen before the wake-up
      * - F 7, K>>6 then K>>4 from run 3, outer K>>3 from 2048, waits leading c0 1000
        - 1.289 V
        - 17 / 18
        - 72 / 334
        - 9 / 35
        - 27.5 / 26.7 mV
        - startup peak presets; supply up at 0.2 mA; supply down at 0.2 mA
      * - F 7, K>>6 then K>>4 from run 3, outer K>>3 from 8192, waits leading c0 1000
        - 1.238 V
        - 30 / 27
        - 87 / 355
        - 9 / 14
        - 27.5 / 26.7 mV
        - wake up; release; supply up at 0.2 mA; ff_res_high narrow not frozen before the wake-up
      * - F 6, K>>6 then K>>4 from run 3, outer K>>3 from 4096, waits leading c0 1000
        - 1.238 V
        - 21 / 23
        - 80 / 443
        - 9 / 13
        - 27.5 / 14.6 mV
        - supply up at 0.2 mA; ff_res_high narrow not frozen before the wake-up
      * - F 5, K>>6 then K>>4 from run 3, outer K>>3 from 4096, waits leading c0 1000
        - 1.238 V
        - 21 / 18
        - 84 / 364
        - 10 / 13
        - 27.6 / -6.7 mV
        - hold regulating 2ua; hold margin light; supply up at 0.2 mA; ff_res_high narrow not frozen before the wake-up
      * - F 7, K>>6 then K>>4 from run 3, outer K>>3 from 4096, waits leading c0 1000, outer taps 36 and 44
        - 1.239 V
        - 21 / 30
        - 78 / 337
        - 7 / 13
        - 27.5 / 26.7 mV
        - release; supply up at 0.2 mA; supply down at 0.2 mA; ff_res_high narrow not frozen before the wake-up
      * - F 7, K>>6 then K>>4 from run 3, outer K>>3 from 4096, waits leading c0 1000, outer taps 38 and 42
        - 1.259 V
        - 25 / 22
        - 83 / 306
        - 9 / 14
        - 27.5 / 26.7 mV
        - startup peak presets; supply up at 0.2 mA; supply down at 0.2 mA

Light loads overshoot from the reset
   RST_N leaves every unit off and VOUT near ground, so a light-load
   start-up begins below the outer window and steps up every cycle. At 5 uA
   the output time constant is about 20 us, so the code outruns VOUT by
   several steps and VOUT rises to 1.43 to 1.49 V (model of the sign-off run, ss_hot and
   ff_cold) before the loop steps back down with its waits, frozen after
   146 to 206 cycles. The light-load hold rows therefore run from PRESET 0
   for up to 1,000 cycles in the model and 400 on transistors, and the
   transistor bench ends once the whole code and VOUT have stood still for 40 cycles.
   A wait below the outer window too would stop the overshoot but make a
   wake-up from 5 uA, where VOUT collapses and stays down, take hundreds of
   cycles.

A clock edge stepped over in the light-load hold
   The light-load hold first kept the hold bench's 200 ns step cap with the
   early end of the other benches, which pauses the transient every cycle.
   At ff_cold and 5 uA one step after a pause ran from 179.0 to 179.16 us,
   across a rising clock edge, and the lower comparator latched ``below``
   with VOUT at 1.268 V, so the run counted one edge with both comparators
   asserted. No other run of that sign-off stepped over an edge. The bench
   now keeps 50 ns like the other benches that pause, and ``measure.py``
   fails any run in which a step of more than 20 ns crosses a rising clock
   edge.

Light-load hold ended with VOUT still moving
   With the code frozen for 40 cycles, VOUT at 5 uA was still settling with
   its time constant of about 20 us, by 14 mV over those cycles, and could
   have crossed a trip point later. The early end now also waits until
   VOUT has stayed within 4 mV for 40 cycles, and a project row holds that
   figure, so the run ends on a VOUT that has settled and not only a code
   that has stopped.

Fine bits of one long strip
   One strip of the summed length for each fine bit has a single pair of
   contact heads, so the bits read 3.3 to 3.5 % strong against the coarse
   unit and a carry into the next coarse unit stepped VOUT the wrong way
   (the array's conductance fell by 0.84 to 0.90 of a fine unit). Each bit
   is now a chain of the coarse unit's own strip, 254 strips in all, and
   the carry adds 0.16 of a fine unit (fine array bench, schematic against
   the schematic unit). The strips add about 0.2 s of expansion to a run.

A resistor-width fault that the hold margin no longer sees
   The planted pass-unit fault (1.41 um strips, four times stronger units)
   failed ``model_hold_margin`` while one coarse unit was the step. With the
   fine array the small step is a 128th of the code and the margin barely
   moves, so the fault now aims at ``fine_ratio_error``, where the fine bits
   read a quarter of their share of the stronger unit.

A schematic cell in a configuration of its own
   The fine array's own configuration of kind analog, with no layout yet,
   ended SIGNOFF FAIL for want of one, although both its rows were met on
   the schematic. Its bench and rows moved into ``signoff/ldo.toml``, whose
   kind holds a cell that is not drawn to its schematic, and where the bench
   compares each bit with the extracted coarse unit.

Four comparators on one divider
   The offset bench searched both comparators in one transient, each on a
   divider of its own. With all four on the drawn divider both inner
   comparators share one VOUT, so their searches take turns (30.3 us of
   transient instead of 16.3 us), and KLU with a 100 ns step cap keep a run
   at 2.6 times its old cost with the same trip points. The model's trip
   deck searches in turn too, from a balance point at each threshold. A
   paired run with and without the outer pair moved the upper mean by
   0.010 mV.

Core wider than the array
   The outer pair sits in the comparators' row beyond the inner pair, which
   widens the core from 363.4 to 578.1 um, past the array's 358.8 um (0.335
   against 0.210 mm2). Stacking the pair elsewhere would need longer tap
   routes beside the 200 kohm taps.

Load change too soon after the release
   In the model's windows narrowed by three sigma, the loop released from
   PRESET 36 at ss_hot and 0.2 mA was still stepping 20 cycles after the
   release, because an outer eighth from the reset crossed the window and
   the fast steps crossed it again. The load-change bench and the model now
   change the load 30 cycles after the release.

