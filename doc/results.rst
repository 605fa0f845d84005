Results
=======

The figures on this page come from three kinds of run, each named where it is
used. The sign-off run is the ``signoff run signoff/ldo.toml`` of the clean
CI run of commit 81b74e4 on 2026-12-21 (``.ci/run`` on a fresh clone with an
empty HOME). The clean CI run of commit 27b8285, the first with the fast step
rule, gave the same figures except the supply step, whose bench then started
in the middle of the window (8 cycles up instead of 9). It simulates the extracted
layouts of the comparator and the divider, with capacitance only, and the
schematics of the pass array and the output cap, with the accumulator RTL in
co-simulation. The crossings and the hold with mismatch are single runs of
their make targets made with the one-unit loop of the signed-off design, and
say so. The model's figures come from the model bench in the same sign-off
run and say so, and the accumulator's from its flow bench, on the routed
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
     - 29, 1.2004 V, 29.6 mV
     - 74, 1.2029 V, 27.9 mV
     - 146, 1.1914 V, 20.7 mV
   * - ss_cold (1.71 V, 0 C)
     - 38, 1.2080 V, 22.8 mV
     - 93, 1.1913 V, 20.5 mV
     - 184, 1.1833 V, 12.6 mV
   * - ss_hot (1.71 V, 70 C)
     - 38, 1.1899 V, 19.2 mV
     - 99, 1.2047 V, 26.1 mV
     - 195, 1.1948 V, 24.1 mV
   * - ff_cold (1.89 V, 0 C)
     - 22, 1.2081 V, 22.6 mV
     - 56, 1.2056 V, 25.1 mV
     - 112, 1.2006 V, 29.8 mV

Every frozen VOUT lies within 1.1833 V and 1.2081 V, inside the band of 1.15
to 1.25 V. With one unit a cycle the loop froze as soon as VOUT entered the
window and rested 1 to 4 mV inside a threshold at 1 mA. The fast steps carry
VOUT into or across the window and the loop ends on single units, so it now
rests 12.6 to 29.8 mV inside the window, where comparator noise is far less
likely to fire a step (see Model below). The model froze at the same code in
every one of these twelve runs.

Approached from PRESET 255 at 1.71 V and 1 mA, the settled code is 174 at tt,
197 at ss_cold, 197 at ss_hot and 154 at ff_cold (there at 1.71 V), against
the limit of 230. With one unit a cycle the loop came down onto the upper
threshold and settled at 186, 202, 209 and 162. With fast steps down it
crosses into the window and ends on single steps, several codes lower, so
the row alone would now judge a milder case. The model therefore also gives
the highest code at which VOUT can rest inside the window at 1.71 V and
1 mA: 185 at tt, 201 at ss_cold, 209 at ss_hot and 161 at ff_cold, and the
project's row ``model_resting_code`` holds it to the same 230.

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
     - 118.8 mV
     - 7 cycles
     - 16 cycles
     - 46 cycles
     - 1.2004 V
   * - ss_cold
     - 100.2 mV
     - 6 cycles
     - 22 cycles
     - 51 cycles
     - 1.2205 V
   * - ss_hot
     - 102.7 mV
     - 7 cycles
     - 22 cycles
     - 51 cycles
     - 1.2029 V
   * - ff_cold
     - 130.0 mV
     - 6 cycles
     - 9 cycles
     - 41 cycles
     - 1.2081 V

