Results
=======

The figures on this page come from three kinds of run, each named where it is
used. The sign-off run is the ``signoff run`` of each configuration in the
clean CI run of commit 03d77e8 on 2026-12-21 (``.ci/run`` on a fresh clone with
an empty HOME). It simulates the extracted layouts of the four comparators,
the divider, the pass unit (in all 256 places of the array) and the output
cap, with capacitance only, joined by the analog top with its routes'
extracted capacitance, the fine array's schematic, and the accumulator RTL
in co-simulation. Runs of make targets name their date and commit. The
model's figures come from the model bench in the same sign-off run, and the
accumulator's from its flow bench, on the routed layout.

The loop is the wide-range loop: a code K of 15 bits, 128 fine units to a
coarse unit, small steps of K/64 and fast steps of K/16 between the windows,
steps of K/8 or K/16 outside the outer window, and waits of
ceil(1000/2^p) - 1 cycles after each step but an outer one up.

Hold
----

The hold bench resets the accumulator with PRESET 128 (K = 16448), releases
it and runs 200 cycles at a constant load. The table gives CODE, the whole
code K, VOUT and the resting distance to the nearer nominal threshold
(1.1707 V or 1.2308 V) over the last 40 cycles, from the sign-off run. K did
not change there in any run, no falling edge saw both comparators asserted,
and the ripple is the simulator's own noise (under 2 uV).

.. list-table::
   :header-rows: 1

   * - corner
     - 0.2 mA
     - 0.5 mA
     - 1 mA
   * - tt (1.80 V, 27 C)
     - 27 (3498), 1.2042 V, 26.6 mV
     - 68 (8760), 1.2077 V, 23.1 mV
     - 130 (16705), 1.1794 V, 8.7 mV
   * - ss_cold (1.71 V, 0 C)
     - 35 (4496), 1.2053 V, 25.4 mV
     - 89 (11442), 1.2161 V, 14.7 mV
     - 165 (21142), 1.1759 V, 5.1 mV
   * - ss_hot (1.71 V, 70 C)
     - 37 (4795), 1.2198 V, 11.0 mV
     - 89 (11442), 1.1983 V, 27.5 mV
     - 178 (22814), 1.1971 V, 26.4 mV
   * - ff_cold (1.89 V, 0 C)
     - 20 (2572), 1.1836 V, 12.9 mV
     - 50 (6461), 1.1905 V, 19.8 mV
     - 102 (13076), 1.1996 V, 28.9 mV

Every frozen VOUT lies within 1.1759 V and 1.2198 V, inside the band of 1.15
to 1.25 V. From PRESET 128 the loop steps down by eighths and sixteenths
outside the outer window and ends on steps of K/64, which move VOUT by 1 to
2 % of the dropout, so it rests well inside the window at most loads.

Approached from PRESET 255 at 1.71 V and 1 mA, the settled CODE is 163 at
tt, 177 at ss_cold, 189 at ss_hot and 147 at ff_cold (there at 1.71 V),
against the limit of 230. The model gives the highest CODE at which VOUT can
rest inside the window there: 169 at tt, 183 at ss_cold, 190 at ss_hot and
147 at ff_cold, and the project's row ``model_resting_code`` holds it to the
same 230.

Light loads
-----------

Below 0.2 mA the loop holds on fine units. The model runs the hold from the
reset with PRESET 0 (K = 64) for 1,000 cycles at 2, 5, 20 and 50 uA, with
the trip points at their means and again with every trip point three sigma
in, and every run froze inside the band over its last 40 cycles (project
rows ``model_hold_2ua`` to ``model_hold_50ua`` and their ``_narrow``
twins). From the reset, VOUT starts near ground below the outer window and
the code steps up every cycle faster than VOUT follows, so VOUT overshoots
before the loop steps back down with its waits. Cycles until the whole code
froze, and the peak on the way, from the model bench of the sign-off run:

