Results
=======

The figures on this page come from three kinds of run, each named where it is
used. The sign-off run is the ``signoff run signoff/ldo.toml`` of the clean
CI run of commit 3273cda on 2026-12-21 (``.ci/run`` on a fresh clone with an
empty HOME). The hold, step and start-up figures are the same as in the three
clean CI runs before it, whose offset search took nine steps. It
simulates the extracted layouts of the comparator and the divider, with
capacitance only, and the schematics of the pass array and the output cap,
with the accumulator RTL in co-simulation. The crossings and the hold with
mismatch are single runs of their make targets, with the same netlists, made
before the accumulator's clock gate was added. The gate left every
whole-circuit figure of the sign-off run unchanged. The
model's figures come from the model bench in the same sign-off run and say so,
and the accumulator's from its flow bench, on the routed layout.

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
     - 77, 1.2258 V, 5.0 mV
     - 142, 1.1744 V, 3.7 mV
   * - ss_cold (1.71 V, 0 C)
     - 39, 1.2205 V, 10.3 mV
     - 100, 1.2272 V, 3.6 mV
     - 180, 1.1717 V, 1.0 mV
   * - ss_hot (1.71 V, 70 C)
     - 40, 1.2152 V, 15.5 mV
     - 104, 1.2287 V, 2.0 mV
     - 187, 1.1729 V, 2.2 mV
   * - ff_cold (1.89 V, 0 C)
     - 22, 1.2081 V, 22.6 mV
     - 57, 1.2174 V, 13.4 mV
     - 117, 1.2297 V, 1.1 mV

Every frozen VOUT lies within 1.1717 V and 1.2297 V, inside the band of 1.15
to 1.25 V. The loop freezes as soon as VOUT enters the window, so at 1 mA it
rests 1 to 4 mV inside a threshold. The model turns such resting distances
into the probability that comparator noise fires a step (see Model below).

Approached from PRESET 255 at 1.71 V and 1 mA, the settled code is 186 at tt,
202 at ss_cold, 209 at ss_hot and 162 at ff_cold (there at 1.71 V), against
the limit of 230. These runs rest closest to a trip point. At tt and ff_cold
VOUT froze 0.12 and 0.15 mV above the nominal upper threshold, just under the
extracted upper comparator's own trip point (+0.19 mV at the tap in a nominal
offset run at tt, about +0.4 mV at VOUT).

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
     - 114.3 mV
     - 10 cycles
     - 16 cycles
     - 129 cycles
     - 1.2004 V
   * - ss_cold
     - 102.0 mV
     - 19 cycles
     - 24 cycles
     - 167 cycles
     - 1.1948 V
   * - ss_hot
     - 102.3 mV
     - 20 cycles
     - 25 cycles
     - 174 cycles
     - 1.1899 V
   * - ff_cold
     - 133.7 mV
     - 10 cycles
     - 9 cycles
     - 95 cycles
     - 1.2081 V

The step bench settles at 0.5 mA from PRESET 80 and steps the load at 40.7 us
(60.7 us in the earlier CI runs, with the same figures).
The start-up bench ramps VIN in 20 us with RST_N low, starts the clock 5 us
after the ramp, and releases RST_N at 30 us with PRESET 16. VOUT stays near
0 V until the release, because the code is held at 0 with one unit on, and the
clamped bench load then draws only that unit's current. A start-up run ends
once the code has held for 25 cycles with both comparators reading hold and
VOUT in the band, or after 300 cycles.

Comparators, divider and supply current
---------------------------------------

The offset bench finds each comparator's trip point by bisection, on the
extracted divider and the bench's VREF source, in 30 mismatch samples at each
corner of the sign-off run. Trip points are referred to the comparator input
(the tap), so the divider's mismatch is included.

