# Windowed digital LDO on SKY130

PYTHON ?= python3
PLOT_PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build rtl netlist layout layout-png hold test unit logic flow signoff load-change crossings hold-mismatch
.PHONY: light-load model-records model-crossings model-rules unit-models datasheet datasheet-runs datasheet-plots clean

all: build

build: rtl netlist layout

# co-simulated accumulator
rtl: build/rtl/ldo_accumulator_cosim

build/rtl/ldo_accumulator_cosim: rtl/ldo_accumulator.sv rtl/ldo_accumulator_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# generated pass array and the 256-wide statements that connect it, checked
# against the committed netlists
GENERATED := ldo_pass_array ldo_analog ldo_analog_routed ldo_top ldo_logic

netlist: scripts/gen_netlists.py
	$(PYTHON) scripts/gen_netlists.py netlist build/netlist
	for name in $(GENERATED); do cmp build/netlist/$$name.spice netlist/$$name.spice || exit 1; done

# drawn cells: each layout/NAME.tcl runs in Magic from the project root and
# leaves build/layout/NAME.gds
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common/paint.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -s $@

build/layout/ldo_pass_array.gds: build/layout/ldo_pass_unit.gds
build/layout/ldo_analog.gds: build/layout/ldo_comparator.gds build/layout/ldo_divider.gds
build/layout/ldo_analog.gds: build/layout/ldo_pass_array.gds build/layout/ldo_output_cap.gds

# pictures of the drawn cells for doc/, committed
layout-png: layout
	for name in $(LAYOUTS); do \
		klayout -zz -r scripts/layout_png.py -rd gds=build/layout/$$name.gds -rd png=doc/layout_$$name.png || exit 1; \
	done

# main job: the hold bench at the typical corner
hold: build
	$(SIGNOFF) sim signoff/ldo.toml hold --corner tt

test: unit logic signoff

# The datasheet plot tests need Debian's matplotlib, which only /usr/bin/python3 has.
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	$(PLOT_PYTHON) -m unittest discover -s tests -p 'datasheet_test.py' -v

logic: build
	bash tests/logic/run.sh

# accumulator through the OpenROAD flow, in build/flow
flow:
	sh flow/run.sh

signoff: build
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# in-range load and supply changes on transistors at ss_hot, ff_cold and
# ff_cold at 1.71 V, outside CI. Each run starts from the PRESET nearest the
# code that holds its first load in the model, and each supply step one code
# above the highest code that rests at 0.5 mA and 1.71 V.
LOAD_CHANGE := build/sweeps/load_change
LOAD_CHANGE_SIM = $(SIGNOFF) sim signoff/ldo.toml
WAKE_UP := --at iload=0.2m --at load_step=0.8m
RELEASE := --at iload=1m --at load_step=-0.8m
LOAD_CHANGE_RUNS := wake_up_ss_hot wake_up_ff_cold wake_up_ff_cold_1v71 release_ss_hot release_ff_cold
LOAD_CHANGE_RUNS += release_ff_cold_1v71 supply_step_ss_hot supply_step_ff_cold_1v71

load-change: $(LOAD_CHANGE_RUNS:%=$(LOAD_CHANGE)/%/done)

$(LOAD_CHANGE)/wake_up_ss_hot/done: | build
	$(LOAD_CHANGE_SIM) load_change --corner ss_hot $(WAKE_UP) --at preset=36 --out $(@D)
	touch $@

$(LOAD_CHANGE)/wake_up_ff_cold/done: | build
	$(LOAD_CHANGE_SIM) load_change --corner ff_cold $(WAKE_UP) --at preset=20 --out $(@D)
	touch $@

$(LOAD_CHANGE)/wake_up_ff_cold_1v71/done: | build
	$(LOAD_CHANGE_SIM) load_change --corner ff_cold --at vdd=1.71 $(WAKE_UP) --at preset=27 --out $(@D)
	touch $@

$(LOAD_CHANGE)/release_ss_hot/done: | build
	$(LOAD_CHANGE_SIM) load_change --corner ss_hot $(RELEASE) --at preset=179 --out $(@D)
	touch $@

$(LOAD_CHANGE)/release_ff_cold/done: | build
	$(LOAD_CHANGE_SIM) load_change --corner ff_cold $(RELEASE) --at preset=102 --out $(@D)
	touch $@

$(LOAD_CHANGE)/release_ff_cold_1v71/done: | build
	$(LOAD_CHANGE_SIM) load_change --corner ff_cold --at vdd=1.71 $(RELEASE) --at preset=138 --out $(@D)
	touch $@

$(LOAD_CHANGE)/supply_step_ss_hot/done: | build
	$(LOAD_CHANGE_SIM) supply_step --corner ss_hot --out $(@D)
	touch $@

$(LOAD_CHANGE)/supply_step_ff_cold_1v71/done: | build
	$(LOAD_CHANGE_SIM) supply_step --corner ff_cold --at vdd=1.71 --at preset=74 --out $(@D)
	touch $@

