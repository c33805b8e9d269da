# prism-biquad

CONFIG := signoff/prism_biquad.toml
CONFIG4 := signoff/prism_biquad4.toml
RUN4 := build/signoff/prism_biquad4/spec
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCHES := ac dc tran step startup trim drift noise iref
SIM := build/signoff/prism_biquad.sim
PYTHON_EXE ?= python3

.PHONY: main test pytest layout lef layout-plot model offset budget signoff crossings datasheet system cascade-printed $(BENCHES)

# whole filter at tt, figures and plots
main: layout model
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) tran --corner tt
	python3 benches/plot_main.py --ac $(SIM).ac/spec/ac/tt/ac.dat --tran $(SIM).tran/spec/tran/tt/tran.dat --out doc/plots

# unit tests, the drawn blocks, the macro and its LEF, the model, then every configuration
test: pytest layout lef model signoff offset cascade-printed

pytest:
	python3 -m pytest -q tests

# drawn blocks, build/gds/CELL.gds
LAYOUT_CELLS := biquad bias_cgm input_buffer out_adder
layout: $(LAYOUT_CELLS:%=build/gds/%.gds) build/gds/prism_biquad.gds

build/gds/%.gds: layout/%.py layout/units.py
	$(PYTHON_EXE) $<

# whole macro from the drawn blocks, and its LEF abstract written by Magic
build/gds/prism_biquad.gds: $(LAYOUT_CELLS:%=build/gds/%.gds)

lef: build/lef/prism_biquad.lef

build/lef/prism_biquad.lef: build/gds/prism_biquad.gds layout/lef.tcl cells/prism_biquad.spice
	@test -n "$(PDK_ROOT)" || { echo "make lef: PDK_ROOT is not set" >&2; exit 1; }
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl

# Verilog-A models of the filter and of the cascade, build/model/NAME.osdi
model: build/model/prism_biquad.osdi build/model/prism_biquad4.osdi

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/prism_biquad.gds doc/plots/layout.png

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

# fourth-order figures with no row, from the last signoff run of the cascade: the offset sigma of
# both modes over the ac bench's 30 samples at tt, and the output noise at tt, fc2 code 0
cascade-printed:
	@echo "prism_biquad4, printed with no row, from signoff run $(CONFIG4) at tt:"
	@echo "fourth order:"; python3 benches/cascade_offset.py --runs $(RUN4)/cascade_ac --figure mode4_offset_na
	@echo "second order:"; python3 benches/cascade_offset.py --runs $(RUN4)/cascade_ac --figure mode2_offset_na
	@echo "fourth order, fc2 code 0, output noise from 1 kHz to 10 MHz in nA:"; grep -h "^noise_na = " $(RUN4)/cascade_dc/tt/run.log

# systematic output offset, the dc bench's nominal sample at each corner and both supply ends
offset: layout model
	@mkdir -p build
	@signoff sim $(CONFIG) dc --samples 0 --at vdd=2.97,3.63 --out build/offset > build/offset.log; \
	  status=$$?; grep "^dc " build/offset.log; exit $$status

# f0 and Q error budget from the model at the three corners, outside CI
budget: layout model
	signoff sim $(CONFIG) model
	python3 model/budget.py --runs $(SIM).model/spec/model --out doc/datasheet.rst

# shortest benches at the crossings of the corners, outside CI
crossings: layout model
	python3 benches/crossings.py

# long records on the Verilog-A model fitted at tt, outside CI
MODEL_RUN := $(SIM).model/spec/model/tt
system: layout model
	signoff sim $(CONFIG) model
	python3 model/system.py --params $(MODEL_RUN)/model_params.json --header $(MODEL_RUN)/header.spice