.. list-table::
   :header-rows: 1

   * - corner
     - 2 uA
     - 5 uA
     - 20 uA
     - 50 uA
   * - tt
     - 337, 1.562 V
     - 176, 1.476 V
     - 72, 1.335 V
     - 59, 1.258 V
   * - ss_cold
     - 309, 1.515 V
     - 146, 1.420 V
     - 61, 1.293 V
     - 62, 1.233 V
   * - ss_hot
     - 306, 1.510 V
     - 146, 1.431 V
     - 63, 1.299 V
     - 61, 1.235 V
   * - ff_cold
     - 446, 1.606 V
     - 206, 1.493 V
     - 86, 1.342 V
     - 54, 1.253 V

With the trip points three sigma in, the runs froze after 315 to 456 cycles
at 2 uA and 147 to 220 at 5 uA. On transistors, CI runs the hold at 5 uA
from PRESET 0 at ff_cold, where a fine unit moves VOUT most (about 11 mV at
2 uA and 6.8 mV at 5 uA in the model): the whole code froze at K = 90 after 214 cycles, and the
run ended after 274 cycles, once VOUT had stayed inside 1.2159 to 1.2198 V
(3.91 mV) for 40 cycles, with no edge with both comparators asserted. The
model froze at K = 89 after 206 cycles there. The IP's analog current in
that hold, VIN current less the load, is 7.1 uA at ff_cold.

The wake-up from 5 uA to 1 mA in 100 ns collapses VOUT to about 0.05 V,
because the code that holds 5 uA supplies a few microamperes. Below the
outer window the code then steps up by K/16 every cycle, and by K/8 from
K = 4096, and the loop is frozen in the band again after 74 cycles on
transistors at ss_hot (72 in the model), and after 72 to 78 cycles in the
model at the four corners (row 100). The release from 1 mA to 5 uA lifts
VOUT to 1.71 to 1.88 V, and the loop steps down with its waits and is frozen
in the band after 192 to 310 cycles in the model (row 500), with VOUT at
least 1.1752 V throughout (row 1.15 V).

``make light-load`` on 2026-12-21, on the circuits and benches of commit
7b043eb, ran the light-load cases that CI leaves to the model on
transistors, with the model's figure of the sign-off run beside each:

.. list-table::
   :header-rows: 1

   * - run
     - transistors
     - model
   * - hold at 20 uA, ss_hot, from PRESET 3
     - K = 500 after 35 cycles, VOUT 1.2132 to 1.2167 V over the last 40
     - frozen in the band (from PRESET 0, 63 cycles)
   * - release 1 mA to 5 uA in 100 ns, ss_hot
     - 194 cycles, VOUT 1.2007 to 1.7065 V
     - 192 cycles, VOUT from 1.1769 V
   * - own current at 5 uA, tt (VIN current less load, last 40 cycles of a
       frozen hold)
     - 5.96 uA analog, K = 112 after 177 cycles
     - K = 112 at 5 uA
   * - load ramp 0.2 to 1 mA over 191 us, ss_hot
     - VOUT 1.1547 to 1.2056 V, in the band
     - slowest ramp that leaves the band: 191 us
   * - load ramp over 229 us (20 % slower), ss_hot
     - VOUT 1.1533 to 1.1971 V, in the band
     - in the band

The logic adds 0.28 uA to the own current while the code holds (flow, tt
Liberty), so the IP draws about 6.2 uA of its own at 5 uA as at 0.2 mA: the
four comparators and the divider draw nearly all of it, whatever the load.
On transistors the model's slowest leaving ramp at ss_hot (191 us) kept VOUT
4.7 mV inside the band, so the model's ramp figure is a conservative one.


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
     - 117.7 mV
     - 4 cycles
     - 13 cycles
     - 27 cycles
     - 1.2102 V
   * - ss_cold
     - 101.1 mV
     - 6 cycles
     - 17 cycles
     - 29 cycles
     - 1.2060 V
   * - ss_hot
     - 103.3 mV
     - 6 cycles
     - 16 cycles
     - 30 cycles
     - 1.2093 V
   * - ff_cold
     - 132.2 mV
     - 4 cycles
     - 8 cycles
     - 24 cycles
     - 1.2130 V

