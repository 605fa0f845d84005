Results
=======

The figures on this page come from three kinds of run, each named where it is
used. The sign-off run is the ``signoff run`` of each configuration in the
clean CI run of commit aa409b4 on 2026-12-21 (``.ci/run`` on a fresh clone
with an empty HOME). It simulates the extracted layouts of the comparator,
the divider, the pass unit (in all 256 places of the array) and the output
cap, with capacitance only, joined by the analog top with its routes'
extracted capacitance, and the accumulator RTL in co-simulation. The pass
unit was re-sized before it was drawn (80.8 kohm at tt with its switch,
where the signed-off design had 89.3 kohm), so every whole-circuit figure
moved. Runs of make targets name their date and say which design they
simulated. The model's figures come from the model bench in the same
sign-off run, and the accumulator's from its flow bench, on the routed
layout.

Hold
----

The hold bench resets the accumulator with PRESET 128, releases it and runs
200 cycles at a constant load. The table gives the frozen code, VOUT and the
resting distance to the nearer nominal threshold (1.1707 V or 1.2308 V) over
the last 40 cycles, from the sign-off run. The code did not change there in
any run, no falling edge saw both comparators asserted, and the ripple is the
simulator's own noise (under 1 uV), because a frozen code leaves nothing to
move VOUT.

.. list-table::
   :header-rows: 1

   * - corner
     - 0.2 mA
     - 0.5 mA
     - 1 mA
   * - tt (1.80 V, 27 C)
     - 26, 1.1969 V, 26.2 mV
     - 66, 1.1949 V, 24.2 mV
     - 128, 1.1722 V, 1.5 mV
   * - ss_cold (1.71 V, 0 C)
     - 34, 1.2035 V, 27.2 mV
     - 88, 1.2139 V, 16.9 mV
     - 174, 1.2058 V, 24.9 mV
   * - ss_hot (1.71 V, 70 C)
     - 34, 1.1854 V, 14.6 mV
     - 88, 1.1960 V, 25.3 mV
     - 174, 1.1876 V, 16.9 mV
   * - ff_cold (1.89 V, 0 C)
     - 19, 1.1803 V, 9.6 mV
     - 50, 1.1976 V, 26.9 mV
     - 105, 1.2246 V, 6.1 mV

Every frozen VOUT lies within 1.1722 V and 1.2246 V, inside the band of 1.15
to 1.25 V. The fast steps carry VOUT into or across the window and the loop
ends on single units, so it mostly rests well inside the window. At tt and
1 mA PRESET 128 itself already lies inside the window, so the code never
moves and VOUT rests 1.5 mV above the nominal lower threshold, 3.4 mV above
that corner's mean lower trip point in the model, where the model's chance of
a noise-driven step is below 1e-39 per cycle (see Model below). The model
froze at the same code in every one of these twelve runs.

Approached from PRESET 255 at 1.71 V and 1 mA, the settled code is 164 at tt,
174 at ss_cold, 185 at ss_hot and 145 at ff_cold (there at 1.71 V), against
the limit of 230. With fast steps down the loop crosses into the window and
ends on single steps, several codes under the highest code that can rest
there, so the row alone would judge a milder case. The model therefore also
gives the highest code at which VOUT can rest inside the window at 1.71 V and
1 mA: 168 at tt, 182 at ss_cold, 189 at ss_hot and 146 at ff_cold, and the
project's row ``model_resting_code`` holds it to the same 230. With the
schematic array and its 89.3 kohm unit (CI of 81b74e4) the loop settled at
174, 197, 197 and 154 and could rest at up to 209 (ss_hot). On the kit's discrete resistor models the unit
would read 16 % higher at ss_hot, which scales the highest resting code
there to about 220.

Load step and start-up
----------------------

From the sign-off run:

.. list-table::
   :header-rows: 1

   * - corner
     - droop, 0.5 to 0.6 mA
     - recovery
     - start-up at 0.2 mA
     - start-up at 1 mA
     - start-up peak
   * - tt
     - 114.8 mV
     - 6 cycles
     - 13 cycles
     - 45 cycles
     - 1.2088 V
   * - ss_cold
     - 101.2 mV
     - 6 cycles
     - 20 cycles
     - 49 cycles
     - 1.2175 V
   * - ss_hot
     - 103.5 mV
     - 7 cycles
     - 20 cycles
     - 49 cycles
     - 1.1999 V
   * - ff_cold
     - 131.0 mV
     - 6 cycles
     - 7 cycles
     - 40 cycles
     - 1.2139 V

