Windowed digital LDO, 1.2 V, SKY130
===================================

The IP is a digital low-dropout regulator for the always-on domain of a
SKY130 processor. It delivers 1.2 V from the 1.71 to 1.89 V supply for loads
of 0.2 to 1 mA at 0 to 70 C, with 200 pF of MIM capacitance on chip and no
external component, and it holds down to 2 uA. Its own analog current is
about 6 uA.

Two clocked comparators watch VOUT against a window of 1.2 V plus and minus
30 mV, and two more against an outer window of 1.1163 to 1.2973 V. The
accumulator's code K counts fine units, 128 to a coarse unit: its top eight
bits turn on whole units of a 256-unit resistive pass array and its low
seven bits a binary fine array of the same strip. Between the windows it
steps by K/64 at first and by K/16 once three decisions in a row agree,
outside the outer window by K/8 or K/16, and after each step it waits about
one output time constant. Inside the window the code stops moving, so the
loop adds no ripple and does not limit-cycle.

.. code-block:: text

     VIN ──────┬───────────────────────────────┬──────────────────────────────┐
               │                               │                              │
     CLK ─┬────┼────────────┐          ┌───────┴───────┐ unit_on[254:0]  ┌────┴─────────────┐
          │ ┌──┴──────────┐ │ above    │ accumulator   ├────────────────▶│ pass array       │
          ├─┤ comparator  ├─┼─────────▶│ K of 15 bits  │                 │ 256 x (inverter, │
          │ │ upper       │ │ below    │ steps K/64,   │ fine[6:0]       │ pfet_01v8, strip)│
          │ ├─────────────┤ │ ┌───────▶│ K/16, K/8     ├──────────┐      └────┬─────────────┘
          ├─┤ comparator  ├─┼─┘        │ waits         │          ▼           │
          │ │ lower       │ │far_above │ thermometer   │   ┌──────────────┐   │
          │ ├─────────────┤ │ ┌───────▶│ preset load   │   │ fine array   ├───┤ VOUT
          ├─┤ comparator  ├─┼─┘        └──┬────────┬───┘   │ 7 binary bits│   │
          │ │ outer upper │ │far_below    │        │       └──────────────┘   │
          │ ├─────────────┤ │ ┌───────────┘        │ CODE[7:0], FINE[6:0] ┌────┼──────┬──── load
          └─┤ comparator  ├─┼─┘   PRESET[7:0] RST_N                       │    │      │
            │ outer lower │ │                                    200 pF MIM    │      │
            └──┬──────┬───┘ │                                    divider (80 x res_high_po,
     VREF ─────┴──────┼─────┘ (all four comparators)              taps 37, 39, 41, 43 of 80)
                      └──── tap_outer_upper, tap_upper, tap_lower, tap_outer_lower ◀─┘

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VIN
     - supply
     - 1.71 to 1.89 V; feeds the pass array, the comparators and the logic
   * - VSS
     - ground
     -
   * - VOUT
     - output
     - 1.2 V, 0.2 to 1 mA
   * - VREF
     - input
     - 0.6 V from the system reference, about 2 kohm source
   * - CLK
     - input
     - 1 MHz; the comparators decide on the rising edge, the code moves on
       the falling edge
   * - RST_N
     - input
     - active low; clears K to 0 (every unit off) at once, with or without a
       clock; its release is synchronised by two flops
   * - PRESET[7:0]
     - input
     - loads K = 128 PRESET + 64 on the two falling edges after the release;
       must be steady from before the release
   * - CODE[7:0]
     - output
     - K/128, the coarse units fully on, for test and telemetry
   * - FINE[6:0]
     - output
     - K mod 128, the fine bits on, for test and telemetry

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
   * - supply VIN
     - 1.71 V
     - 1.80 V
     - 1.89 V
   * - load current (specified)
     - 0.2 mA
     -
     - 1 mA
   * - load current (held, light-load section)
     - 2 uA
     -
     - 0.2 mA
   * - temperature
     - 0 C
     - 27 C
     - 70 C
   * - clock
     -
     - 1 MHz
     -
   * - reference VREF
     -
     - 0.6 V
     -