With the coarse loop of fast steps (CI of aa409b4) the loop took 6 or 7
cycles to recover and 40 to 49 cycles to start at 1 mA. The step bench
settles at 0.5 mA from PRESET 80 and steps the load at 35.7 us (the model's
scenario steps at 40.7 us), and ends once
the loop has been frozen in the band for 21 cycles after the step, or 80
cycles after it. The start-up bench ramps VIN in 20 us with RST_N low (every
unit off), starts the clock 5 us after the ramp, and releases RST_N at 30 us
with PRESET 16. The model's start-up peak over PRESET 12 to 20 at 0.2 and
1 mA is at most 1.2378 V (ff_cold), under the 1.25 V of the peak row.

Comparators, divider and supply current
---------------------------------------

The offset bench finds each comparator's trip point by bisection with all
four comparators on one extracted divider, as in the core, and the bench's
VREF source, in 30 mismatch samples at each corner of the sign-off run. Both
inner comparators share VOUT, so the upper one is searched first and the
lower one after it. Trip points are referred to the comparator input (the
tap), so the divider's mismatch is included.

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
     - 0.11 mV
     - 1.96 mV
     - -0.82 mV
     - 1.79 mV
   * - ss_hot
     - -0.04 mV
     - 1.78 mV
     - -0.63 mV
     - 1.70 mV
   * - ff_cold
     - 0.06 mV
     - 1.79 mV
     - -0.75 mV
     - 1.68 mV

The sigmas moved from 1.38 to 1.57 mV (each comparator on a divider of its
own, CI of aa409b4) to 1.68 to 1.96 mV. In a paired run with and without the
outer pair, both with the new instance order, the outer pair moved the upper
mean by 0.010 mV and the lower one by under 0.001 mV, so the move comes from
which mismatch draws each seed gives in the new order, not from the outer
pair. The model's estimate from 30 balance points and the latch's share at
its 90 % bound is 1.99 to 2.19 mV at the tap (Model below), and its hold
margin rests on that.

The divider's configuration holds the four thresholds at 1.2973, 1.2308,
1.1707 and 1.1163 V within 3 mV at every corner, with sigmas of 0.27 to
0.41 mV at VOUT from 30 samples at tt, and the core's configuration finds
no wrong decision of its four comparators at VOUT 1.10, 1.16, 1.24 and
1.31 V at any corner.

The supply current less the load current over the last 40 of 60 cycles of a
hold at 0.2 mA at tt is 5.96 uA (3.73 uA with two comparators, CI of
aa409b4): four comparators, the divider (about 1.5 uA) and the leakage of
the pass and fine arrays. The same run held its whole code with VOUT inside
the band, with no edge that saw both comparators asserted.

The accumulator's Icarus benches report no failure and no unknown output
after reset. The reference model checks K, CODE, FINE, the thermometer, the
run and the wait on every falling edge, the clock gates on every edge, and
directed cases of the coarse boundary both ways, waits ended by a far-below
decision, outer steps with their waits, the run cleared by an outer
decision, clipping at both ends, reset and PRESET inside a wait and both
comparators of a pair asserted.

Fine array
----------

The fine array bench holds VOUT at 1.2 V and compares each bit's conductance
with its share of the extracted coarse unit (2^j/128 for bit j), at every
corner of the sign-off run:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - largest bit error against its share (row 5 %)
     - 2.10 %
     - 2.28 %
     - 2.19 %
     - 2.06 %
   * - largest switch share of its bit's resistance (row 2 %)
     - 1.72 %
     - 1.92 %
     - 1.82 %
     - 1.69 %
   * - off current of the whole fine array
     - 0.05 nA
     - 0.004 nA
     - 0.13 nA
     - 0.07 nA
   * - carry from FINE 127 into the next coarse unit, in fine units
     - 0.17
     - 0.16
     - 0.17
     - 0.16

Every bit reads 0.5 to 2.3 % strong, because the coarse unit's switch is a
larger share of its strip than the fine bits' are of theirs. The carry into
the next coarse unit therefore adds only 0.16 of a fine unit: still a step
up, and the model's coarse-boundary step beyond a fine step is 0.96 to
3.42 mV, under the 5 mV of ``model_boundary_step``.