With the schematic array (CI of 81b74e4) the loop took 6 or 7 cycles to
recover, 9 to 22 cycles to start at 0.2 mA and 41 to 51 at 1 mA, with the
droop at 100.2 to 130.0 mV. The droop depends on where VOUT rests before the
step, not on the unit's resistance, because the array's output resistance
is (VIN - VOUT)/I whatever the unit. The step bench settles at 0.5 mA from
PRESET 80 and steps the load at 35.7 us, and ends once the loop has been
frozen in the band for 21 cycles after the step, or 80 cycles after it. The
start-up bench ramps VIN in 20 us with RST_N low, starts the clock 5 us
after the ramp, and releases RST_N at 30 us with PRESET 16. VOUT stays near
0 V until the release, because the code is held at 0 with one unit on, and
the clamped bench load then draws only that unit's current. A start-up run
ends once the loop has been frozen in the band for 21 cycles, or after 300
cycles. The peak at ss_cold and 0.2 mA (1.2175 V) is the frozen VOUT itself,
at code 35, in the upper half of the window (waveforms of the run of the
whole ``signoff/ldo.toml`` at commit f6f56dc, whose start-ups gave the same
figures).

Comparators, divider and supply current
---------------------------------------

The offset bench finds each comparator's trip point by bisection, each
comparator on an extracted divider of its own and both on the bench's VREF
source, in 30 mismatch samples at each corner of the sign-off run. Trip
points are referred to the comparator input (the tap), so the divider's
mismatch is included.

.. list-table::
   :header-rows: 1

   * - corner
     - upper mean
     - upper sigma
     - lower mean
     - lower sigma
   * - tt
     - 0.57 mV
     - 1.42 mV
     - -0.34 mV
     - 1.42 mV
   * - ss_cold
     - 0.64 mV
     - 1.50 mV
     - -0.46 mV
     - 1.57 mV
   * - ss_hot
     - 0.56 mV
     - 1.40 mV
     - -0.25 mV
     - 1.43 mV
   * - ff_cold
     - 0.63 mV
     - 1.41 mV
     - -0.39 mV
     - 1.38 mV

The bisection takes seven steps and leaves a bracket of 0.3 mV at the tap,
so the trip points fall on a grid of 0.3 mV. Both searches now run at once,
each comparator on a divider of its own, where the signed-off bench searched
one after the other on one divider. The extra divider instance changes which
mismatch draws each seed gives, and the sigmas moved from 1.67 to 1.94 mV to
1.38 to 1.57 mV. Thirty samples give a sigma to about 13 % (one standard
error), so part of that move is the draw. The model's estimate from 30
balance points and the latch's share at its 90 % bound is 1.78 to 2.16 mV
(Model below), and its hold margin rests on that.

On the schematic, in the run of 2026-12-20 with the first divider, the worst
sigma was 1.55 mV. The extracted comparator is slower to regenerate, and its
kick erodes part of the preamplifier's output difference, which probably
costs some of the offset division that the preamplifier gives.

The comparator's own configuration (``signoff/ldo_comparator.toml``) measures
the decision time at 1 mV overdrive on the extracted cell: 9.4 ns at tt,
14.2 ns at ss_cold, 12.4 ns at ss_hot and 6.8 ns at ff_cold, against the
project's limit of 20 ns. The divider's configuration holds both thresholds at
1.23077 V and 1.17073 V at every corner, with 0.36 and 0.34 mV sigma at VOUT
from 30 samples at tt. Both cells show no DRC error in KLayout or Magic and
match their schematics in LVS.

The supply current less the load current over the last 40 of 60 cycles of a
hold at 0.2 mA at tt is 3.73 uA (3.76 uA with the schematic array). It contains
both comparators, the divider
(about 1.5 uA) and the leakage of the pass array. The supply bench starts at
PRESET 30, a few codes above the 26 that holds 0.2 mA at tt with the
re-sized unit. The same run held its code with
VOUT inside the band over those cycles, with no edge that saw both
comparators asserted, as the project rows ``supply_regulating`` and
``supply_both_asserted`` require.