Electrical characteristics
--------------------------

Each figure is the worst over the corners tt (1.80 V, 27 C), ss_cold (1.71 V,
0 C, res and cap high), ss_hot (1.71 V, 70 C, res and cap high) and ff_cold
(1.89 V, 0 C, res and cap low), from the sign-off run of the clean CI run of
commit 03d77e8 on 2026-12-21 (``signoff run`` of every configuration in
``signoff/``), unless the row names another run. The source column says what
was simulated. "Layout" means the whole circuit with every drawn analog
block extracted (capacitance only), the routes between them at their
extracted capacitance, the fine array's schematic, and the accumulator RTL
in co-simulation. "Model" is the behavioural model, "flow" the routed
accumulator, and "Icarus" the logic's own testbenches.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 22 16

   * - parameter
     - limit
     - worst
     - where
     - source
   * - regulation: whole code frozen over the last 40 of 200 cycles, VOUT
       in 1.15 to 1.25 V, from PRESET 128, at 0.2, 0.5 and 1 mA
     - every run
     - every run
     - every corner
     - layout
   * - lowest VOUT in hold
     - 1.15 V min
     - 1.1759 V
     - ss_cold, 1 mA
     - layout
   * - highest VOUT in hold
     - 1.25 V max
     - 1.2198 V
     - ss_hot, 0.2 mA
     - layout
   * - ripple in hold (code changes: none)
     - 4 mV max
     - 0.0015 mV
     - tt, 1 mA
     - layout
   * - settled CODE at 1.71 V and 1 mA, from PRESET 255
     - 230 max
     - 189
     - ss_hot
     - layout
   * - highest CODE at which VOUT can rest in the window at 1.71 V and 1 mA
     - 230 max (project)
     - 190
     - ss_hot
     - model
   * - droop, 0.5 to 0.6 mA in 100 ns
     - 200 mV max
     - 132.2 mV
     - ff_cold
     - layout
   * - recovery after that step
     - 60 cycles max
     - 6 cycles
     - ss_cold, ss_hot
     - layout
   * - start-up from PRESET 16 after a supply ramp, 0.2 and 1 mA
     - 255 cycles max
     - 30 cycles
     - ss_hot, 1 mA
     - layout
   * - start-up peak
     - 1.25 V max
     - 1.2130 V / 1.2378 V
     - ff_cold, PRESET 16 / PRESET 12 to 20 (model)
     - layout / model
   * - wake-up, 0.2 to 1 mA in 100 ns, cycles until frozen in the band
     - 25 max (project)
     - 17 / 20
     - ss_hot / ff_cold (model)
     - layout / model
   * - release, 1 to 0.2 mA in 100 ns
     - 25 max (project)
     - 15 / 18
     - ss_hot / ff_cold (model)
     - layout / model
   * - wake-up, 5 uA to 1 mA in 100 ns
     - 100 max (project)
     - 74 / 78
     - ss_hot / ff_cold (model)
     - layout / model
   * - release, 1 mA to 5 uA in 100 ns, cycles / lowest VOUT
     - 500 max / 1.15 V min (project)
     - 310 / 1.1752 V
     - ff_cold / ss_cold
     - model
   * - VIN 1.71 to 1.89 V in 1 us and back at 0.5 mA, cycles after each edge
     - 10 max (project)
     - 6 / 5, model 7 / 6
     - ss_hot, model tt
     - layout / model
   * - the same at 0.2 mA
     - 10 max (project)
     - 8 / 7, model 8 / 8
     - ff_cold, model tt
     - layout / model
   * - hold at 5 uA from PRESET 0: whole code frozen, VOUT in the band and
       within 4 mV over the last 40 cycles
     - 1, 4 mV max (project)
     - 1, 3.91 mV
     - ff_cold
     - layout
   * - hold at 2, 5, 20 and 50 uA, trip points at their means and three
       sigma in
     - every run (project)
     - every run
     - every corner
     - model
   * - comparator offset sigma, upper / lower, 30 samples, four comparators
       on the divider
     - 3 mV max
     - 1.96 / 1.79 mV
     - ss_cold
     - layout
   * - supply current less load, 0.2 mA (four comparators, divider, array
       leakage)
     - 10 uA max
     - 5.96 uA
     - tt
     - layout
   * - logic current, code holding
     - 5 uA max (project)
     - 0.28 uA
     - tt Liberty
     - flow
   * - edges with both comparators asserted
     - 0
     - 0
     - every corner
     - layout
   * - model step per coarse unit at 0.5 mA against the transistor array
     - 15 % max
     - 5e-5 %
     - ss_hot
     - model against the array of extracted units
   * - model droop, 0.5 to 0.6 mA
     - 150 mV max (stretch)
     - 132.2 mV
     - ff_cold
     - model
   * - model hold margin (window less 3 sigma of both trip points and the
       small step), 0.2 to 1 mA / 2 uA to 1 mA
     - 0 mV min (project)
     - 27.8 / 26.7 mV
     - ff_cold
     - model
   * - coarse-boundary step beyond a fine step
     - 5 mV max (project)
     - 3.42 mV
     - ss_hot
     - model
   * - fine bit against its share of the unit / switch share of its bit
     - 5 % / 2 % max (project)
     - 2.28 / 1.92 %
     - ss_cold
     - fine array schematic against the extracted unit
   * - comparator decision at 1 mV overdrive
     - 20 ns max (project)
     - 14.2 ns
     - ss_cold, comparator configuration
     - layout of the comparator
   * - divider thresholds, inner and outer, sigma at VOUT (30 samples, tt)
     - 3 mV / 1 mV max (project)
     - met / 0.41 mV
     - divider configuration
     - layout of the divider
   * - pass unit with its switch, into 1.2 V
     - 62 to 110 kohm (project)
     - 70.35 to 91.21 kohm
     - ff_cold, ss_hot, unit configuration
     - layout of the unit
   * - output cap at 1 MHz
     - 170 to 235 pF (project)
     - 179.4 to 227.0 pF
     - ff_cold, ss_cold and ss_hot, cap configuration
     - layout of the cap
   * - wrong decisions of the core's four comparators at VOUT 1.10, 1.16,
       1.24 and 1.31 V
     - 0 (project)
     - 0
     - every corner, core configuration
     - layout of the core
   * - accumulator failures against its reference model, unknown outputs
       after reset
     - 0
     - 0
     - 
     - Icarus
   * - setup slack at ss_100C_1v60, hold slack at ff_n40C_1v95, 5 % derate
     - 0 ns min
     - 17.4 / 0.123 ns
     - 
     - flow
   * - detailed router violations
     - 0
     - 0
     - 
     - flow