.. list-table::
   :header-rows: 1

   * - corner
     - upper mean
     - upper sigma
     - lower mean
     - lower sigma
   * - tt
     - 0.04 mV
     - 1.80 mV
     - -0.67 mV
     - 1.68 mV
   * - ss_cold
     - 0.09 mV
     - 1.94 mV
     - -0.80 mV
     - 1.78 mV
   * - ss_hot
     - -0.05 mV
     - 1.78 mV
     - -0.63 mV
     - 1.70 mV
   * - ff_cold
     - 0.03 mV
     - 1.81 mV
     - -0.74 mV
     - 1.67 mV

The bisection takes seven steps and leaves a bracket of 0.3 mV at the tap.
The earlier CI runs of 2026-12-21 took nine steps (76 uV) and gave a worst
sigma of 1.93 mV upper and 1.79 mV lower, both at ss_cold.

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
hold at 0.2 mA at tt is 3.76 uA. It contains both comparators, the divider
(about 1.5 uA) and the leakage of the pass array. The supply bench starts at
PRESET 30, the code that holds 0.2 mA at tt. The same run held its code with
VOUT inside the band over those cycles, with no edge that saw both
comparators asserted, as the project rows ``supply_regulating`` and
``supply_both_asserted`` require.

The accumulator's Icarus benches report no failure in 12,095 checked edges and
no unknown output after reset, and no clock edge reached the code and
thermometer registers in 4,448 edges with the code holding.

Model
-----

The model bench simulates, at each corner, one pass unit's current against
VOUT, the divider's ratios, the comparator pair on the divider in five seeded
mismatch runs, the comparators' noise and preamplifier response with
``.noise`` and ``.ac``, and the pass array itself at the two codes either side
of 1.2 V at 0.5 mA. The model then runs the loop cycle by cycle with the
half-cycle lag. All figures below are from the model bench of the sign-off
run. The transistor step is that of the schematic array, and the trip points
are those of the extracted comparator and divider.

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
   * - trip point mean at the tap, upper / lower (5 seeds)
     - +0.65 / -0.42 mV
     - +0.66 / -0.59 mV
     - +0.55 / -0.34 mV
     - +0.73 / -0.45 mV
   * - trip point sigma at the tap, upper / lower (5 seeds)
     - 1.53 / 1.40 mV
     - 1.53 / 1.62 mV
     - 1.42 / 1.45 mV
     - 1.52 / 1.38 mV
   * - hold margin (window less 3 sigma of each trip point and the step)
     - 24.0 mV
     - 30.5 mV
     - 31.7 mV
     - 14.1 mV
   * - droop, 0.5 to 0.6 mA
     - 114.2 mV
     - 102.0 mV
     - 102.2 mV
     - 133.7 mV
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

The step of the model and of the transistor array agree to 5e-6 %, far
inside the 15 % of the agreement row, because the schematic array is exactly
256 copies of the simulated unit. The row would catch a wrong unit count, a
miswired array or an error in the model's equations, and no effect of the
array's layout, which is not drawn. The model's loop reproduces every hold
code of the table above at every corner, the droop within 0.1 mV, the
recovery and start-up cycle counts, and the load-change cycle counts of
``make load-change``. Five seeds give the trip-point mean to about 0.7 mV and
the sigma to about 30 %. Against the offset bench's 30 samples (1.67 to
1.94 mV) the model's sigma is low by about a sixth, which raises the hold
margin by about 2 mV at VOUT on each side. Taken with the offset bench's mean
and sigma at ff_cold, the worst margin is about 10 mV instead of 14.1 mV, and
still positive.