# Light loads on transistors, outside CI: hold at 20 uA at ss_hot, the
# release from 1 mA to 5 uA at ss_hot, the own current at 5 uA at tt (the
# analog part's VIN current less the load, over the last 40 cycles of a
# frozen hold), and 0.2 to 1 mA load ramps at ss_hot over the model's
# slowest ramp that leaves the band (191 us) and one 20 % slower.
LIGHT := build/sweeps/light
# The release and the ramps miss the 25 cycles of the rows of their bench,
# which count from the change, so sim exits with 1 there. These targets
# judge the run by the figures that it wrote.
LIGHT_FIGURES = test -n "$$(grep -h '^recovery_cycles = ' $(@D)/spec/load_change/*/post.log)"
LIGHT_RUNS := hold_20ua_ss_hot release_5ua_ss_hot own_current_5ua_tt ramp_191us_ss_hot ramp_229us_ss_hot

light-load: $(LIGHT_RUNS:%=$(LIGHT)/%/done)

$(LIGHT)/hold_20ua_ss_hot/done: | build
	$(LOAD_CHANGE_SIM) hold_light --corner ss_hot --at iload=20u --at preset=3 --out $(@D)
	touch $@

$(LIGHT)/release_5ua_ss_hot/done: | build
	$(LOAD_CHANGE_SIM) load_change --corner ss_hot --at iload=1m --at load_step=-0.995m --at preset=179 --at cycles_after=400 --out $(@D) || true
	$(LIGHT_FIGURES)
	touch $@

$(LIGHT)/own_current_5ua_tt/done: | build
	$(LOAD_CHANGE_SIM) hold_light --corner tt --at iload=5u --at preset=0 --out $(@D)
	touch $@

$(LIGHT)/ramp_191us_ss_hot/done: | build
	$(LOAD_CHANGE_SIM) load_change --corner ss_hot $(WAKE_UP) --at preset=36 --at step_edge=191u --at cycles_after=260 --out $(@D) || true
	$(LIGHT_FIGURES)
	touch $@

$(LIGHT)/ramp_229us_ss_hot/done: | build
	$(LOAD_CHANGE_SIM) load_change --corner ss_hot $(WAKE_UP) --at preset=36 --at step_edge=229u --at cycles_after=300 --out $(@D) || true
	$(LIGHT_FIGURES)
	touch $@

# blocks and the loop at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ff_res_high,ss_res_low

crossings: build
	$(SIGNOFF) sim sweeps/crossings.toml offset pass_unit --corner $(CROSSINGS) --samples 0 --out build/sweeps/crossings_blocks
	$(SIGNOFF) sim sweeps/comparator_crossings.toml decision --corner $(CROSSINGS) --out build/sweeps/crossings_decision
	$(SIGNOFF) sim sweeps/crossings.toml hold --corner ff_hot_low_supply,ss_res_low --at iload=0.2m --out build/sweeps/crossings_light
	$(SIGNOFF) sim sweeps/crossings.toml hold --corner ss_cold_high_supply,ff_res_high --at iload=1m --out build/sweeps/crossings_heavy

# hold with eight fixed-seed mismatch samples, outside CI
hold-mismatch: build
	$(SIGNOFF) sim sweeps/hold_mismatch.toml hold --out build/sweeps/hold_mismatch

# The pass unit on the kit's discrete resistor models (plain ngspice
# library), outside CI. Sign-off loads the scalable models, in which the
# generator's 0p35 strip is the generic res_high_po, and the discrete 0p35
# model reads about 11 % higher. Each corner: fet, resistor and cap corner,
# temperature, vdd.
UNIT_MODELS := build/sweeps/unit_models
UNIT_MODEL_CORNERS := tt:tt:typical:27:1.80 ss_cold:ss:high:0:1.71 ss_hot:ss:high:70:1.71 ff_cold:ff:low:0:1.89
NGSPICE_MODELS := $(PDK_ROOT)/sky130A/libs.tech/ngspice

unit-models:
	for corner in $(UNIT_MODEL_CORNERS); do \
		set -- $$(echo $$corner | tr : ' '); \
		name=$$1 fet=$$2 passive=$$3 temp=$$4 vdd=$$5; \
		folder=$(UNIT_MODELS)/$$name; mkdir -p $$folder; \
		printf '%s\n' ".param mc_mm_switch=0 mc_pr_switch=0" \
			".include $(NGSPICE_MODELS)/corners/$$fet.spice" \
			".include $(NGSPICE_MODELS)/r+c/res_$${passive}__cap_$$passive.spice" \
			".include $(NGSPICE_MODELS)/r+c/res_$${passive}__cap_$${passive}__lin.spice" \
			".include $(NGSPICE_MODELS)/corners/$$fet/specialized_cells.spice" \
			".temp $$temp" ".param vdd=$$vdd" > $$folder/header.spice; \
		cp sweeps/pass_unit_discrete.spice $$folder/; \
		(cd $$folder && ngspice -b pass_unit_discrete.spice > run.log 2>&1) || exit 1; \
		grep -q '^unit_kohm = ' $$folder/run.log || { echo "$$name: no unit_kohm"; exit 1; }; \
		echo "$$name: $$(grep '^unit_kohm = ' $$folder/run.log)"; \
	done