The IP's own current while the code holds at 0.2 mA is 5.96 uA of analog
and 0.28 uA of logic at tt, about 6.2 uA in all. While the code steps every
cycle, in start-up or after a load change, the logic adds up to about
12 uA, and about 1 uA while it waits.

Operation
---------

The comparators evaluate on the rising edge of CLK, and their SR latches hold
their outputs for the whole cycle. The accumulator registers the next code
K, CODE, FINE and the matching thermometer lines together on the falling
edge, half a cycle later, so VOUT has half a period to move before the next
decision. An outer decision takes precedence over an inner one.

.. list-table::
   :header-rows: 1

   * - decision
     - step
     - wait after it
   * - far_below alone (VOUT under 1.1163 V)
     - up by K/8 from K = 4096, by K/16 under it
     - none, and a wait in progress ends at once
   * - far_above alone (VOUT over 1.2973 V)
     - down by the same sizes
     - yes
   * - below alone, first or second in a row
     - up by K/64
     - yes
   * - above alone, first or second in a row
     - down by K/64
     - yes
   * - below or above alone, third in a row and on
     - by K/16
     - yes
   * - neither, or both of a pair
     - hold; the run of equal decisions clears
     - none

Every step is at least one fine unit and is clipped at 0 and 32767. A
decision outside the outer window clears the run, so the first decision
back between the windows steps by K/64. The wait is ceil(1000/2^p) - 1
cycles, with 2^p the leading bit of the new K: none from K = 1024 up (loads
of about 60 uA and more at tt), 15 cycles at K = 64 to 127 (about 2 to 6 uA
at tt). During a wait the comparators still decide, and only a far-below
decision is taken.