The accumulator's Icarus benches report no failure in 18,202 checked edges
(1,760 of them fast steps) and no unknown output after reset, and no clock
edge reached the code and thermometer registers in 8,479 edges with the code
holding. The run of decisions is checked against the bench's own reference
model on every edge, and its clock gate may open only when the run or its
direction changes.

Drawn blocks
------------

Every analog block is drawn and has its own sign-off configuration, which
the sign-off run checks with zero DRC errors in KLayout and Magic, an LVS
match, and one row on that block alone at every corner, on its extracted
layout. Figures from the same clean CI run:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - pass unit with its switch into 1.2 V (row: 62 to 110 kohm)
     - 80.80 kohm
     - 88.02 kohm
     - 91.21 kohm
     - 70.35 kohm
   * - the same, read through the array with 100 units on at 0.5 mA
     - 80.80 kohm
     - 88.02 kohm
     - 91.21 kohm
     - 70.34 kohm
   * - output cap at 1 MHz (row: 170 to 235 pF)
     - 202.6 pF
     - 227.0 pF
     - 227.0 pF
     - 179.4 pF
   * - analog core, wrong window decisions of six at VOUT 1.16 and 1.24 V
     - 0
     - 0
     - 0
     - 0

The unit's window is set by the loop: under 62 kohm one code step at
ff_cold, 1.89 V and 0.2 mA would no longer fit inside the window with three
sigma of offset, and over 110 kohm the highest code that rests in the window
at ss_hot, 1.71 V and 1 mA would pass 230. The extracted unit reads exactly
its schematic, because its 5.0 fF of wiring does not carry DC. The array's
straps add under 0.01 %. The extracted cap reads 1.3 % over its schematic
(200.0 pF at tt), from 2.4 pF of metal4 over the plates.

On the kit's discrete resistor models, which sign-off does not load, the unit
reads 89.07 kohm at tt, 102.34 kohm at ss_cold, 105.84 kohm at ss_hot and
74.02 kohm at ff_cold (``make unit-models``, 2026-12-21). Scaled by the
ratio of the two resistances at ss_hot, the highest code that rests in the
window at 1.71 V and 1 mA would be about 220 there, against 189 in
sign-off. This is a hand estimate from the model's figure, not a run.

The core's routes, from ``signoff extract signoff/ldo_analog.toml`` at commit
5ae2aaf, each the net's total in the flat extraction less what its blocks'
own extractions hold: tap_upper 7.41 fF, tap_lower 7.26 fF, vref 18.88 fF,
clk 4.22 fF, above 2.03 fF and below 1.88 fF. The benches simulate them to
VSS in ``netlist/ldo_analog_routed.spice``; clk's 1.3 fF to each of above
and below is lumped to VSS there.

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - area
     - wiring (extracted)
   * - pass unit
     - 1.4 x 90.4 um
     - 159 um2 with its well overhang, 127 um2 in the row
     - 5.0 fF
   * - pass array
     - 358.8 x 91.7 um
     - 32,888 um2
     - 1,187 fF
   * - output cap
     - 338.4 x 356.6 um
     - 120,673 um2
     - 4,266 fF
   * - analog core
     - 363.4 x 578.2 um
     - 210,107 um2
     - 4,961 fF

Model
-----

