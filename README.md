# Windowed digital LDO on SKY130

A capless digital LDO for the always-on domain of a SKY130 processor. It
delivers 1.2 V from a 1.71 to 1.89 V supply at 0 to 70 C, for loads of 0.2 to
1 mA, and draws a few microamperes of its own.

An ordinary digital LDO compares VOUT with one clocked comparator and settles
into a limit cycle of plus or minus one code. Here two clocked StrongARM
comparators watch VOUT against a window of 1.2 V plus and minus 30 mV. Below
the window the accumulator adds one pass unit, above it removes one, and inside
it holds the code. Once VOUT is inside the window the code stops moving, so the
loop adds no ripple. Hold needs one code step of the 256-unit pass array to stay
well inside the window, which is hardest at 0.2 mA and 1.89 V on the strong
corner.

The loop's code K counts fine units, 128 to a coarse unit. Its top eight
bits switch whole units of the 256-unit array through a thermometer, and
its low seven bits drive a binary-weighted fine array of the same resistor
strip, so the array's conductance is K times a 128th of a unit and the loop
holds from 2 uA to 1 mA. Every step is a fixed fraction of K, so it moves
VOUT by about the same fraction of the dropout at every load: the first two
equal decisions in a row step by K/64 (at least one fine unit), and from
the third on by K/16. A hold or a reversal brings the step back to K/64,
so the loop still ends on small steps and holds. After a step the
accumulator waits ceil(1000/2^p) - 1 cycles, with 2^p the leading bit of K,
about one output time constant, so at light load it does not stack steps
before VOUT has answered. Two more comparators on the divider's outer taps
(1.1163 and 1.2973 V) tell a collapse from an approach: below the outer
window the code steps up every cycle, by K/8 from K = 4096 up and K/16
under it, and a wait ends at once; above it the code steps down by the same
sizes with the wait. A wake-up from 0.2 to 1 mA or a release back is frozen
in the band again after about 20 cycles, and a wake-up from 5 uA after
about 80.

```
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
```

## Blocks

