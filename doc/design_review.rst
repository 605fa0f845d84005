Design review findings
======================

The architecture of the windowed LDO was reviewed before any circuit was
drawn, by hand calculation and cycle-by-cycle arithmetic only. A second
reading of the architecture and the specification added cases C1 to C4, and a
reading of the first whole schematic and of its waveforms from a clean CI run
added V1 to V8. Each finding is kept here with the case that shows it, its
severity, what we changed, and the test or run that now covers it. Figures
in R1 to C4 come from block simulations of the schematic made while sizing or
from the schematic runs of 2026-12-20 unless the row names a later run, and
figures in V1 to V8 come from the runs named in ``doc/results.rst``. A
reading of the signed-off release added W1 to W3, and a reading of the work
beyond the specification (fast acquisition, the drawn core and the coarse and
fine array) added B1 to B6, by hand calculation. A reading of the architecture of
the wide-range loop (fine code, steps in proportion to the code, waits and
an outer window) added L1 to L5, by a first-order check of the rule.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A NAND SR latch behind a PMOS-input StrongARM sees its forbidden input
       for the whole reset phase, so ``above`` and ``below`` are both high when
       the accumulator samples them and the code never leaves PRESET.
     - serious
     - The StrongARM has a PMOS input pair and outputs that reset low, and a
       NOR latch holds in that state.
     - hold bench, figure ``both_asserted`` (falling edges after the release
       with both outputs high), at every corner.
   * - R2
     - A StrongARM with 30 um2 input devices kicks the 200 kohm taps by tens of
       millivolts at every evaluation while VREF barely moves, so the loop
       settles below the band.
     - fatal
     - A static PMOS preamplifier with resistor loads and cascodes takes the
       kick on its own outputs. The tap moves by under 5 mV at the clock
       edges and is settled again long before the next decision.
     - offset bench (mean trip point of each comparator on the real divider
       and VREF source), hold bench ``regulating`` and ``vout_min`` at tt.
   * - R3
     - Regulation judged against the window's own edges (1.17 to 1.23 V) fails
       a code frozen one step inside the window, for example code 113 at
       1.2302 V on ff_cold at 1 mA.
     - serious
     - The window stays 1.2 V plus and minus 30 mV. The regulation rows judge
       a frozen code with VOUT inside the band of 1.15 to 1.25 V.
     - rows ``regulation`` and ``regulation_typical`` (hold bench, all loads).
   * - R4
     - Thermometer lines loaded from the registered code move the array 1.5
       cycles after a decision, and at ff_cold and 0.2 mA the loop cycles over
       five codes with 126 mV of ripple.
     - serious
     - The code and the 255 thermometer registers load on the same falling
       edge from the same next code.
     - Icarus bench ``tests/logic/tb_accumulator.sv`` (lines equal the
       thermometer of the code after every edge, one line moves per step),
       hold bench ``code_changes`` at ff_cold and 0.2 mA.
   * - R5
     - The CPU time of the sign-off run was counted for the hold bench only
       and overran 240 CPU minutes.
     - serious
     - A CPU bound per bench, offsets found by bisection, circuit faults aimed
       at the typical corner alone.
     - CPU time of each bench from the full sign-off run, in
       ``doc/results.rst``.
   * - R6
     - Starting from PRESET 128 at ff_cold and 0.2 mA parks VOUT at 1.77 V for
       about 105 cycles after the release.
     - serious
     - The start-up rows run from PRESET 16, so VOUT rises from below. The
       datasheet must state that a high PRESET parks VOUT near VIN.
     - startup bench, ``settle_cycles`` and ``vout_peak``, at every corner.
   * - R7
     - Approached from below, the settled code at ss_hot, 1.71 V and 1 mA is
       about 196. Approached from above it is about 220, which is the case
       that the 230 limit must cover.
     - serious
     - The ``code_low_supply`` row starts from PRESET 255.
     - hold bench at 1.71 V, 1 mA and PRESET 255, figure ``code``.
   * - R8
     - The unit that is always on holds VOUT at 1.73 V with no load, and a
       release from 1 to 0.2 mA takes about 90 cycles to come back.
     - minor
     - None in this array. A switch-off below code 0 belongs with the coarse
       and fine array. The datasheet states the behaviour.
     - C3 below.
   * - R9
     - Divider units 0.35 um wide add 1.7 mV sigma at VOUT, which the
       position budget left out.
     - minor
     - Divider units are 1.41 um wide (0.36 and 0.34 mV sigma at VOUT on the
       two thresholds, from 30 samples of the extracted divider at tt).
     - offset bench, whose trip points include the divider's mismatch, and
       the sigma rows of ``signoff/ldo_divider.toml``.
   * - C1
     - RST_N released next to a falling clock edge lets every code flop take
       its old or new bit, so a code of 127 or 128 can become 255 or 0.
     - serious
     - A two-flop synchroniser on the accumulator's own edge. The PRESET load
       is selected only by the synchronised signal, so every flop loads PRESET
       again on the edge after a marginal release, before the first count.
     - ``tests/logic/tb_reset.sv``: release 1 ps before, at and 1 ps after a
       falling edge must give PRESET at the first counting edge.
   * - C2
     - With VIN up, RST_N low and the clock not running yet, the flops power
       up at random and about half of the units are on, so VOUT sits near VIN.
     - serious
     - The code and thermometer flops are cleared asynchronously while RST_N
       is low, so only unit 0 is on until the clock runs. PRESET is loaded on
       the clock edges after the release.
     - ``tests/logic/tb_reset.sv`` (known outputs with no clock), startup
       bench with the clock starting 5 us after the supply ramp, figure
       ``vout_peak``.
   * - C3
     - Load changes between 0.2 and 1 mA lie inside the specified range. A
       release from 1 to 0.2 mA leaves about 110 units on at ff_cold, and a
       wake-up from 0.2 to 1 mA can pull VOUT far down, since 22 units supply
       at most 0.55 mA.
     - serious
     - Beyond the specification, the loop steps by (N + 1)/16 from the
       third equal decision in a row, so both changes are frozen in the band
       again after 30 to 34 cycles instead of up to 150. The wake-up still
       collapses VOUT to about 0.1 V within the first cycle, which the
       datasheet states.
     - project rows ``wake_up`` and ``release`` (transistors at ss_hot) and
       ``model_wake_up`` and ``model_release`` (every corner), ``make
       load-change`` (figures in ``doc/results.rst``).
   * - C4
     - The model's offset taken from the input pair's area leaves out the
       preamplifier's loads and the latch, so its hold margin can be too
       optimistic while the offset rows still pass.
     - serious
     - The model takes the mean and sigma of each comparator's trip point
       from five seeded mismatch runs of the comparator pair on the divider
       and the VREF source, at each corner. The area formula is a sizing
       estimate only.
     - model bench figures ``upper_sigma_mv`` and ``lower_sigma_mv``, and the
       project row ``model_hold_margin`` (at least 0 mV at every corner).
   * - V1
     - The divider's 1 um units have no generator width (Magic draws
       res_high_po at 0.35, 0.69, 1.41, 2.85 and 5.73 um only), so the
       divider cannot be drawn as netlisted.
     - serious
     - Every unit is 1.41 by 42.2 um (10.0 kohm at tt), 0.28 % sigma with the
       combined models that sign-off simulates.
     - LVS of ``signoff/ldo_divider.toml``, and the offset rows, which run on
       the extracted divider.
   * - V2
     - The bench load ``i={...}*tanh(...)`` lost its tanh factor, so every
       bench with VIN up at time zero started with VOUT between -2.4 and
       -7.9 V, and the start-up bench pulled VOUT below ground while RST_N was
       low.
     - serious
     - The load is written without braces, as a logistic in VOUT. A run whose
       VOUT leaves -0.3 V to VIN + 0.3 V is void, and the step time comes
       from the deck, not from the load current.
     - ``tests/test_measure.py`` (VOUT outside the rails, a load at one
       unit's current until the PRESET load), every whole-circuit bench.
   * - V3
     - Clean CI runs took 39, 47 and 72.5 minutes (up to 497 CPU minutes), so
       a machine with 2 cores could not land the project.
     - serious
     - KLU and the analog time-step tolerance in the whole-circuit benches, a
       start-up run that ends once the code has held for 25 cycles, shorter
       step and supply runs, and both offset searches in one transient.
     - CPU time of each bench from the clean CI run, in ``doc/results.rst``.
   * - V4
     - The loop freezes as soon as VOUT enters the window, so at 1 mA VOUT
       rests 0.9 to 3.7 mV inside a threshold, where comparator noise that no
       transient shows will fire single steps.
     - serious
     - None in the circuit. The model estimates each comparator's noise at
       VOUT from ``.noise`` (204 to 243 uV rms over the corners) and the
       chance per cycle that noise fires a step: 1.3e-6 to 2.0e-5 at 1 mV from a trip
       point and under 1e-16 at 2 mV. A noise-driven step moves VOUT one code
       away from the trip point it crossed, so it costs at most one extra
       code after a freeze and cannot start a limit cycle while the step fits
       in the window.
     - hold bench figure ``rest_mv`` and the model bench's noise and
       probability figures, in ``doc/results.rst`` and the datasheet.
   * - V5
     - The accumulator's 8 code and 255 thermometer flops are clocked at
       1 MHz, and no figure counted them. The routed accumulator drew 10.6 uA
       at tt in a hold, nearly three times the analog part.
     - serious
     - The code and thermometer registers load through the library's clock
       gate, which opens only for the PRESET loads and for a step. A hold
       draws 0.20 uA and a step every cycle 11.8 uA (tt, routed).
     - flow bench figures ``logic_hold_ua`` and ``logic_step_ua``, the
       project row ``logic_hold_current`` (at most 5 uA), and the logic
       bench's check that the registers see no clock edge while the code
       holds.
   * - V6
     - The offset bench fed VREF through 1 kohm and 2 pF, the whole-circuit
       fixture through 2 kohm, so trip points were not measured as the loop
       sees them.
     - minor
     - One source, ``benches/reference.spice``, in every bench.
     - offset, decision and whole-circuit benches.
   * - V7
     - The 256-wide port lists of the analog top, the top level and the logic
       wrapper were kept by hand, and SPICE connects them by position.
     - minor
     - ``scripts/gen_netlists.py`` writes those statements with the array.
     - ``make netlist`` (part of ``make build`` in CI) compares them with the
       committed netlists.
   * - V8
     - Docs judged CPU times against a bound from a document that the
       repository does not hold, and gave code 60 at ff_cold and 0.5 mA where
       a clean run froze at 57.
     - minor
     - Each number that verification needs is given once in the project's
       own docs, and every figure names the run that made it.
     - ``doc/results.rst``.
   * - W1
     - The model took each trip point's sigma from five seeded samples, which
       read 16 to 18 % under the offset rows' 30 samples (1.52 and 1.38 mV
       against 1.81 and 1.67 mV at ff_cold), so ``model_hold_margin`` stood
       about 3.6 mV too high.
     - serious
     - The model takes each comparator's preamplifier balance point at VOUT
       from an operating point in 30 seeded mismatch samples, and the
       StrongARM's and latch's share, the trip point less the balance point,
       from the transient search of the first eight of them, taken at its
       one-sided upper bound of 90 % confidence. The margin rests on both
       combined.
     - model bench figures ``upper_sigma_mv`` and ``lower_sigma_mv`` (with
       ``trip_samples``) beside the offset rows of the same run, and the
       project row ``model_hold_margin``.
   * - W2
     - The same commit took 215 to 219 CPU minutes on one machine and 112 on
       another of the same kind, so a 2-core machine of the slower sort would
       finish within ten minutes of the landing limit, and each new bench
       eats that margin.
     - serious
     - The budget is judged on the machine that runs CI, under 200 CPU
       minutes, and every new run is paid for by a measured saving.
     - the CPU table of ``doc/results.rst`` from the clean CI run, and
       ``ci_time`` on ``signoff/pending`` while the budget is missed.
   * - W3
     - A load pulse shorter than the output time constant is carried by the
       200 pF alone (0.2 mA for 100 ns takes VOUT down by about 100 mV), and
       the loop regulates VOUT as sampled at its rising edges. The datasheet
       gave no figure for either.
     - minor
     - The datasheet states the charge that a load pulse may draw for VOUT
       to stay in the band, and how a load that pulses in step with the
       clock moves the resting level.
     - ``doc/datasheet.rst``, behaviour outside the characteristics.
   * - B1
     - Magic draws a 0.35 um res_high_po as sky130_fd_pr__res_high_po_0p35,
       whose model reads 14 % above the generic one that the pass unit
       simulates, so the drawn unit would be about 100 kohm at tt and the
       settled code at 1.71 V and 1 mA about 242, over the limit of 230.
     - fatal
     - Checked before drawing: the kit's discrete 0p35 model reads 11 %
       above the generic res_high_po, but in the combined library that
       sign-off loads the 0p35 name is the generic model at w = 0.35, so a
       re-size to 89 kohm on one set would put the unit off centre on the
       other. The unit is one 78.5 um strip drawn with the generator and
       named by its model: 80.8 kohm at tt in sign-off and 89.1 kohm on the
       discrete models. Sign-off's settled code is at most 185 (ss_hot), its
       highest resting code 189, and its hold margin 5.3 mV at ff_cold. The
       discrete models would take the resting code to about 220.
     - ``signoff/ldo_pass_unit.toml`` (the unit's resistance on the
       extracted layout at every corner, 62 to 110 kohm), ``code_low_supply``
       and ``model_resting_code``, the hold at ff_cold and 0.2 mA and
       ``model_hold_margin``, all on the extracted unit, and ``make
       unit-models`` for the discrete models.
   * - B2
     - Four load-change and two supply-step transistor runs of about 80 us
       would add about 16 CPU minutes to a CI already over its budget.
     - serious
     - The model judges the new rows at every corner in CI, one transistor
       run of each event stands beside it at ss_hot, and ``make
       load-change`` runs the transistors at ss_hot, ff_cold and ff_cold at
       1.71 V. The new runs start near their operating code and end once
       settled, and the offset bench runs both searches in one transient.
     - project rows ``wake_up``, ``release``, ``supply_step_up`` and
       ``supply_step_down`` (ss_hot) and their ``model_`` rows (every
       corner), ``make load-change`` in ``doc/results.rst``.
   * - B3
     - The run of equal decisions is state. Behind the register clock gate,
       which opens only for a code change, a hold would never clear it, and
       the first decision after a hold would take a fast step of up to 45 mV.
     - serious
     - The run of equal decisions and its direction load through a clock
       gate of their own, which opens whenever either changes, so the first
       hold after a run clears it while the code registers stay gated. It
       clears with RST_N and stays clear while PRESET loads. The model keeps
       the same state.
     - ``tests/logic/tb_accumulator.sv`` (a hold followed by the same
       decision steps by one, a reversal in a fast run, a reset and a PRESET
       load inside a run), the step bench's recovery on transistors beside
       the model's.
   * - B4
     - A 1.6 Mohm fine unit steps VOUT by about 34 mV at 10 uA on ff_cold,
       against a window of about 37 mV after offsets.
     - serious
     - The fine unit is bit 0 of a binary fine array, 128 of the coarse
       unit's strips in series (about 9 to 12 Mohm with the switch), so one
       fine unit moves VOUT by about 11 mV at 2 uA on ff_cold, and the model
       hold margin over 2 uA to 1 mA is 26.7 mV there (model bench of this
       page's sign-off run).
     - project rows ``model_hold_2ua`` to ``model_hold_50ua`` with their
       ``_narrow`` twins, ``model_hold_margin_light`` and, on transistors,
       ``light_hold`` at 5 uA on ff_cold.
   * - B5
     - A supply step of 0.18 V from ff_cold's 1.89 V reaches 2.07 V, above
       the 1.95 V rating of the 01v8 devices, and the logic's bridge levels
       stayed at the corner's vdd while VIN moved.
     - serious
     - The supply-step bench always runs VIN from 1.71 to 1.89 V and back,
       whatever the corner's vdd. The logic's output lines are scaled by VIN,
       and its reset, preset and comparator inputs are read against half of
       VIN. The bench's clock alone is read against half its own level, which
       moves its edges by at most 0.05 ns.
     - project rows ``supply_step_up`` and ``supply_step_down`` at ss_hot,
       ``make load-change`` at ff_cold with vdd 1.71 V.
   * - B6
     - With fast steps down the run from PRESET 255 can overshoot into the
       window and end on single steps from below, several codes under the
       highest code that can rest there, so ``code_low_supply`` would pass
       on a milder case than it stands for.
     - serious
     - The model reports the highest code at which VOUT can rest inside the
       window at 1.71 V and 1 mA at each corner, and a project row holds it
       to the same 230.
     - project row ``model_resting_code`` beside ``code_low_supply``, and
       the datasheet's settled-code row.
   * - L1
     - Start-up from PRESET 16 at ff_cold and 0.2 mA with eighths below the
       outer window counted into the run: the first decision between the
       windows is then the fourth equal one and steps by a sixteenth, and
       VOUT peaks at about 1.26 V against the 1.25 V row.
     - serious
     - A decision outside the outer window clears the run, so the first
       decision between the windows steps by the small step, and the outer
       step is an eighth only from K = 4096 up, a sixteenth under it. The
       rule was chosen with the model (``doc/design_notes.rst``), where the
       failing case gives 1.279 V and the chosen rule 1.238 V at most.
     - project row ``model_startup_peak_presets`` (PRESET 12 to 20, 0.2 and
       1 mA, every corner), ``make model-crossings`` and ``make
       model-rules`` at the crossings, the start-up rows on transistors.
   * - L2
     - At ff_cold and 0.2 mA a loop toggling by a small step (about 2.7 mV)
       inside one coarse code shows the same CODE on every edge, so frozen
       figures that read CODE alone pass the limit cycle they exist to
       exclude.
     - serious
     - Every frozen-code figure reads the whole code K (CODE and FINE), in
       ``benches/measure.py``, the benches' early ends and the model.
       CODE alone stays the figure of ``code_low_supply``.
     - ``tests/test_measure.py`` on ``tests/cases/hold_fine_toggle.dat``
       (CODE 21 held while FINE toggles between 106 and 117 must read 40
       changes and no regulation), and the hold rows on transistors.
   * - L3
     - The light-load transistor runs (hold at 5 and 20 uA, a wake-up from
       5 uA, a release to 5 uA, an own-current run) add 32 to 35 CPU
       minutes to a CI that was near its budget.
     - serious
     - CI keeps the hold at 5 uA on ff_cold and the wake-up from 5 uA on
       ss_hot on transistors, and the model judges every light load at every
       corner. The other transistor runs are ``make light-load``, recorded in
       ``doc/results.rst``.
     - the CPU table of ``doc/results.rst``, ``ci_time`` on
       ``signoff/pending``.
   * - L4
     - Fine bits on the generator's 0.35 um model against coarse units on the
       generic one put the fine-to-coarse ratio about 3 % off, and a coarse
       boundary then steps by up to about 18 mV.
     - minor
     - The fine bits are the coarse unit's own strip in series (one strip of
       the summed length left the bits 3.5 % strong and made every carry step
       VOUT the wrong way). The bits read 2.1 to 2.3 % strong against the
       extracted unit, whose switch is a larger share of it, and the model
       reports the boundary step.
     - project rows ``fine_ratio_error`` and ``fine_switch_share`` (fine
       array bench against the extracted unit, every corner) and
       ``model_boundary_step``.
   * - L5
     - The offset bench measured each comparator on a divider of its own,
       while the outer taps sit 20 kohm from the inner ones on the drawn
       string, so the outer preamplifiers' input current and kick could move
       the inner trip points unseen.
     - minor
     - The offset bench and the model bench's trip-point deck put all four
       comparators on one divider, clocked and loaded as in the core, and
       search the upper and the lower trip point in turn. In a paired run at
       tt the outer pair moved the upper mean by 0.010 mV and the lower one
       by less than 0.001 mV.
     - locked rows ``offset_upper`` and ``offset_lower``, the model's trip
       statistics and ``model_hold_margin``.