K >> 7 coarse units are on, each an inverter, a 2 um pfet_01v8 switch and a
78.5 um res_high_po strip (80.8 kohm with its switch at tt, 70.4 to 91.2
kohm over the corners), and bit j of K mod 128 turns on fine bit j, 2^(7-j)
of the same strips in series behind a switch under 2 % of them. The array
conductance is therefore K/128 of a unit, and a fine unit moves VOUT by
about 11 mV at 2 uA on ff_cold (model). The divider is 80 res_high_po units of
10 kohm, tapped 37, 39, 41 and 43 units above VSS, so the thresholds are
1.2973, 1.2308, 1.1707 and 1.1163 V with VREF at 0.6 V. The code and
thermometer registers are clocked through a clock gate that opens only when
K changes or PRESET loads, and the run and the wait counter through gates of
their own, so a holding loop draws almost no logic current.

While RST_N is low K is 0 and every unit is off, whether the clock runs or
not. After the release the accumulator loads PRESET on two falling edges and
then counts. The system chooses PRESET. A low PRESET (16) brings VOUT up
from below at 0.2 to 1 mA without overshoot, and PRESET 0 suits loads under
about 10 uA. A PRESET above the load's code parks VOUT near VIN until the
loop has stepped down.

Light loads
-----------

The specification's range ends at 0.2 mA, and the loop holds on from there
down to 2 uA, the lightest load simulated. Below about 0.2 mA no coarse
unit is needed, and K counts fine units alone: at 5 uA K is 88 at ff_cold
and 144 at ss_hot, and one fine unit moves VOUT by about 6.8 and 3.3 mV there
(11 mV at 2 uA on ff_cold; model, sign-off run). The model hold margin over 2 uA to 1 mA is
26.7 mV at its worst (ff_cold, sign-off run), so a small step always fits
in the window with three sigma of both trip points.

.. list-table::
   :header-rows: 1

   * - load
     - hold, model, every corner
     - cycles from the reset with PRESET 0, model
     - peak on the way, model
     - transistors
   * - 2 uA
     - frozen in the band, also three sigma in
     - 306 to 446
     - 1.51 to 1.61 V
     - not run
   * - 5 uA
     - frozen in the band, also three sigma in
     - 146 to 206
     - 1.42 to 1.49 V
     - ff_cold: K = 90 after 214 cycles, VOUT 1.2159 to 1.2198 V (CI)
   * - 20 uA
     - frozen in the band, also three sigma in
     - 61 to 86
     - 1.29 to 1.34 V
     - ss_hot, from PRESET 3: K = 500 after 35 cycles, VOUT 1.2132 to 1.2167 V (``make light-load``)
   * - 50 uA
     - frozen in the band, also three sigma in
     - 54 to 62
     - 1.23 to 1.26 V
     - not run

Waits
   After a step the loop waits ceil(1000/2^p) - 1 cycles, with 2^p the
   leading bit of the new K, before it takes the next decision: none from
   K = 1024 up, 1 cycle at K = 512 to 1023, 3 at 256 to 511, 7 at 128 to
   255, 15 at 64 to 127 and 31 at 32 to 63. That is about half the output
   time constant C/(K g), 0.1 us at 1 mA and about 20 us at 5 uA, so at
   light loads the loop lets VOUT answer one step before it takes the next,
   and at 0.2 to 1 mA it decides every cycle as before. A far-below decision
   ends a wait at once.

Start-up at light load
   RST_N leaves every unit off, so VOUT starts near ground, below the outer
   window, where the code steps up every cycle. At 5 uA the output time
   constant is about 20 us, so the code outruns VOUT, and VOUT overshoots to
   1.42 to 1.49 V before the loop steps down with its waits and freezes
   (model; the transistor hold at ff_cold of the sign-off run peaks at
   about 1.52 V). A system
   that powers up into a light load must allow for that overshoot, or hold
   the load in reset until the loop has frozen.