Model
-----

The model bench simulates, at each corner, one pass unit's current against
VOUT at 1.71, 1.80 and 1.89 V, each fine bit's current on the same VOUT
points, the divider's four ratios, the inner comparators' preamplifier
balance points in 30 seeded mismatch samples and the transient trip points
of the first eight, with all four comparators on the divider, the
comparators' noise and preamplifier response with ``.noise`` and ``.ac``,
and the pass array itself at the coarse codes either side of 1.2 V at 0.5
mA. The outer pair takes the inner pair's offsets at the tap, referred to
VOUT by its own taps' ratios. The model then runs the loop cycle by cycle
with the half-cycle lag and the same rule as the RTL, whose decisions it
matches on 60,000 random edges against the logic bench's reference.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - step per coarse unit at 0.5 mA, model / transistors
     - 8.625 / 8.625 mV
     - 5.759 / 5.759 mV
     - 5.578 / 5.578 mV
     - 13.286 / 13.286 mV
   * - trip points at VOUT, upper / lower
     - 1.2307 / 1.1689 V
     - 1.2305 / 1.1687 V
     - 1.2304 / 1.1691 V
     - 1.2307 / 1.1689 V
   * - trip points at VOUT, outer upper / lower
     - 1.2972 / 1.1146 V
     - 1.2970 / 1.1144 V
     - 1.2969 / 1.1147 V
     - 1.2973 / 1.1145 V
   * - trip point sigma at the tap, upper / lower
     - 2.00 / 1.78 mV
     - 2.19 / 2.00 mV
     - 2.04 / 1.76 mV
     - 1.99 / 1.77 mV
   * - hold margin, 0.2 to 1 mA / 2 uA to 1 mA
     - 29.0 / 29.0 mV
     - 27.9 / 27.9 mV
     - 29.8 / 29.8 mV
     - 27.8 / 26.7 mV
   * - coarse-boundary step beyond a fine step
     - 1.24 mV
     - 3.38 mV
     - 3.42 mV
     - 0.96 mV
   * - droop / recovery, 0.5 to 0.6 mA
     - 117.6 mV / 4
     - 101.1 mV / 6
     - 103.2 mV / 5
     - 132.2 mV / 4
   * - wake-up / release, 0.2 and 1 mA, cycles
     - 19 / 15
     - 15 / 14
     - 17 / 14
     - 20 / 18
   * - wake-up from / release to 5 uA, cycles
     - 74 / 247
     - 72 / 198
     - 72 / 192
     - 78 / 310
   * - VIN up / down at 0.5 mA, and at 0.2 mA, cycles
     - 7 / 6, 8 / 8
     - 7 / 6, 7 / 8
     - 6 / 5, 6 / 7
     - 6 / 5, 8 / 8
   * - settled CODE / highest resting CODE, 1.71 V and 1 mA
     - 165 / 169
     - 177 / 183
     - 177 / 190
     - 145 / 147
   * - slowest 0.2 to 1 mA ramp that leaves the band
     - 216 us
     - 192 us
     - 191 us
     - 239 us
   * - preamplifier gain, pole
     - 8.6, 133 ns
     - 6.9, 151 ns
     - 8.6, 157 ns
     - 9.1, 110 ns
   * - noise at VOUT, upper / lower (estimate from .noise)
     - 223 / 214 uV
     - 228 / 219 uV
     - 240 / 230 uV
     - 209 / 201 uV

The hold margin is the window between the trip points, each moved three
sigma inward, less the largest VOUT move of a small step (K/64) from any code
whose VOUT lies in the window or up to 20 mV under it, coarse boundaries
included. It rose from 5.3 mV (one coarse unit a step, CI of aa409b4) to
26.7 mV at its worst, over the aim of 20 mV. The model's loop froze at the
transistors' CODE in eleven of the twelve hold runs (128 against 130 at tt
and 1 mA), gives their start-up cycles exactly and their recovery within
one, the light-load hold at ff_cold within 8 cycles and the wake-up from
5 uA at ss_hot within two. The
noise figures are estimates from ``.noise`` with the StrongARM in reset; the
hold runs rest at least 5 mV inside their corner's mean trip point, where
the chance of a noise-driven step is far below 1e-20 per cycle.

