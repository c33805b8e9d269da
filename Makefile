# prism-biquad

CONFIG := signoff/prism_biquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCHES := ac dc tran step startup trim drift noise
SIM := build/signoff/prism_biquad.sim
PYTHON_EXE ?= python3

.PHONY: main test pytest layout layout-plot signoff crossings $(BENCHES)

# whole filter at tt, figures and plots
main: layout
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) tran --corner tt
	python3 benches/plot_main.py --ac $(SIM).ac/spec/ac/tt/ac.dat --tran $(SIM).tran/spec/tran/tt/tran.dat --out doc/plots

# unit tests, the drawn core, then every configuration
test: pytest layout signoff

pytest:
	python3 -m pytest -q tests

# drawn core, build/gds/biquad.gds
layout:
	$(PYTHON_EXE) layout/biquad.py

layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/biquad.gds doc/plots/layout.png

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

# shortest benches at the crossings of the corners, outside CI
crossings: layout
	python3 benches/crossings.py

# one bench at one corner, e.g. make step CORNER=slow_cold
$(BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)