Wake-up from and release to 5 uA
   A wake-up from 5 uA to 1 mA in 100 ns collapses VOUT to about 0.05 V,
   and the loop steps up by K/16 every cycle, by K/8 from K = 4096, and is
   frozen in the band after 74 cycles on transistors at ss_hot and 72 to 78
   cycles in the model at every corner. A release from 1 mA to 5 uA lifts
   VOUT towards VIN, and the loop steps down by the same sizes with its
   waits: frozen in the band after 192 to 310 cycles in the model, with VOUT
   at least 1.175 V throughout. On transistors at ss_hot the release took 194 cycles, with VOUT at least 1.2007 V and at most 1.7065 V (``make light-load``).

Own current against load
   The analog part's VIN current less the load, with the code frozen, is
   5.96 uA at 0.2 mA and tt (supply bench, CI) and 5.96 uA at 5 uA and tt
   (``make light-load``), and 7.1 uA at 5 uA on ff_cold (light-load hold,
   CI). The four comparators and the divider draw it, nearly whatever the
   load. The routed logic adds 0.28 uA while the code holds and about 1 uA
   while it waits (flow, tt Liberty).

Coarse-boundary step
   Each fine bit is a chain of the coarse unit's own strip, but the coarse
   unit's switch is a larger share of its resistance than the fine switches
   are of theirs, so the fine bits read 2.1 to 2.3 % strong and a carry from
   FINE 127 into the next coarse unit adds only about 0.16 of a fine unit.
   In VOUT that step differs from the mean fine step by at most 3.42 mV
   (ss_hot, model), inside the hold margin.

Behaviour outside the characteristics
-------------------------------------

The cases below lie outside the rows of the specification or outside its
ranges. Each gives its figures and the run that made them. "Transistors" means
the whole circuit with every drawn analog block extracted, the fine array's
schematic and the accumulator RTL in co-simulation.

Start-up from a high PRESET
   A PRESET above the load's code turns on more units than the load needs,
   and VOUT rises close to VIN until the loop has stepped down. From PRESET
   128 at 0.2 mA on ff_cold, VOUT rises to about 1.78 V just after the
   release, and the outer steps of K/8 and K/16 take K from 16448 to 2572
   (CODE 20) in about 20 cycles (transistors, hold bench, ``make
   datasheet``, picture below). The rows of the specification start from
   PRESET 16, which brings VOUT up from below without overshoot at 0.2 to
   1 mA.

In-range load changes
   A wake-up from 0.2 to 1 mA in 100 ns still collapses VOUT within the
   first cycle, because the units that hold 0.2 mA supply only 0.5 to 0.7 mA
   even into a shorted output. VOUT falls to about 0.10 V, and the loop is
   frozen in the band again after 17 cycles at ss_hot. A release from 1 to
   0.2 mA lifts VOUT to 1.61 V at ss_hot, and the loop is frozen after 15
   cycles (transistors, sign-off run). The model gives 14 to 20 cycles at
   every corner. The same changes at ff_cold took 20 and 18 cycles (``make load-change``). The always-on domain would still lose its state in a
   wake-up, so a system that switches its load across the range must ramp
   it (see below) or wait for the loop.

The first microsecond of a wake-up
   No clocked loop can hold VOUT through a step faster than its clock. A
   0.8 mA step discharges 200 pF at 4 V/us, and the units on at 0.2 mA have
   an output resistance of about 2.5 kohm, so VOUT collapses within about
   0.3 us (hand estimate; the wake-up runs show VOUT at 0.1 V by the first
   rising edge), before the loop can act. The outer window shortens the
   time to recover, not the depth of the collapse. Faster wake-ups need the
   load ramped, or an asynchronous droop path, which this design does not
   have.

Load ramps
   A linear ramp from 0.2 to 1 mA keeps VOUT in the band only if it is
   slower than 191 us at ss_hot and ss_cold, 216 us at tt and 239 us at
   ff_cold (model, sign-off run). Near these ramps VOUT dips just under
   1.15 V, because at light load the units have an output resistance of
   about 2.5 kohm and VOUT falls about 10 mV a cycle before the loop, which
   decides only on the rising edge after VOUT crosses the threshold, takes
   its first small step. On transistors at ss_hot (``make light-load``) a 191 us ramp, the
   model's slowest that leaves the band there, kept VOUT at or over
   1.1547 V, and a ramp 20 % slower at or over 1.1533 V, so the model's
   figure is conservative by about 5 mV.