The model bench simulates, at each corner, one pass unit's current against
VOUT at 1.71, 1.80 and 1.89 V, the divider's ratios, the comparator pair's
preamplifier balance points in 30 seeded mismatch samples and the transient
trip points of the first eight, the comparators' noise and preamplifier
response with ``.noise`` and ``.ac``, and the pass array itself at the two
codes either side of 1.2 V at 0.5 mA. The model then runs the loop cycle by
cycle with the half-cycle lag and the same step rule as the RTL, in
scenarios that mirror the whole-circuit benches. All figures below are from
the model bench of the sign-off run. The pass unit and the array of the
model bench are built from the extracted unit, and the trip points are those
of the extracted comparator and divider.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - step per code at 0.5 mA, model / transistors
     - 8.625 / 8.625 mV
     - 5.759 / 5.759 mV
     - 5.578 / 5.578 mV
     - 13.286 / 13.286 mV
   * - largest step between the codes either side of 1.2 V, 0.2 to 1 mA
     - 21.5 mV
     - 14.9 mV
     - 14.5 mV
     - 33.6 mV
   * - trip point mean at the tap, upper / lower
     - -0.09 / -0.98 mV
     - -0.18 / -1.06 mV
     - -0.19 / -0.90 mV
     - -0.04 / -0.95 mV
   * - trip point sigma at the tap, upper / lower (30 balance points, latch
       share at its 90 % bound from 8 searches)
     - 2.02 / 1.80 mV
     - 2.16 / 2.00 mV
     - 2.04 / 1.78 mV
     - 2.00 / 1.80 mV
   * - hold margin (window less 3 sigma of each trip point and the step)
     - 17.3 mV
     - 21.9 mV
     - 23.9 mV
     - 5.3 mV
   * - droop, 0.5 to 0.6 mA
     - 114.7 mV
     - 102.2 mV
     - 99.2 mV
     - 130.9 mV
   * - recovery / start-up at 0.2 and 1 mA, cycles
     - 6 / 13, 45
     - 7 / 20, 49
     - 6 / 20, 49
     - 6 / 7, 40
   * - wake-up / release / VIN up / VIN down, cycles
     - 32 / 33 / 9 / 8
     - 31 / 31 / 9 / 8
     - 31 / 31 / 9 / 8
     - 35 / 35 / 9 / 8
   * - settled code / highest resting code, 1.71 V and 1 mA
     - 164 / 168
     - 174 / 182
     - 185 / 189
     - 145 / 146
   * - slowest 0.2 to 1 mA ramp that leaves the band
     - 175 us
     - 151 us
     - 161 us
     - 200 us
   * - preamplifier gain, pole
     - 8.6, 133 ns
     - 6.9, 151 ns
     - 8.6, 157 ns
     - 9.1, 110 ns
   * - noise at VOUT, upper / lower (estimate from .noise)
     - 227 / 217 uV
     - 231 / 221 uV
     - 243 / 233 uV
     - 213 / 204 uV
   * - chance of a noise-driven step per cycle at 1 mV / 3 mV
     - 5.1e-6 / 3e-40
     - 7.4e-6 / 7e-39
     - 2.0e-5 / 3e-35
     - 1.3e-6 / 2e-45
   * - CPU time of the model bench
     - 74 s
     - 70 s
     - 72 s
     - 72 s