The noise figures are estimates. They come from ``.noise`` with the
StrongARM in its reset state, so its own noise during a decision, divided by
the preamplifier's gain of 7 to 9, is left out. Taken with the largest
estimate (243 uV at ss_hot), the chance of a noise-driven step is 2e-5 per
cycle at 1 mV from a trip point and 1e-16 at 2 mV. The hold runs of the table
above rest at least 1.0 mV inside a nominal threshold, and the model's own
holds at least 2.0 mV inside its trip points. The two runs from PRESET 255 at
1.71 V and 1 mA that froze 0.12 and 0.15 mV above the nominal upper threshold
(tt and ff_cold) rest about 0.3 mV under the extracted comparator's trip
point, where the chance is about 0.1 per cycle. Such a step lowers the code by
one, VOUT falls by one step (about 4 mV there), and the loop holds again.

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
     - 17.4 ns
   * - hold slack, ff_n40C_1v95, 5 % derate
     - 0.115 ns
   * - detailed router violations
     - 0
   * - own current at tt, code holding (clock only, gate closed)
     - 0.20 uA
   * - own current at tt, code stepping every cycle
     - 11.8 uA
   * - leakage at tt
     - 3.1 nA

The worst setup path is the 20 ns input bound on RST_N. Before the clock
gate, a hold drew 10.6 uA and a step every cycle 11.8 uA, from a routed test
build of the ungated accumulator. With the gate, the IP's own current while
the code holds is 3.76 uA of analog and 0.20 uA of logic at tt, 3.96 uA in
all.

Crossings
---------

``make crossings`` runs each block's shortest bench, and the whole loop's hold
at the hardest load of each crossing, at four corners that the ranges of the
specification allow beyond the four of the sign-off run. The figures below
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
is weakest (ss_hot, 1 mA), from PRESET 128. The figures are from one run of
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
load-change`` on 2026-12-21 at commit 5f56682, and the model's from the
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
     - 1.386 / 1.037 V
     - 8 / 8
     - 9 / 8
   * - VIN 1.71 to 1.89 V / back
     - ff_cold, 1.71 V
     - 1.390 / 1.048 V
     - 8 / 7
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
200 CPU minutes, so that a machine with 2 cores can still land it. Three clean
CI runs on 2026-12-21 without the model and the flow took 35.8, 34.7 and
33.9 minutes and 233.7, 227.6 and 214.7 CPU minutes. The clean CI run of
commit 3273cda, with the model, the flow, the new project rows and all four
planted faults, took 32.3 minutes and 215.1 CPU minutes, and ended
``SIGNOFF PASS`` on every configuration. The clean CI run of commit abcc8fd,
whose changes are only in the docs, gave the same figures in 32.9 minutes and
218.8 CPU minutes. Both still miss the aims, and
``signoff/pending`` carries the figures. The table gives each bench's runs in
the sign-off run of that CI, timed from the deck's start to the end of its
log with eight runs at once, which is close to their CPU time. The flow uses
two cores, so its CPU time is about 1.4 times its wall time.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - mean per run
     - longest run
     - minutes in all
   * - hold
     - 16
     - 6.6
     - 7.4
     - 105.2
   * - startup
     - 8
     - 4.3
     - 7.4
     - 34.5
   * - step
     - 4
     - 4.2
     - 4.4
     - 16.9
   * - supply
     - 1
     - 2.1
     - 2.1
     - 2.1
   * - offset
     - 120
     - 0.31
     - 0.40
     - 37.7
   * - model
     - 4
     - 1.4
     - 1.4
     - 5.5
   * - flow (wall time, two cores)
     - 1
     - 4.1
     - 4.1
     - 4.1
   * - logic
     - 1
     - 0.2
     - 0.2
     - 0.2

The three planted faults of ``signoff/ldo.toml`` took 169 s of wall time
after the rows (one supply run, the model at four corners and the logic
bench), and the comparator and divider configurations, the build and the unit
and logic tests under a minute each.

Since the earlier runs, the offset search takes seven bisection steps
instead of nine (0.45 to 0.31 minutes a run), the planted swap of the lower
comparator's inputs is caught by the one-run supply bench instead of three
hold runs (19 to 2 CPU minutes), the step bench steps its load 20 cycles
earlier (4.6 to 4.2 minutes a run), and the flow stops at the route stage and
reuses its pin access (about 580 to 340 CPU seconds). A pass unit without its
gate inverter, which would have removed most of the devices of each
whole-circuit run, stopped with a time step too small and was dropped.