With one unit a cycle the recovery took 10 to 20 cycles and the start-up at
1 mA 95 to 174. The droop depends on where VOUT rests before the step, which
the fast steps moved (114.3 to 133.7 mV before). The step bench settles at
0.5 mA from PRESET 80 and steps the load at 35.7 us, and ends once the loop
has been frozen in the band for 21 cycles after the step, or 80 cycles after
it. The start-up bench ramps VIN in 20 us with RST_N low, starts the clock
5 us after the ramp, and releases RST_N at 30 us with PRESET 16. VOUT stays
near 0 V until the release, because the code is held at 0 with one unit on,
and the clamped bench load then draws only that unit's current. A start-up
run ends once the loop has been frozen in the band for 21 cycles, or after
300 cycles. The peak at ss_cold and 0.2 mA (1.2205 V) is the frozen VOUT
itself: above code 31 a fast step is two codes, and the last one, from 37 to
39, landed in the upper half of the window (waveforms of the sign-off run).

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
hold at 0.2 mA at tt is 3.76 uA, unchanged by the fast steps. It contains
both comparators, the divider
(about 1.5 uA) and the leakage of the pass array. The supply bench starts at
PRESET 30, the code that holds 0.2 mA at tt. The same run held its code with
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
the model bench of the sign-off run. The transistor step is that of the
schematic array, and the trip points are those of the extracted comparator
and divider.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - step per code at 0.5 mA, model / transistors
     - 7.843 / 7.843 mV
     - 5.229 / 5.229 mV
     - 5.096 / 5.096 mV
     - 11.773 / 11.773 mV
   * - largest step between the codes either side of 1.2 V, 0.2 to 1 mA
     - 20.6 mV
     - 13.2 mV
     - 13.0 mV
     - 30.8 mV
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
     - 18.2 mV
     - 23.6 mV
     - 25.5 mV
     - 8.1 mV
   * - droop, 0.5 to 0.6 mA
     - 118.8 mV
     - 100.1 mV
     - 102.7 mV
     - 129.9 mV
   * - recovery / start-up at 0.2 and 1 mA, cycles
     - 7 / 16, 46
     - 6 / 21, 50
     - 7 / 22, 51
     - 6 / 9, 41
   * - wake-up / release / VIN up / VIN down, cycles
     - 31 / 31 / 9 / 8
     - 31 / 30 / 9 / 8
     - 31 / 31 / 9 / 8
     - 33 / 34 / 9 / 8
   * - settled code / highest resting code, 1.71 V and 1 mA
     - 174 / 185
     - 197 / 201
     - 197 / 209
     - 154 / 161
   * - slowest 0.2 to 1 mA ramp that leaves the band
     - 172 us
     - 179 us
     - 160 us
     - 194 us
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
     - 121 s
     - 122 s
     - 117 s
     - 121 s

The step of the model and of the transistor array agree to 5e-6 %, far
inside the 15 % of the agreement row, because the schematic array is exactly
256 copies of the simulated unit. The row would catch a wrong unit count, a
miswired array or an error in the model's equations, and no effect of the
array's layout, which is not drawn. With the fast steps the model's loop
froze at the transistors' code in all twelve hold runs and all four
settled-code runs, and it gives the transistors' recovery at every corner,
their start-up cycles within one cycle, their droop within 0.2 mV, and the
load and supply changes of ``make load-change`` within two cycles.

The trip-point sigma now rests on 30 samples. Each preamplifier's balance
point comes from an operating point in every sample (sigma 1.59 and
1.50 mV), and the share of the StrongARM and latch (trip point less balance
point, 0.8 mV) from the transient search of the first eight, taken at its
one-sided 90 % upper bound (up to 1.46 mV). Combined, that is about 10 %
above what the same method gives over the 30 samples of the offset bench of
the signed-off design (1.78 and 1.70 mV against its 1.81 and 1.67 mV at
ff_cold), so the margin is a conservative one. It fell from 14.1 to 8.1 mV
at ff_cold.

The noise figures are estimates. They come from ``.noise`` with the
StrongARM in its reset state, so its own noise during a decision, divided by
the preamplifier's gain of 7 to 9, is left out. Taken with the largest
estimate (243 uV at ss_hot), the chance of a noise-driven step is 2e-5 per
cycle at 1 mV from a trip point and 1e-16 at 2 mV. The hold runs of the table
above now rest at least 12.6 mV inside a nominal threshold, where the chance
is negligible.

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
current while the code holds is 3.76 uA of analog (the supply bench of the
signed-off design) and 0.26 uA of logic at tt, about 4.0 uA in all.