The step of the model and of the transistor array agree to 2e-5 %, far
inside the 15 % of the agreement row, because the array of the model bench is
exactly 256 copies of the extracted unit that the model also simulates. The
row would catch a wrong unit count, a miswired array or an error in the
model's equations. The drawn array's own straps, which that array leaves
out, add under 0.01 % (the array's configuration, above). The model's loop
froze at the transistors' code in all twelve hold runs and all four
settled-code runs, and gives their start-up cycles exactly, their recovery
within one cycle, their droop within 4.3 mV (ss_hot; within 1 mV elsewhere), and the in-range load and supply changes at ss_hot within one cycle.

The trip-point sigma now rests on 30 samples. Each preamplifier's balance
point comes from an operating point in every sample (sigma 1.59 and
1.50 mV), and the share of the StrongARM and latch (trip point less balance
point, 0.8 mV) from the transient search of the first eight, taken at its
one-sided 90 % upper bound (up to 1.46 mV). Combined, that is about 10 %
above what the same method gives over the 30 samples of the offset bench of
the signed-off design (1.78 and 1.70 mV against its 1.81 and 1.67 mV at
ff_cold), so the margin is a conservative one. It fell from 14.1 to 8.1 mV
at ff_cold with the 30 samples, and to 5.3 mV with the re-sized unit, whose
lower resistance at ff_cold makes one code 8 % larger there.

The noise figures are estimates. They come from ``.noise`` with the
StrongARM in its reset state, so its own noise during a decision, divided by
the preamplifier's gain of 7 to 9, is left out. Taken with the largest
estimate (243 uV at ss_hot), the chance of a noise-driven step is 2e-5 per
cycle at 1 mV from a trip point and 1e-16 at 2 mV. The hold runs of the table
above rest at least 3 mV inside their corner's mean trip point, where the
chance is below 1e-35 per cycle.

Accumulator flow
----------------

The flow bench takes the accumulator through the stock OpenROAD flow on
sky130hd at 1 MHz, routed, and times the routed layout one corner at a time.
The kit's Liberty has no 1.71 V or 70 C view, so setup is timed at
ss_100C_1v60 and hold at ff_n40C_1v95, which enclose the supply and
temperature range, each with a 5 % early and late derate. Figures from the
sign-off run:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - setup slack, ss_100C_1v60, 5 % derate
     - 16.6 ns
   * - hold slack, ff_n40C_1v95, 5 % derate
     - 0.123 ns
   * - detailed router violations
     - 0
   * - own current at tt, code holding (both clock gates closed)
     - 0.26 uA
   * - own current at tt, one-unit step every cycle
     - 12.0 uA
   * - own current at tt, fast step of 15 lines every cycle
     - 12.8 uA
   * - leakage at tt
     - 3.2 nA

The worst setup path is the 20 ns input bound on RST_N. The fast step added
64 cells (816 in all) and its own clock gate for the run of decisions. With
the run on the free clock a hold drew 0.31 uA. The largest step that an edge
can make is 15 lines, because a step of 16 needs code 255. The IP's own
current while the code holds is 3.73 uA of analog (the supply bench of the
sign-off run) and 0.26 uA of logic at tt, about 4.0 uA in all.

Crossings
---------

``make crossings`` runs each block's shortest bench, and the whole loop's hold
at the hardest load of each crossing, at four corners that the ranges of the
specification allow beyond the four of the sign-off run. The figures below
are from one run of that target on 2026-12-21 at commit aa409b4, with every
block extracted and the fast steps. Every block works at every crossing, and
no row is missed. The model bench at the same crossings (``make
model-crossings``, the same day and commit) ran every loop scenario and met
every row there, with a hold margin of at least 11.8 mV and the highest
resting code at 1.71 V and 1 mA 194 (ff_res_high).

.. list-table::
   :header-rows: 1

   * - crossing
     - unit with switch
     - upper / lower trip point, nominal
     - decision at 1 mV
     - hold
   * - ss_cold_high_supply (ss, 1.89 V, 0 C, res and cap high)
     - 87.8 kohm
     - +0.08 / -0.23 mV
     - 9.6 ns
     - 1 mA: code 128, 1.2081 V
   * - ff_hot_low_supply (ff, 1.71 V, 70 C, res and cap low)
     - 73.1 kohm
     - +0.07 / -0.24 mV
     - 8.9 ns
     - 0.2 mA: code 29, 1.2195 V
   * - ff_res_high (ff, 1.89 V, 0 C, res and cap high)
     - 93.4 kohm
     - +0.69 / -0.23 mV
     - 6.5 ns
     - 1 mA: code 130, 1.1753 V
   * - ss_res_low (ss, 1.71 V, 70 C, res and cap low)
     - 68.8 kohm
     - +0.06 / -0.25 mV
     - 12.3 ns
     - 0.2 mA: code 27, 1.2140 V

The unit resistance stays inside the 62 to 110 kohm of the unit's row. Every
hold that a row asks for froze with no code change over the last 40 cycles
and no edge with both comparators asserted. The settled code at 1.71 V and
1 mA from PRESET 255 is 174 at ss_cold_high_supply and 185 at ff_res_high,
where the weak switch meets the high sheet resistance (215 there with the
89.3 kohm unit of the signed-off design). The target also ran the same
PRESET 255 case at 0.2 mA at the two light crossings, which no row asks for,
and the fast steps took the code from 255 to 29 and 26 within the 200
cycles. At ff_res_high and 1 mA from PRESET 128 VOUT rests 4.6 mV above
the nominal lower threshold.

Hold with mismatch
------------------

``make hold-mismatch`` runs the hold bench with eight fixed-seed mismatch
samples where the code step is largest (ff_cold, 0.2 mA) and where the array
is weakest (ss_hot, 1 mA), from PRESET 128. These runs were made with the
one-unit loop of the signed-off design, its schematic array and 89.3 kohm
unit, and have not been repeated with the fast steps or the drawn blocks. The figures are from one run of
that target on 2026-12-21, with the extracted comparator and divider. Every
sample froze inside the band with no edge with both comparators asserted.

.. list-table::
   :header-rows: 1

   * - sample
     - ff_cold, 0.2 mA
     - ss_hot, 1 mA
   * - 1
     - 22, 1.2082 V
     - 189, 1.1786 V
   * - 2
     - 22, 1.2088 V
     - 185, 1.1674 V
   * - 3
     - 22, 1.2081 V
     - 187, 1.1731 V
   * - 4
     - 21, 1.1769 V
     - 187, 1.1729 V
   * - 5
     - 22, 1.2077 V
     - 187, 1.1729 V
   * - 6
     - 22, 1.2084 V
     - 186, 1.1701 V
   * - 7
     - 22, 1.2078 V
     - 188, 1.1758 V
   * - 8
     - 22, 1.2084 V
     - 186, 1.1700 V

At ss_hot three samples froze under the nominal lower threshold of 1.1707 V
(lowest 1.1674 V, sample 2), where that sample's lower comparator trips. The
lowest VOUT is still 17 mV inside the band.

In-range load and supply changes
--------------------------------

The load_change bench settles the loop from a PRESET a few codes outside the
codes that hold its first load inside the window, changes the load by 0.8 mA
in 100 ns at 22.7 us and ends once the loop has been frozen in the band for
21 cycles, or 80 cycles after the change. The supply_step bench holds
0.5 mA from one code above the highest code that rests in the window at
1.71 V (95 at ss_hot, 73 at ff_cold), steps VIN from 1.71 to 1.89 V in 1 us
at 22.2 us and back at 62.2 us, whatever the corner's vdd. The transistor
figures below are from one run of ``make load-change`` on 2026-12-21 at
commit aa409b4, with every block extracted, and the model's from the model
bench of the sign-off run (ff_cold at 1.71 V from one model bench run with
that vdd, at the same commit). Cycles count from the event until the code is
frozen with VOUT in the band.

.. list-table::
   :header-rows: 1

   * - event
     - corner
     - VOUT reached
     - cycles, transistors
     - cycles, model
   * - wake-up, 0.2 to 1 mA
     - ss_hot
     - 0.106 V
     - 31
     - 31
   * - wake-up, 0.2 to 1 mA
     - ff_cold
     - 0.098 V
     - 34
     - 35
   * - wake-up, 0.2 to 1 mA
     - ff_cold, 1.71 V
     - 0.105 V
     - 33
     - 31
   * - release, 1 to 0.2 mA
     - ss_hot
     - 1.607 V
     - 31
     - 31
   * - release, 1 to 0.2 mA
     - ff_cold
     - 1.749 V
     - 35
     - 35
   * - release, 1 to 0.2 mA
     - ff_cold, 1.71 V
     - 1.608 V
     - 31
     - 31
   * - VIN 1.71 to 1.89 V / back
     - ss_hot
     - 1.404 / 1.028 V
     - 9 / 8
     - 9 / 8
   * - VIN 1.71 to 1.89 V / back
     - ff_cold, 1.71 V
     - 1.400 / 1.030 V
     - 9 / 8
     - 9 / 8

The PRESETs of these runs were set again for the re-sized unit, from the
model's codes that rest inside the window (33 to 37 at 0.2 mA and 168 to
189 at 1 mA on ss_hot), and the transistor runs rested at the codes that the
model predicts before each event (94 before the supply step at ss_hot). With
the schematic array and its 89.3 kohm unit the same changes took 31 to 34
cycles and the supply steps 9 and 8. With one unit a cycle they took 87 to
150 cycles (wake-up and release) and 20 to 30 cycles (supply steps) in the
runs of the signed-off loop. The fast steps shorten how long VOUT stays out
of the band, not how far it goes: a wake-up still collapses VOUT within the
first cycle, because the units that hold 0.2 mA supply only 0.5 to 0.7 mA,
and a release still lifts VOUT toward VIN until the loop has stepped down.
The model gives the same cycle counts within two cycles at every corner, and
the model bench judges the project's rows at all four corners in CI, where
the transistor rows run at ss_hot.

