Results
=======

Every figure on this page is from the schematic (first-cut transistors, with
estimated wire loads and the accumulator RTL in co-simulation), from one run of
``signoff run signoff/ldo.toml`` on 2026-12-20, referred to below as the
schematic sign-off run. No block is drawn yet, so nothing here is from an
extracted layout, and there is no model yet.

Hold
----

The hold bench resets the accumulator with PRESET 128, releases it and runs
200 cycles at a constant load. The table gives the frozen code and VOUT over
the last 40 cycles. The code did not change there in any run, no falling edge
saw both comparators asserted, and the ripple is the simulator's own noise
(about 1 uV), because a frozen code leaves nothing to move VOUT.

.. list-table::
   :header-rows: 1

   * - corner
     - 0.2 mA
     - 0.5 mA
     - 1 mA
   * - tt (1.80 V, 27 C)
     - 30, 1.2197 V
     - 77, 1.2258 V
     - 142, 1.1744 V
   * - ss_cold (1.71 V, 0 C)
     - 39, 1.2205 V
     - 100, 1.2272 V
     - 180, 1.1717 V
   * - ss_hot (1.71 V, 70 C)
     - 40, 1.2152 V
     - 104, 1.2287 V
     - 187, 1.1729 V
   * - ff_cold (1.89 V, 0 C)
     - 22, 1.2082 V
     - 60, 1.2174 V
     - 117, 1.2297 V

Note that every frozen VOUT lies between the two thresholds (1.1707 V and
1.2308 V). At ff_cold and 1 mA the loop came down from PRESET 128 and froze
1.1 mV under the upper threshold, which is the case of review finding R3 and
still inside the band of 1.15 to 1.25 V.

Approached from PRESET 255 at 1.71 V and 1 mA, the settled code is 185 (tt),
202 (ss_cold), 209 (ss_hot) and 161 (ff_cold, here at 1.71 V), against the
limit of 230.

Load step and start-up
----------------------

.. list-table::
   :header-rows: 1

   * - corner
     - droop, 0.5 to 0.6 mA
     - recovery
     - start-up at 0.2 mA
     - start-up at 1 mA
     - start-up peak
   * - tt
     - 117.8 mV
     - 15 cycles
     - 16 cycles
     - 129 cycles
     - 1.2004 V
   * - ss_cold
     - 102.0 mV
     - 19 cycles
     - 23 cycles
     - 167 cycles
     - 1.1809 V
   * - ss_hot
     - 102.3 mV
     - 20 cycles
     - 25 cycles
     - 174 cycles
     - 1.1899 V
   * - ff_cold
     - 128.1 mV
     - 9 cycles
     - 9 cycles
     - 95 cycles
     - 1.2082 V

The start-up bench ramps VIN in 20 us with RST_N low, starts the clock 5 us
after the ramp, and releases RST_N at 30 us with PRESET 16. VOUT stays low
until the release, because the code is held at 0 with one unit on.

Comparators and supply current
------------------------------

The offset bench finds each comparator's trip point by bisection, on the real
divider and a VREF source of 1 kohm, in 30 mismatch samples at each corner.
Trip points are referred to the comparator input, so the divider's mismatch is
included.

.. list-table::
   :header-rows: 1

   * - corner
     - upper mean
     - upper sigma
     - lower mean
     - lower sigma
   * - tt
     - -0.16 mV
     - 1.15 mV
     - -0.52 mV
     - 1.40 mV
   * - ss_cold
     - -0.19 mV
     - 1.18 mV
     - -0.57 mV
     - 1.55 mV
   * - ss_hot
     - -0.14 mV
     - 1.15 mV
     - -0.51 mV
     - 1.40 mV
   * - ff_cold
     - -0.16 mV
     - 1.15 mV
     - -0.50 mV
     - 1.37 mV

The supply current less the load current, over the last 40 cycles of a hold
at 0.2 mA at tt, is 3.65 uA. It contains both comparators, the divider (about
1.5 uA) and the leakage of the pass array.

The accumulator's Icarus benches report no failure in 12,095 checked edges and
no unknown output after reset.

CPU time
--------

Each ngspice run uses one thread. The times below are the elapsed times of the
runs in the schematic sign-off run, on 8 cores with 8 runs at once, which is
close to their CPU time. The whole run took 39 minutes (265 CPU minutes).

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - mean per run
     - longest run
     - bound in the plan
   * - hold
     - 16
     - 8.6 min
     - 10.4 min
     - 3 min
   * - step
     - 4
     - 6.3 min
     - 6.4 min
     - 2 min
   * - startup
     - 8
     - 10.1 min
     - 11.3 min
     - 5 min
   * - supply
     - 1
     - 6.8 min
     - 6.8 min
     - 2 min
   * - offset
     - 120
     - 0.15 min
     - 0.23 min
     - 0.2 min
   * - logic
     - 1
     - under 0.2 min
     -
     - 1 min

The whole-circuit benches take two to three times their planned bound, so the
run misses the 30-minute aim. Most of their time goes into loading the pass
array's 768 MOSFETs at each of about 95 time points a cycle, 40 of which
follow each clock edge. This stays open on ``signoff/pending``.

In-range load changes
---------------------

``make load-change`` runs the load_change bench outside CI. It settles the
loop, then changes the load by 0.8 mA in 100 ns and runs 180 more cycles. No
row of the specification covers these changes, and both ends lie inside the
specified range of 0.2 to 1 mA. The figures below are from the schematic, one
run of that target on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - change
     - corner
     - lowest VOUT
     - highest VOUT
     - cycles until frozen in the window
   * - release, 1 to 0.2 mA
     - ff_cold
     - 1.208 V
     - 1.756 V
     - 96
   * - release, 1 to 0.2 mA
     - ss_hot
     - 1.181 V
     - 1.601 V
     - 148
   * - wake-up, 0.2 to 1 mA
     - ff_cold
     - 0.024 V
     - 1.197 V
     - 87
   * - wake-up, 0.2 to 1 mA
     - ss_hot
     - 0.032 V
     - 1.181 V
     - 150

The loop moves one code a cycle, so both changes take about as many cycles as
the codes between the two loads. A wake-up collapses VOUT, because the units
that hold 0.2 mA can supply only 0.5 to 0.7 mA even into a shorted output, and
the always-on domain would lose its state. A release parks VOUT up to 1.76 V
until the loop has stepped down. Both stay open on ``signoff/pending``.