The rule was chosen with ``make model-rules`` over the four corners, the
four crossings, each with its window narrowed by three sigma and with two
sampled sets of trip points; the table and the reasons are in
``doc/design_notes.rst``. ``make model-crossings`` (2026-12-21, the model
bench at the crossings, model parameters of the design of this page) met
every model row at every crossing, with a hold margin of at least 27.1 mV
and the highest resting CODE 195 (ff_res_high).

Accumulator flow
----------------

The flow bench takes the accumulator through the stock OpenROAD flow on
sky130hd at 1 MHz, routed at 35 % core utilisation, and times the routed
layout one corner at a time, setup at ss_100C_1v60 and hold at
ff_n40C_1v95, each with a 5 % early and late derate. Figures from the
sign-off run, and the current while stepping from the flow helper's run of
the same RTL with small steps of K/256 (2026-12-21):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - setup slack, ss_100C_1v60, 5 % derate
     - 17.4 ns
   * - hold slack, ff_n40C_1v95, 5 % derate
     - 0.123 ns
   * - detailed router violations
     - 0
   * - own current at tt, code holding (every clock gate closed)
     - 0.28 uA
   * - own current at tt, waiting (wait counter counting)
     - about 1.0 uA
   * - own current at tt, a step every cycle / a 32-line step every cycle
     - about 12 / 18 uA

The IP's own current while the code holds at 0.2 mA and tt is 5.96 uA of
analog (the supply bench of the sign-off run) and 0.28 uA of logic, about
6.2 uA in all.

In-range load and supply changes
--------------------------------

The load_change bench settles the loop from the PRESET nearest the code that
holds its first load, changes the load in 100 ns 30 cycles after the
release (at step_time for a change from 5 uA) and ends once the loop has
been frozen in the band for 21 cycles, or cycles_after cycles after the
change. The supply_step bench holds its load from one code above the highest
code that rests in the window at 1.71 V, steps VIN from 1.71 to 1.89 V in
1 us at 22.2 us and back at 62.2 us, whatever the corner's vdd. Cycles count
from the event until the whole code is frozen with VOUT in the band.

The transistor figures below are from one run of ``make load-change`` on
2026-12-21, on the circuits of commit 7b043eb, with every drawn block
extracted, and the
model's from the model bench of the sign-off run. Each event starts from the
PRESET nearest the code that holds its first load in the model.

.. list-table::
   :header-rows: 1

   * - event
     - corner
     - VOUT reached
     - cycles, transistors
     - cycles, model
   * - wake-up, 0.2 to 1 mA
     - ss_hot
     - 0.103 V
     - 17
     - 17
   * - wake-up, 0.2 to 1 mA
     - ff_cold
     - 0.097 V
     - 20
     - 20
   * - wake-up, 0.2 to 1 mA
     - ff_cold, 1.71 V
     - 0.103 V
     - 18
     - not run
   * - release, 1 to 0.2 mA
     - ss_hot
     - 1.607 V
     - 15
     - 14
   * - release, 1 to 0.2 mA
     - ff_cold
     - 1.750 V
     - 18
     - 18
   * - release, 1 to 0.2 mA
     - ff_cold, 1.71 V
     - 1.607 V
     - 16
     - not run
   * - VIN 1.71 to 1.89 V / back, 0.5 mA
     - ss_hot
     - 1.394 / 1.041 V
     - 6 / 5
     - 6 / 5
   * - VIN 1.71 to 1.89 V / back, 0.5 mA
     - ff_cold, 1.71 V
     - 1.403 / 1.027 V
     - 6 / 5
     - 6 / 5 (ff_cold)
   * - VIN 1.71 to 1.89 V / back, 0.2 mA
     - ff_cold, 1.71 V
     - 1.386 / 1.051 V
     - 8 / 8
     - 8 / 8