# step per code against load at every corner for the datasheet, outside CI:
# the model over the whole load range and the transistor array at three loads
model-records: build
	$(SIGNOFF) sim signoff/ldo.toml model --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/model/runs
	$(PYTHON) model/records.py build/model/runs/spec/model build/model/records/step_per_code.csv

# the model bench at the crossings, outside CI
model-crossings: build
	$(SIGNOFF) sim sweeps/crossings.toml model --corner $(CROSSINGS) --samples 0 -j 2 --out build/model/crossings

# Candidate step rules through every loop scenario of the model, from the
# model.json files of earlier model bench runs, with no simulation. The
# corners come from model-records and the crossings from model-crossings.
MODEL_RUNS ?= build/model/runs build/model/crossings

model-rules:
	$(PYTHON) model/rules.py $(MODEL_RUNS) --out build/model/rules.md --figures build/model/rules.json --jobs 4 --samples 2

# datasheet curves, outside CI
# Each run lands in build/datasheet/NAME, and datasheet-plots redraws the
# doc/datasheet_*.png pictures from those folders alone, so a failed plot
# needs no rerun. The runs go one after another on two cores.
DATASHEET := build/datasheet
DATASHEET_RUNS := hold step startup offset supply_step supply_step_cold wake_up release light_wake_up light_release
DATASHEET_SIM = $(SIGNOFF) sim -j 2 signoff/ldo.toml
FIXTURE := benches/ldo_fixture.spice benches/measure.py

datasheet: datasheet-runs model-records
	$(MAKE) datasheet-plots

datasheet-runs: $(DATASHEET_RUNS:%=$(DATASHEET)/%/done)

.NOTPARALLEL: datasheet-runs

datasheet-plots:
	$(PLOT_PYTHON) scripts/datasheet_plots.py --runs $(DATASHEET) --out doc

# The hold's vdd is given, or the row of the code at 1.71 V adds a second run.
$(DATASHEET)/hold/done: benches/hold.spice $(FIXTURE) | build
	$(DATASHEET_SIM) hold --corner ff_cold --at vdd=1.89 --at iload=0.2m --at preset=128 --out $(@D)
	touch $@

$(DATASHEET)/step/done: benches/step.spice $(FIXTURE) | build
	$(DATASHEET_SIM) step --corner ff_cold --out $(@D)
	touch $@

$(DATASHEET)/startup/done: benches/startup.spice $(FIXTURE) | build
	$(DATASHEET_SIM) startup --corner ss_hot --at iload=1m --at preset=16 --out $(@D)
	touch $@

$(DATASHEET)/offset/done: benches/offset.spice | build
	$(DATASHEET_SIM) offset --corner tt --samples 30 --out $(@D)
	touch $@

# Each corner starts one code above its own highest resting code at 0.5 mA
# and 1.71 V (96 at ss_hot, the deck's default, and 93 at ss_cold).
$(DATASHEET)/supply_step/done: benches/supply_step.spice $(FIXTURE) | build
	$(DATASHEET_SIM) supply_step --corner ss_hot --out $(@D)
	touch $@

$(DATASHEET)/supply_step_cold/done: benches/supply_step.spice $(FIXTURE) | build
	$(DATASHEET_SIM) supply_step --corner ss_cold --at preset=93 --out $(@D)
	touch $@

$(DATASHEET)/wake_up/done: benches/load_change.spice $(FIXTURE) | build
	$(DATASHEET_SIM) load_change --corner ss_hot --at iload=0.2m --at load_step=0.8m --at preset=36 --out $(@D)
	touch $@

$(DATASHEET)/release/done: benches/load_change.spice $(FIXTURE) | build
	$(DATASHEET_SIM) load_change --corner ss_hot --at iload=1m --at load_step=-0.8m --at preset=179 --out $(@D)
	touch $@

# Both miss the 25 cycles of the in-range rows of their bench.
$(DATASHEET)/light_wake_up/done: benches/load_change.spice $(FIXTURE) | build
	$(DATASHEET_SIM) load_change --corner ss_hot --at iload=5u --at load_step=0.995m --at preset=0 --at step_time=172.7u --at cycles_after=125 --out $(@D) || true
	$(LIGHT_FIGURES)
	touch $@

$(DATASHEET)/light_release/done: benches/load_change.spice $(FIXTURE) | build
	$(DATASHEET_SIM) load_change --corner ss_hot --at iload=1m --at load_step=-0.995m --at preset=179 --at cycles_after=400 --out $(@D) || true
	$(LIGHT_FIGURES)
	touch $@

clean:
	rm -rf build spec