CPU time
--------

The CI of the project should finish in 30 minutes on 8 cores and take at most
200 CPU minutes on the machine that runs it, so that a machine with 2 cores
can still land it. Five clean CI runs were made on one 8-core machine on
2026-12-21, each with an empty HOME, every configuration ``SIGNOFF PASS`` and
nothing else running, and timed by the shell's ``times``:

.. list-table::
   :header-rows: 1

   * - commit
     - design
     - wall time
     - CPU time
   * - b8808b3
     - fast acquisition, schematic pass array and output cap
     - 18.6 min
     - 124.2 min
   * - 1ed2cfa
     - every block drawn, with the earlier load-change PRESETs
     - 21.6 min
     - 129.2 min
   * - aa409b4
     - every block drawn (the sign-off run of this page)
     - 18.4 min
     - 114.3 min
   * - 3903dca
     - the same, with the datasheet's own supply-step PRESETs and shared
       painting procedures in the layout scripts
     - 23.1 min
     - 141.9 min
   * - 188e4a9
     - the same, with comments mended
     - 19.8 min
     - 116.6 min

The runs of aa409b4 and 3903dca simulate the same circuits with the same
figures, and every bench of the later run, the untouched offset bench among
them, took about 20 % longer, so clean runs on this machine differ by that
much. The same commit b8808b3 took 184.6 CPU minutes and 30.8 minutes of wall
time (as 81b74e4, the docs aside) on the machine of the earlier CI figures,
1.49 times as long. Scaled by that ratio, the drawn design would take about
170 to 211 CPU minutes and 27 to 34 minutes there, so the budget holds on
this machine and may not hold on the slower one, which keeps ``ci_time`` on
the open list. The table gives each bench's runs in the sign-off run of
the CI of aa409b4, timed from the deck's start to the end of its log with
eight runs at once, which is close to their CPU time (minutes):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - mean per run
     - longest run
     - minutes in all
   * - hold
     - 16
     - 3.86
     - 5.15
     - 61.8
   * - startup
     - 8
     - 1.40
     - 1.98
     - 11.2
   * - step
     - 4
     - 1.41
     - 1.58
     - 5.6
   * - supply
     - 1
     - 1.60
     - 1.60
     - 1.6
   * - load_change
     - 2
     - 1.75
     - 1.85
     - 3.5
   * - supply_step
     - 1
     - 1.72
     - 1.72
     - 1.7
   * - offset
     - 120
     - 0.08
     - 0.11
     - 9.4
   * - model
     - 4
     - 1.25
     - 1.29
     - 5.0
   * - logic
     - 1
     - 0.15
     - 0.15
     - 0.2