| block | file | contents |
|---|---|---|
| comparator | `netlist/ldo_comparator.spice`, `layout/ldo_comparator.tcl` | PMOS preamplifier with resistor loads and cascodes, PMOS StrongARM, NOR SR latch, res_high_po bias branch; drawn and extracted |
| divider | `netlist/ldo_divider.spice`, `layout/ldo_divider.tcl` | 80 res_high_po units of 10 kohm, 1.41 um by 42.2 um, taps 37, 39, 41 and 43 units above VSS (thresholds 1.2973, 1.2308, 1.1707 and 1.1163 V), two dummies at each end; drawn and extracted |
| pass unit | `netlist/ldo_pass_unit.spice`, `layout/ldo_pass_unit.tcl` | inverter, 2 um pfet_01v8 switch, one 0.35 by 78.5 um res_high_po strip (80.8 kohm with its switch at tt in sign-off, 89.1 kohm on the kit's discrete resistor models); drawn and extracted |
| pass array | `netlist/ldo_pass_array.spice`, `layout/ldo_pass_array.tcl` | 256 pass units in one row, thermometer lines in order along the bottom edge, VIN and VOUT on 5 um metal3 straps; drawn |
| fine array | `netlist/ldo_fine_array.spice` | seven binary-weighted bits, each an inverter, a pfet_01v8 switch under 2 % of its resistor and 2^(7-j) of the pass unit's strips in series for bit j; a schematic cell beside the drawn core |
| output cap | `netlist/ldo_output_cap.spice`, `layout/ldo_output_cap.tcl` | 110 cap_mim_m3_1 units of 30 x 30 um (200 pF) in 10 columns of 11, VOUT on metal4 on three sides, VSS ring; drawn and extracted |
| analog top | `netlist/ldo_analog.spice`, `layout/ldo_analog.tcl` | the four comparators, divider, pass array and cap, placed and joined with straight routes, with GDS and LEF; the benches simulate `netlist/ldo_analog_routed.spice`, the same subcircuit with the routes' extracted capacitance, and `netlist/ldo_top.spice` adds the fine array and the logic |
| accumulator | `rtl/ldo_accumulator.sv`, `flow/` | 15-bit code K that steps by K/64 and, from the third equal decision in a row, by K/16 between the windows, and by K/8 or K/16 outside the outer window, clipped at 0 and 32767; waits after steps; 255 thermometer and 15 code registers on the falling edge behind a clock gate that opens only on a change; the run and the wait counter behind gates of their own; reset synchroniser, asynchronous clear; routed on sky130hd by `flow/run.sh` |
| model | `model/` | behavioural model of the loop and its step rule, with its bench that simulates the blocks at each corner, and a sweep of candidate step rules, fine bits and outer taps over the corners and crossings |
| co-simulation | `rtl/ldo_accumulator_cosim.sv`, `netlist/ldo_logic.spice` | the accumulator in Icarus under ngspice's d_cosim, with bridges |

`scripts/gen_netlists.py` writes the pass array, the routed view of the analog
top and the 256-wide statements of the analog top, the top level and the logic
wrapper, and `make netlist` checks them against the committed files. Each
drawn cell is a short Magic script on the kit's device generators, and `make
layout` writes its GDS under `build/`. Each has its own sign-off
configuration in `signoff/` with zero DRC errors (KLayout and Magic), an LVS
match and one row of its own.

| cell | size | area | matching and layout |
|---|---|---|---|
| comparator | 138.8 x 65.7 um | 9,113 um2 | load resistors interleaved ABBA in one row of 0.35 um strips with the bias resistor and dummies; input pair ABBA ABBA with dummies; cascodes ABBA; StrongARM pairs mirrored about the tail |
| divider | 159.8 x 50.3 um | 8,040 um2 | one row of 84 units, two dummies at each end, taps leaving from mirrored places about the centre |
| pass unit | 1.4 x 90.4 um | 127 um2 in the row | inverter and switch in one column at the `on` edge, the strip running up to the VOUT rail; units abut, with their own well and substrate taps |
| pass array | 358.8 x 91.7 um | 32,889 um2 | 256 units in order, `on0` to `on255` on metal2 along the bottom edge |
| output cap | 338.4 x 356.6 um | 120,673 um2 | top-plate contacts over a fifth of each plate, so that metal4 over the plates adds 2.4 pF and not 9 pF |
| analog core | 578.1 x 580.2 um | 335,413 um2 | array at the bottom edge, cap above it, divider on the cap's VOUT strap (the sense point), the four comparators in one row above the divider, face down, the inner pair mirrored in the middle and the outer pair beyond it, with the inner and the outer tap routes on shielded tracks of their own |

![analog core layout](doc/layout_ldo_analog.png)

![comparator layout](doc/layout_ldo_comparator.png)

![divider layout](doc/layout_ldo_divider.png)

![output cap layout](doc/layout_ldo_output_cap.png)

![pass array layout](doc/layout_ldo_pass_array.png)

## Ports

| port | direction | description |
|---|---|---|
| VIN | supply | 1.71 to 1.89 V, feeds the array, comparators and logic |
| VSS | ground | |
| VOUT | output | 1.2 V, 0.2 to 1 mA |
| VREF | input | 0.6 V from the system reference |
| CLK | input | 1 MHz; comparators decide on the rising edge, the code moves on the falling edge |
| RST_N | input | active low; clears K to 0 (every unit off) at once, with or without a clock |
| PRESET[7:0] | input | loads K = 128 PRESET + 64 (PRESET and a half coarse units) on the first two falling edges after RST_N rises; must be steady by then |
| CODE[7:0] | output | K/128, the coarse units fully on, for test and telemetry |
| FINE[6:0] | output | K mod 128, the fine bits that are on, for test and telemetry |

CODE N with FINE F turns on N whole units and F/128 of another. The system
chooses PRESET: a low one (16) brings VOUT up from below without overshoot at
0.2 to 1 mA, PRESET 0 suits loads under about 10 uA, and one above the load's
code parks VOUT near VIN until the loop has stepped down. Every frozen-code
figure reads CODE and FINE together, because the loop can move in its fine
bits alone.

## Results

Worst case of each row over the corners tt, ss_cold, ss_hot and ff_cold, from
the sign-off run of the clean CI run of commit 03d77e8 on 2026-12-21. That run
simulates the extracted layouts of the four comparators, the divider, the
pass unit (all 256 instances of the array) and the output cap, joined by the
analog top with the extracted capacitance of its routes, the fine array's
schematic, and the accumulator RTL in co-simulation. Rows marked "project"
are the project's own, in `signoff/ldo.toml` and the drawn blocks'
configurations, and "model" rows come from the behavioural model at the four
corners. The per-corner figures, the light-load runs outside CI, the rule
sweep and the CPU time of each bench are in `doc/results.rst`.

| row | limit | worst | where |
|---|---|---|---|
| regulation (whole code frozen, VOUT in 1.15 to 1.25 V), 0.2 / 0.5 / 1 mA | 1 | 1 | every corner |
| code changes (CODE and FINE), last 40 of 200 cycles | 0 | 0 | every corner |
| ripple | 4 mV | under 0.002 mV | every corner |
| lowest VOUT | 1.15 V | 1.1759 V | ss_cold, 1 mA |
| highest VOUT | 1.25 V | 1.2198 V | ss_hot, 0.2 mA |
| settled CODE at 1.71 V, 1 mA, from PRESET 255 | 230 | 189 | ss_hot |
| highest CODE that can rest in the window there (project, model) | 230 | 190 | ss_hot |
| droop, 0.5 to 0.6 mA in 100 ns | 200 mV | 132.2 mV | ff_cold |
| recovery after the step | 60 cycles | 6 | ss_cold |
| start-up from PRESET 16 | 255 cycles | 30 | ss_hot, 1 mA |
| start-up peak | 1.25 V | 1.2130 V | ff_cold, 1 mA |
| offset sigma, upper comparator, four comparators on the divider | 3 mV | 1.96 mV | ss_cold, 30 samples |
| offset sigma, lower comparator, four comparators on the divider | 3 mV | 1.79 mV | ss_cold, 30 samples |
| supply current less load, 0.2 mA (four comparators and divider) | 10 uA | 5.96 uA | tt |
| both comparators asserted at a falling edge (project) | 0 | 0 | every corner |
| wake-up, 0.2 to 1 mA in 100 ns, until frozen in the band (project) | 25 cycles | 17 / 20 | ss_hot / ff_cold model |
| release, 1 to 0.2 mA in 100 ns (project) | 25 cycles | 15 / 18 | ss_hot / ff_cold model |
| wake-up, 5 uA to 1 mA in 100 ns (project) | 100 cycles | 74 / 78 | ss_hot / ff_cold model |
| release, 1 mA to 5 uA in 100 ns, model (project) | 500 cycles | 310 | ff_cold |
| lowest VOUT after that release, model (project) | 1.15 V | 1.1752 V | ss_cold |
| VIN 1.71 to 1.89 V in 1 us and back, 0.5 mA (project) | 10 cycles | 6 / 5, model 7 / 6 | ss_hot, model tt |
| the same at 0.2 mA (project) | 10 cycles | 8 / 7, model 8 / 8 | ff_cold, model tt |
| hold at 5 uA from PRESET 0: whole code frozen, in band, VOUT within 4 mV (project) | 1, 0 edges both asserted, 4 mV | 1, 0, 3.91 mV after 274 cycles | ff_cold |
| hold at 2, 5, 20 and 50 uA, trip points at their means and three sigma in, model (project) | 1 | 1 | every corner |
| model hold margin, 0.2 to 1 mA (project, aim 20 mV) | 0 mV | 27.8 mV | ff_cold |
| model hold margin, 2 uA to 1 mA (project) | 0 mV | 26.7 mV | ff_cold |
| model coarse-boundary step beyond a fine step (project) | 5 mV | 3.42 mV | ss_hot |
| model start-up peak, PRESET 12 to 20, 0.2 and 1 mA (project) | 1.25 V | 1.2378 V | ff_cold |
| fine bit against its share of the extracted unit (project) | 5 % | 2.28 % | ss_cold |
| fine switch in its bit's resistance (project) | 2 % | 1.92 % | ss_cold |
| model step per coarse unit at 0.5 mA against the transistor array | 15 % | 5e-5 % | ss_hot |
| model droop, 0.5 to 0.6 mA (stretch) | 150 mV | 132.2 mV | ff_cold |
| pass unit with its switch, extracted (project) | 62 to 110 kohm | 70.35 to 91.21 kohm | ff_cold, ss_hot |
| the same through the drawn array, 100 units on at 0.5 mA (project) | 62 to 110 kohm | 70.34 to 91.21 kohm | ff_cold, ss_hot |
| output cap at 1 MHz, extracted (project) | 170 to 235 pF | 179.4 to 227.0 pF | ff_cold, ss_cold and ss_hot |
| wrong decisions of the drawn core's four comparators at VOUT 1.10, 1.16, 1.24 and 1.31 V (project) | 0 | 0 | every corner |
| divider thresholds, inner and outer, within 3 mV, sigma within 1 mV (project) | 3 mV, 1 mV | met | every corner, 30 samples at tt |
| accumulator bench failures, unknown outputs after reset | 0 | 0 | Icarus |
| setup slack, ss_100C_1v60, 5 % derate | 0 ns | 17.4 ns | routed accumulator |
| hold slack, ff_n40C_1v95, 5 % derate | 0 ns | 0.123 ns | routed accumulator |
| detailed router violations | 0 | 0 | routed accumulator |
| logic current while the code holds (project) | 5 uA | 0.28 uA | routed accumulator, tt |

Every drawn cell shows zero DRC errors in KLayout and Magic and matches its
schematic in LVS, and the planted layout faults (a misplaced divider tap, a
thermometer pin misnamed in the array) fail LVS. The fine array is a
schematic cell beside the drawn core until it is drawn. The load changes and
supply steps run on transistors at ss_hot, and at ff_cold for the supply
step at 0.2 mA and the hold at 5 uA, in CI, and on the model at every
corner. `make light-load` runs the hold at 20 uA, the release to 5 uA, the
own current at 5 uA and two load ramps on transistors, and `make
load-change` the in-range changes at three corners. The IP's own current
while the code holds is about 6.2 uA at tt and 0.2 mA (5.96 uA analog,
0.28 uA logic). The datasheet, `doc/datasheet.rst`, gives the
characteristics with the source of each figure, the curves, the layout and
the behaviour at light loads and outside the rows. `signoff/pending` lists
what is still open: the supply step at 0.2 mA in windows narrowed by three
sigma of offset (model), and the CI time.

## Commands

The project needs the sign-off command `signoff`, ngspice 45 with d_cosim and
its Icarus shim, Icarus Verilog 13, Magic, Netgen, KLayout, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Yosys, Python 3 with NumPy, and
Debian's python3-matplotlib for the plots, as installed on this machine, with
the SKY130 PDK under `$PDK_ROOT`. Only a run
whose last line is `SIGNOFF PASS` is signed off. While rows stay open on
`signoff/pending` the verdict is `SIGNOFF OPEN`.

Main job, the hold bench at the typical corner (four runs, about 4 CPU minutes
each on the host of the CI figures):

    make hold

Tests, the measurement and logic tests and then `signoff run` on every
configuration in `signoff/`:

    make test

`.ci/run` does the same on a clean clone and prints `signoff/pending`. Longer
runs stay outside CI and their results are in `doc/results.rst`:
`make crossings` (every block at the crossings of the ranges),
`make hold-mismatch` (hold with eight mismatch samples), `make load-change`
(wake-up, release and supply steps on transistors at ss_hot, ff_cold and
ff_cold at 1.71 V) and `make light-load` (hold at 20 uA and the release to
5 uA at ss_hot, the own current at 5 uA at tt, and two load ramps at
ss_hot). `make layout` writes every drawn
cell's GDS under `build/layout`, with the analog core's LEF
(`build/layout/ldo_analog.lef`), and `make layout-png` redraws the layout
pictures. `make unit-models` reads the pass unit on the kit's discrete
resistor models, which sign-off does not load. `make flow` takes the accumulator through OpenROAD into
`build/flow` (about 5 minutes on two cores), `make model-records` writes the
model's step per code over the load range at every corner, `make
model-crossings` runs the model bench at the crossings, `make model-rules`
runs every candidate step rule, fine-bit count and outer-tap pair through the
model's scenarios from those runs,
and `make datasheet` runs the benches behind the datasheet's curves (about an
hour on two cores) and redraws them.