Supply steps
   The pass array is resistive and the load draws a nearly constant current,
   so a supply step passes almost entirely to VOUT until the loop has caught
   up. At 0.5 mA, with the loop resting on the upper threshold and VIN
   stepping from 1.71 to 1.89 V in 1 us, VOUT rises by 173 mV to 1.394 V at
   ss_hot, and the code falls from CODE 93 to 68 and is frozen inside the
   band again after 6 cycles. When VIN steps back to 1.71 V, VOUT falls by
   181 mV and the loop takes 5 cycles. At 0.2 mA on ff_cold the figures are
   1.366 V in 8 cycles and 161 mV in 7 cycles (transistors, sign-off run).
   In a window narrowed by three sigma of offset the step up at 0.2 mA can
   take 11 or 12 cycles (model). The bench's CLK, RST_N and PRESET stay at
   1.71 V while VIN is at 1.89 V, and the logic's outputs follow VIN.

Load pulses and the output capacitor
   A load pulse shorter than the output time constant (0.1 to 0.7 us from 1
   to 0.2 mA) is carried by the output capacitor alone, about 4.4 to 5.5 mV
   per pC (228.5 pF at ss, 180.8 pF at ff_cold, model bench of the sign-off
   run, with the extracted cap and the array's own capacitance). 0.2 mA for
   100 ns (20 pC) therefore takes VOUT down by about 90 to 110 mV whatever
   the loop does. VOUT rests anywhere inside the window, so only about 19 mV
   is left to the band below the lower threshold: a pulse may draw at most
   about 3.4 pC (ff_cold) for VOUT to stay in the band from the worst resting
   point, and about 9 pC from the middle of the window. These are hand
   estimates from the model's capacitance, not simulated.

Noise-driven steps
   Once frozen, VOUT rests where the last small step left it, and
   comparator noise, which no transient run shows, can fire a single step
   from near a trip point. The model estimates each comparator's noise at
   VOUT from ``.noise`` at 201 to 240 uV rms over the corners. With the
   largest, the chance of a noise-driven step is 2e-5 per cycle at 1 mV from
   a trip point and 1e-16 at 2 mV (model). These are estimates that leave
   out the StrongARM's own noise during a decision. Every hold run of the
   sign-off run rests at least 5 mV inside its corner's mean trip point. A
   noise-driven step moves VOUT by a small step away from the trip point it
   crossed, and resets the run of equal decisions, so it cannot start a
   fast step.

Logic current
   The accumulator's code and thermometer registers are clocked through a
   clock gate, and the run of equal decisions and the wait counter through
   gates of their own, so while the code holds only the clock tree's root
   and the reset synchroniser toggle, and the routed accumulator draws
   0.28 uA at tt. While the code steps every cycle the logic draws about
   12 uA, and about 18 uA when every step moves 32 thermometer lines (flow,
   tt Liberty, routed with parasitics, from the flow run of the same RTL with
   small steps of K/256).

Curves
------

Each picture names the bench run that made it in its footnote. All are
transistor runs with every drawn analog block extracted, the fine array's
schematic and the accumulator RTL in co-simulation, made by the runs of
``make datasheet`` on 2026-12-21 on the circuits of commit 7b043eb, except
the step per coarse unit, which also shows the model. The code axis is the
whole code K. The coarse loop of fast steps (CI of aa409b4) gave 6 cycles
for the load step on ff_cold, 49 for the start-up at 1 mA on ss_hot, 31
for the wake-up and release and 9 and 8 for the supply steps at ss_hot.

Hold from PRESET 128 at 0.2 mA on ff_cold, where one unit is largest. VOUT
sits near VIN until the outer steps have taken K down from 16448 to 2572
(CODE 20), and then holds at 1.1836 V with no code change:

.. image:: datasheet_hold.png

The 0.5 to 0.6 mA load step on ff_cold (droop 132.2 mV, 4 cycles):

.. image:: datasheet_load_step.png

Start-up from PRESET 16 at 1 mA on ss_hot (30 cycles, no overshoot):

.. image:: datasheet_startup.png

Step of VOUT per coarse unit against load at every corner, from the model
and from the array of extracted units that the model bench simulates at
0.2, 0.5 and 1 mA (``make model-records``). A small step is a 64th of K,
about 1.5 % of the dropout at every load:

.. image:: datasheet_step_per_code.png

Offset of both comparators, 30 mismatch samples at tt, referred to the tap,
with all four comparators on the divider:

.. image:: datasheet_offset.png

Supply steps from 1.71 to 1.89 V and back at 0.5 mA, each corner from one
code above its highest resting code (PRESET 96 at ss_hot and 93 at ss_cold),
so the loop rests on the upper threshold before the step: 6 cycles up and 5
down at both corners:

.. image:: datasheet_supply_step.png

In-range load changes at ss_hot (17 cycles for the wake-up and 15 for the
release):

.. image:: datasheet_load_change.png

Load changes to and from 5 uA at ss_hot, with K on a log scale (74 cycles
for the wake-up, 194 for the release):

.. image:: datasheet_light_load.png

Layout
------

Every analog block is drawn with the kit's device generators by a short
Magic script, checked by its own sign-off configuration (zero DRC errors in
KLayout and Magic, an LVS match and a row of its own), and extracted with
capacitance only for every whole-circuit row. The analog core places the
blocks and joins them with straight routes, and ``make layout`` writes its
GDS and LEF (``build/layout/ldo_analog.gds`` and ``.lef``) for an
integrator. Its pins are ``vin``, ``vss``, ``vout``, ``vref``, ``clk``,
``above``, ``below``, ``far_above``, ``far_below`` and ``on0`` to
``on255``, the thermometer lines in order along the bottom edge, where the
accumulator is to be placed. The accumulator is placed and routed on
sky130hd by the flow script, and the fine array is a schematic cell until it
is drawn. Neither is part of the core's GDS.

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - area
     - layout
   * - comparator (four)
     - 138.8 x 65.7 um
     - 9,113 um2 each
     - load resistors interleaved in one row with dummies, input pair and
       cascodes in ABBA order, StrongARM pairs mirrored about the tail
   * - divider
     - 159.8 x 50.3 um
     - 8,040 um2
     - 84 units in one row, two dummies at each end, the four taps
       mirrored about the centre
   * - pass unit
     - 1.4 x 90.4 um
     - 127 um2 in the row
     - inverter and switch in one column at the ``on`` edge, one 78.5 um
       strip up to the VOUT rail, well and substrate taps in every unit
   * - pass array
     - 358.8 x 91.7 um
     - 32,889 um2
     - 256 units in order, VIN and VOUT on 5 um metal3 straps (1.7 mV from
       end to end at 1 mA)
   * - output cap
     - 338.4 x 356.6 um
     - 120,673 um2
     - 110 MIM units in 10 columns of 11, VOUT on metal4 on three sides, VSS
       ring
   * - analog core
     - 578.1 x 580.2 um
     - 335,413 um2
     - the blocks above

The core holds the array at its bottom edge and the cap above it, whose side
straps carry VOUT down to the array's VOUT strap. The ``vout`` pin sits on
the array's strap, so the load current never flows through the cap's straps
or the divider's sense wire, and the divider takes VOUT from the cap's top
strap. The four comparators sit in one row above the divider face down,
the inner pair mirrored in the middle and the outer pair beyond it, which
makes the core wider than the array. The inner taps run on one metal2
track and the outer taps on another, each between VSS shields: 7.6 to
7.8 fF of route for an inner tap and 25.5 to 25.7 fF for an outer one
(``signoff extract`` of the core at commit 5a56caa).

.. image:: layout_ldo_analog.png

.. image:: layout_ldo_comparator.png

.. image:: layout_ldo_divider.png

.. image:: layout_ldo_output_cap.png

.. image:: layout_ldo_pass_array.png

One pass unit, 1.4 um wide, with its transistors at the bottom:

.. image:: layout_ldo_pass_unit.png
