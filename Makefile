# prism-biquad

CONFIG := signoff/prism_biquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCHES := ac dc tran step startup trim drift noise iref
SIM := build/signoff/prism_biquad.sim
PYTHON_EXE ?= python3

.PHONY: main test pytest layout lef layout-plot model offset budget signoff crossings datasheet system $(BENCHES)

# whole filter at tt, figures and plots
main: layout model
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) tran --corner tt
	python3 benches/plot_main.py --ac $(SIM).ac/spec/ac/tt/ac.dat --tran $(SIM).tran/spec/tran/tt/tran.dat --out doc/plots

# unit tests, the drawn blocks, the macro and its LEF, the model, then every configuration
test: pytest layout lef model signoff offset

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

# Verilog-A model, build/model/prism_biquad.osdi
model: build/model/prism_biquad.osdi

build/model/prism_biquad.osdi: model/prism_biquad.va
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

# systematic output offset, the dc bench's nominal sample at each corner and both supply ends
offset: layout model
	@mkdir -p build
	@signoff sim $(CONFIG) dc --samples 0 --at vdd=2.97,3.63 --out build/offset > build/offset.log; \
	  status=$$?; grep "^dc " build/offset.log; exit $$status

# f0 and Q error budget from the model at the three corners, outside CI
budget: layout model
	signoff sim $(CONFIG) model
	python3 benches/budget.py --runs $(SIM).model/spec/model --out doc/datasheet.rst

# shortest benches at the crossings of the corners, outside CI
crossings: layout model
	python3 benches/crossings.py

# long records on the Verilog-A model fitted at tt, outside CI
MODEL_RUN := $(SIM).model/spec/model/tt
system: layout model
	signoff sim $(CONFIG) model
	python3 benches/system.py --params $(MODEL_RUN)/model_params.json --header $(MODEL_RUN)/header.spice

# datasheet plots, row table and error budget, outside CI
# signoff sim exits 1 on any missed row, trim_step among them, so its exit status is not used here.
# The plot script fails on a missing or garbled run instead. The row table reads the values of the
# last 'signoff run', which make test starts.
DATASHEET_JOBS ?= 4
DATASHEET_VALUES ?= build/signoff/prism_biquad/spec/values.csv
DRIFT_TEMPS := -40,0,27,85,125

datasheet: layout-plot budget offset
	-signoff sim $(CONFIG) ac --samples 0 -j $(DATASHEET_JOBS)
	-signoff sim $(CONFIG) trim -j $(DATASHEET_JOBS)
	-signoff sim $(CONFIG) drift --corner tt,slow_cold,fast_hot --at temp=$(DRIFT_TEMPS) --at vdd=3.3 -j $(DATASHEET_JOBS)
	-signoff sim $(CONFIG) tran --corner tt -j $(DATASHEET_JOBS)
	-signoff sim $(CONFIG) step -j $(DATASHEET_JOBS)
	-signoff sim $(CONFIG) noise --corner tt -j $(DATASHEET_JOBS)
	python3 benches/datasheet_plots.py --temps=$(DRIFT_TEMPS) --out doc/plots
	python3 benches/datasheet_table.py --values $(DATASHEET_VALUES) --model-runs $(SIM).model/spec/model \
	  --offset-log build/offset.log --out doc/datasheet.rst

# one bench at one corner, e.g. make step CORNER=slow_cold
$(BENCHES): layout model
	signoff sim $(CONFIG) $@ --corner $(CORNER)