Crossings
---------

``make crossings`` runs each block's shortest bench, and the whole loop's hold
at the hardest load of each crossing, at four corners that the ranges of the
specification allow beyond the four of the sign-off run. The runs below were
made with the one-unit loop of the signed-off design and have not been
repeated with the fast steps. The model bench at the same crossings (``make
model-crossings``, 2026-12-21) ran every loop scenario with the fast steps
and met every row there, with the settled code from PRESET 255 at most 210
(ff_res_high). The figures below
are from one run of that target on 2026-12-21, with the extracted comparator
and divider and the schematic array and output cap. Every block works at every
crossing, and no row is missed.

.. list-table::
   :header-rows: 1

   * - crossing
     - unit with switch
     - upper / lower trip point, nominal
     - decision at 1 mV
     - hold
   * - ss_cold_high_supply (ss, 1.89 V, 0 C, res and cap high)
     - 97.0 kohm
     - +0.20 / -0.19 mV
     - 9.6 ns
     - 1 mA: code 135, 1.1755 V
   * - ff_hot_low_supply (ff, 1.71 V, 70 C, res and cap low)
     - 80.7 kohm
     - +0.18 / -0.20 mV
     - 8.9 ns
     - 0.2 mA: code 32, 1.2175 V
   * - ff_res_high (ff, 1.89 V, 0 C, res and cap high)
     - 103.3 kohm
     - +0.58 / -0.18 mV
     - 6.5 ns
     - 1 mA: code 144, 1.1764 V
   * - ss_res_low (ss, 1.71 V, 70 C, res and cap low)
     - 76.0 kohm
     - +0.18 / -0.13 mV
     - 12.3 ns
     - 0.2 mA: code 30, 1.2155 V

The unit resistance stays inside the 75.7 to 106 kohm that the unit budget
allows. Every hold that a row asks for froze with no code change over the
last 40 cycles and no edge with both comparators asserted. The settled code at 1.71 V and 1 mA from
PRESET 255 is 202 at ss_cold_high_supply and 215 at ff_res_high, where the
weak switch meets the high sheet resistance. That is the highest settled code
met so far, 15 under the limit of 230. The target also ran the same PRESET
255 case at 0.2 mA at the two light crossings, which no row asks for. There
the code was still stepping down at 97 after 200 cycles, because 0.2 mA holds
near code 30.

Hold with mismatch
------------------

``make hold-mismatch`` runs the hold bench with eight fixed-seed mismatch
samples where the code step is largest (ff_cold, 0.2 mA) and where the array
is weakest (ss_hot, 1 mA), from PRESET 128. These runs were made with the
one-unit loop of the signed-off design and have not been repeated with the
fast steps. The figures are from one run of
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

The load_change bench settles the loop from a PRESET a few codes from the
code that holds its first load, changes the load by 0.8 mA in 100 ns at
22.7 us and ends once the loop has been frozen in the band for 21 cycles, or
80 cycles after the change. The supply_step bench holds 0.5 mA, steps VIN
from 1.71 to 1.89 V in 1 us at 22.2 us and back at 62.2 us, whatever the
corner's vdd. The transistor figures below are from one run of ``make
load-change`` on 2026-12-21 at commit 5f56682, except the two supply steps,
which were run again with the same arguments once their PRESET was set one
code above the highest resting code (105 at ss_hot, 81 at ff_cold at 1.71 V),
and the model's from the
model bench of the sign-off run (ff_cold at 1.71 V from one model bench run
with that vdd). Cycles count from the event until the code is frozen with
VOUT in the band.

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
     - 32
     - 31
   * - wake-up, 0.2 to 1 mA
     - ff_cold
     - 0.097 V
     - 33
     - 33
   * - wake-up, 0.2 to 1 mA
     - ff_cold, 1.71 V
     - 0.101 V
     - 32
     - 30
   * - release, 1 to 0.2 mA
     - ss_hot
     - 1.607 V
     - 31
     - 31
   * - release, 1 to 0.2 mA
     - ff_cold
     - 1.750 V
     - 34
     - 34
   * - release, 1 to 0.2 mA
     - ff_cold, 1.71 V
     - 1.608 V
     - 31
     - 31
   * - VIN 1.71 to 1.89 V / back
     - ss_hot
     - 1.405 / 1.019 V
     - 9 / 8
     - 9 / 8
   * - VIN 1.71 to 1.89 V / back
     - ff_cold, 1.71 V
     - 1.403 / 1.036 V
     - 9 / 8
     - 9 / 8