With the coarse loop of fast steps (``make load-change`` at aa409b4) the
same load changes took 31 to 35 cycles and the supply steps 9 and 8, and
with one unit a cycle 87 to 150 and 20 to 30 cycles. The loop is faster now
because every step is a fraction of the whole code, and the outer window
steps an eighth or a sixteenth every cycle while VOUT is far out, where the
coarse loop first had to build a run of three equal decisions. A wake-up
still collapses VOUT within the first cycle, and a release still lifts it
towards VIN until the loop has stepped down.


Crossings
---------

``make crossings`` runs each block's shortest bench, and the whole loop's
hold at the hardest load of each crossing, at four corners that the ranges
of the specification allow beyond the four of the sign-off run. The figures
below are from one run of that target on 2026-12-21 at commit aa409b4, with
every block extracted and the coarse loop of fast steps, and have not been
repeated with the wide-range loop. Every block worked at every crossing, and
no row was missed. The model bench at the crossings has been rerun with the
wide-range loop (Model above).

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
unit, and have not been repeated with the fast steps, the drawn blocks or the wide-range loop. The figures are from one run of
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

CPU time
--------

The CI of the project should finish in 30 minutes on 8 cores and take at most
200 CPU minutes on the machine that runs it, so that a machine with 2 cores
can still land it. Clean CI runs on one 8-core machine on 2026-12-21, each
with an empty HOME, every configuration ``SIGNOFF PASS`` and nothing else
running, timed by the shell's ``times``:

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
   * - aa409b4, 3903dca, 188e4a9
     - every block drawn, coarse loop of fast steps
     - 18.4 to 23.1 min
     - 114.3 to 141.9 min
   * - 03d77e8
     - the wide-range loop (the sign-off run of this page)
     - 26.5 min
     - 151.2 min
   * - 2fd9553
     - the same, with the docs of this page
     - 24.0 min
     - 138.3 min

The two runs of the wide-range loop simulate the same circuits with the
same figures and differ by 9 %, as clean runs on this machine do. The loop
made CI about 15 to 30 % dearer than the same machine's runs of the drawn
coarse loop. The machine of the earlier CI figures took 1.49 times as long
for b8808b3, which puts these runs at about 206 to 225 CPU minutes and 36
to 39 minutes there, over the budget, so ``ci_time`` stays on the open
list.
The table gives each bench's runs in the sign-off run of that CI, timed from
the deck's start to the end of its log with eight runs at once, which is
close to their CPU time (minutes):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - mean per run
     - minutes in all
     - coarse loop (aa409b4)
   * - hold
     - 16
     - 3.60
     - 57.7
     - 61.8
   * - offset
     - 120
     - 0.21
     - 25.1
     - 9.4
   * - model
     - 4
     - 3.01
     - 12.1
     - 5.0
   * - startup
     - 8
     - 1.46
     - 11.6
     - 11.2
   * - load_change
     - 3
     - 3.44
     - 10.3
     - 3.5
   * - hold_light
     - 1
     - 7.31
     - 7.3
     - (new)
   * - step
     - 4
     - 1.37
     - 5.5
     - 5.6
   * - supply_step
     - 2
     - 2.40
     - 4.8
     - 1.7
   * - flow (wall time, two cores)
     - 1
     - 4.22
     - 4.2
     - 2.7
   * - supply
     - 1
     - 2.19
     - 2.2
     - 1.6
   * - logic, fine_array
     - 1, 4
     - 
     - 0.5
     - 0.2

What the loop added: two comparators in every whole-circuit run and the
254-strip fine array, the offset bench's two searches in
turn with all four comparators on one divider (about 2.6 times its old
cost), the model bench's fine-bit tables and its trip searches in turn, and
the new transistor runs (the hold at 5 uA, the wake-up from 5 uA and the
supply step at 0.2 mA). Measured savings kept: KLU with a 100 ns step cap
in the model's trip searches (9.3 to 7.8 CPU seconds a searched sample),
and the flow at 35 % utilisation, whose detailed routing at 40 % stalled for
23 CPU minutes with this accumulator. A 400 ns step cap in the hold bench
saved 3 % of a hold run at tt and 0.5 mA (140 against 144 CPU seconds, each
run alone) and was not taken. The drawn blocks' own configurations add about 9 CPU
minutes.