The four planted faults of ``signoff/ldo.toml`` took 126 s of wall time
after the rows, and the flow about 2.7 minutes of wall time. The drawn
blocks' own configurations took, in user and system CPU time in the work
tree at commit 1ed2cfa: the pass unit 14 s, the output cap 26 s, the pass
array 60 s, the analog core 250 s (of which its four window runs take about
45 s each, most of it the expansion of the kit's transistor models), the
comparator 23 s and the divider 33 s.

Drawing the blocks made every whole-circuit run dearer. The extracted unit
adds 2,560 coupling capacitors to the array, about 5 to 14 % of a hold run
in side-by-side runs, and the core's own configuration adds about 4 CPU
minutes. Two measured savings pay for it. The hold bench caps its time step
at 200 ns instead of 50 ns between clock edges, which takes 20 % of the time
points out of a hold run with the same code and VOUT in the five runs
compared (ss_hot at 1.71 V and 1 mA from PRESET 255: 10,868 points against
8,737), and the hold runs took 61.8 minutes against the 71.2 minutes of the
schematic design's runs in the CI of b8808b3. KLU's relative pivot threshold
of 0.1, which the extracted unit needs, made a schematic hold run about 4 %
faster as well. Kept from before: KLU, trtol 7, device bypass, start-up runs
that end once settled, seven offset bisection steps, both offset searches in
one transient, early ends at the measure's own condition, and a flow that
stops at the route stage. Each whole-circuit run still spends about 20 to
25 s expanding the kit's transistor subcircuits (about 25 ms for each of
its 850 MOSFETs, whose model bins are expanded per instance) before its
analysis starts.