With one unit a cycle the same changes took 87 to 150 cycles (wake-up and
release) and 20 to 30 cycles (supply steps) in the runs of the signed-off
loop. The fast steps shorten how long VOUT stays out of the band, not how far
it goes: a wake-up still collapses VOUT within the first cycle, because the
units that hold 0.2 mA supply only 0.5 to 0.7 mA, and a release still lifts
VOUT toward VIN until the loop has stepped down. The model gives the same
cycle counts within one cycle at every corner, and the model bench judges the
project's rows at all four corners in CI, where the transistor rows run at
ss_hot.

CPU time
--------

The CI of the project should finish in 30 minutes on 8 cores and take at most
200 CPU minutes on the machine that runs it, so that a machine with 2 cores
can still land it. The clean CI run of commit 81b74e4 on 2026-12-21 (8 cores,
empty HOME, every configuration ``SIGNOFF PASS``, nothing else running) took
30.8 minutes and 184.6 CPU minutes (181.9 user and 2.7 system, from the
shell's ``times``). The clean CI run of commit 27b8285 took 34.8 minutes and
180.9 CPU minutes while a two-core job shared the machine for its first 25
minutes. The signed-off design took 215.1 and 218.8 CPU minutes on the same
kind of machine. The table gives each bench's runs in the sign-off run of the
CI of 81b74e4, timed from the deck's start to the end of its log with eight
runs at once, which is close to their CPU time.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - mean per run
     - longest run
     - minutes in all
   * - hold
     - 16
     - 6.2
     - 7.0
     - 98.6
   * - startup
     - 8
     - 2.3
     - 2.9
     - 18.3
   * - step
     - 4
     - 2.0
     - 2.2
     - 8.1
   * - supply
     - 1
     - 2.5
     - 2.5
     - 2.5
   * - load_change
     - 2
     - 3.0
     - 3.1
     - 6.0
   * - supply_step
     - 1
     - 3.3
     - 3.3
     - 3.3
   * - offset
     - 120
     - 0.21
     - 0.30
     - 25.1
   * - model (CPU time from the bench)
     - 4
     - 2.1
     - 2.2
     - 8.5
   * - logic
     - 1
     - 0.3
     - 0.3
     - 0.3

The four planted faults of ``signoff/ldo.toml`` took 308 s of wall time
after the rows (one supply run, the model at four corners and the logic bench
twice), and the comparator and divider configurations, the build and the unit
and logic tests under a minute each. The flow took about 7 CPU minutes in
the work tree (407 CPU s).

The three new transistor runs at ss_hot cost about 9 minutes. They were paid
for by these measured savings: both offset searches in one transient on two
dividers (37.7 to 25.1 minutes over the 120 runs), start-up runs at 1 mA
that now settle in 41 to 51 cycles instead of 95 to 174 (34.5 to 18.3
minutes for the eight start-up runs), the step bench's earlier step and
early end (16.9 to 8.1 minutes for its four runs), and early ends that check
the measure's own condition every cycle. Making the logic's output levels follow VIN cost
about 4 % of every whole-circuit run (an XSPICE multiplier per line), and
reading the clock against a fixed threshold saved the 4.5 % that a
differential clock input cost. The model bench grew from 1.4 to 2.1 CPU
minutes a corner with the 30-sample trip points, the event scenarios and the
pass unit at three supplies, and the planted fault that it catches runs it
at four corners again.