# model cards of the cascade, fitted at the three corners and four fc2 codes, outside CI
# signoff sim exits 1 on any missed row of the bench, so its exit status is not used here.
# The card writer fails on a missing or garbled run instead.
CARDS_CONFIG ?= signoff/prism_biquad4.toml
CARDS_RUNS := build/cards
.PHONY: cards
cards: layout model
	-signoff sim $(CARDS_CONFIG) mode4_model -j 2 --out $(CARDS_RUNS)
	python3 model/cards.py --runs $(CARDS_RUNS)/spec/mode4_model --out model/cards

# datasheet plots, row table and error budget, outside CI
# signoff sim exits 1 on any missed row, trim_step among them, so its exit status is not used here.
# The plot script fails on a missing or garbled run instead. The row table reads the values of the
# last 'signoff run', which make test starts.
DATASHEET_JOBS ?= 4
DATASHEET_VALUES ?= build/signoff/prism_biquad/spec/values.csv
DRIFT_TEMPS := -40,0,27,85,125

datasheet: layout-plot budget offset datasheet-cascade
	-signoff sim $(CONFIG) ac --samples 0 -j $(DATASHEET_JOBS)
	-signoff sim $(CONFIG) trim -j $(DATASHEET_JOBS)
	-signoff sim $(CONFIG) drift --corner tt,slow_cold,fast_hot --at temp=$(DRIFT_TEMPS) --at vdd=3.3 -j $(DATASHEET_JOBS)
	-signoff sim $(CONFIG) tran --corner tt -j $(DATASHEET_JOBS)
	-signoff sim $(CONFIG) step -j $(DATASHEET_JOBS)
	-signoff sim $(CONFIG) noise --corner tt -j $(DATASHEET_JOBS)
	python3 doc/scripts/datasheet_plots.py --temps=$(DRIFT_TEMPS) --out doc/plots
	python3 doc/scripts/datasheet_table.py --values $(DATASHEET_VALUES) --model-runs $(SIM).model/spec/model \
	  --offset-log build/offset.log --out doc/datasheet.rst

# cascade ac plot and cascade table of the datasheet, outside CI
# signoff sim exits 1 on any missed row of the bench, so its exit status is not used here.
# The plot script fails on a missing or garbled run instead. The table reads the values of the
# last 'signoff run' on $(CONFIG4). This target and budget both rewrite doc/datasheet.rst, so
# make datasheet must be run without -j.
.PHONY: datasheet-cascade
datasheet-cascade: layout model
	-signoff sim $(CONFIG4) cascade_ac --corner tt --samples 0 -j $(DATASHEET_JOBS)
	python3 doc/scripts/cascade_plot.py --out doc/plots
	python3 doc/scripts/datasheet_table.py --config $(CONFIG4) --values $(RUN4)/values.csv \
	  --table cascade --source "section 1 extracted, section 2 schematic" --out doc/datasheet.rst

# one bench at one corner, e.g. make step CORNER=slow_cold
$(BENCHES): layout model
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# fourth-order cascade, one bench at one corner, e.g. make mode_change CORNER=slow_cold
CASCADE_BENCHES := cascade_ac cascade_tone cascade_dc mode_change cascade_startup cascade_iout_range
CASCADE_JOBS ?= 2

.PHONY: cascade-offset $(CASCADE_BENCHES)

$(CASCADE_BENCHES): layout model
	signoff sim $(CONFIG4) $@ --corner $(CORNER) -j $(CASCADE_JOBS)

# cascade offset sigma over the ac bench's 30 mismatch samples at tt, fc2 code 0, outside CI
# signoff sim exits 1 on any missed row of the bench, so its exit status is not used here.
# The offset script fails on a missing or garbled run instead.
cascade-offset: layout model
	-signoff sim $(CONFIG4) cascade_ac --corner tt --at fc2_code=0 --at temp=27 --at vdd=3.3 \
	  -j $(CASCADE_JOBS) --out build/cascade_offset
	python3 benches/cascade_offset.py --runs build/cascade_offset/spec/cascade_ac
	python3 benches/cascade_offset.py --runs build/cascade_offset/spec/cascade_ac --figure mode2_offset_na
