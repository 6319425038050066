# cbpf: complex bandpass channel filter
# the project's Python packages live in build/venv; ngspice, signoff and the kit come from the machine
VENV := build/venv
VENV_STAMP := $(VENV)/installed
PY_PACKAGES := numpy pytest matplotlib gdstk
PYTHON := $(CURDIR)/$(VENV)/bin/python3
# signoff's command benches run python3 from PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml %.parts.toml,$(wildcard signoff/*.toml))
DEMO_RUN := build/signoff/cbpf.sim.ac/spec/ac/tt
# cores for the demo's runs; empty leaves it to signoff
DEMO_JOBS ?=

.PHONY: test unit signoff datasheet whatif demo tables gmcode optable mismatch noiseshares crossings layout venv speed

# Python environment, built once
venv: $(VENV_STAMP)

$(VENV_STAMP):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q $(PY_PACKAGES)
	echo "$(PY_PACKAGES)" > $@

# unit tests of the measurement code, then every sign-off configuration and the datasheet
test: unit signoff
	$(MAKE) datasheet

unit: $(VENV_STAMP)
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, so that one fills the cores that another's long
# transients leave idle; each log is printed whole when all have ended.
signoff: layout
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  ( start=$$(date +%s); signoff run $$config > $$log 2>&1; status=$$?; \
	    echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s" >> $$log; \
	    exit $$status ) & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# datasheet tables and plots, and the README's results, from the last sign-off run
datasheet: $(VENV_STAMP)
	$(PYTHON) tools/datasheet.py

# Each drawn section (layout/poleN.py, its description) by the gdstk script, with a picture;
# the file rule draws only what is missing or older than its scripts. Then the netlist the
# filter benches simulate (the cell's extracted key): Magic's extraction with the parallel
# units merged. Magic's comes from a copy of the section's configuration without that key,
# since with it signoff extract writes the light netlist back. A layout that does not match
# its schematic is still drawn (signoff's lvs judges it) and gets no light netlist.
SECTIONS := $(sort $(basename $(notdir $(wildcard layout/pole[0-9].py))))
LIGHT := $(SECTIONS:%=build/light/%.spice)
define draw
	$(PYTHON) layout/$(1).py build/gds/$(1).gds $(2)
	rm -f build/light/$(1).spice
	mkdir -p build/light
	sed '/^extracted *=/d' signoff/$(1).toml > build/light/$(1).toml
	if signoff extract build/light/$(1).toml $(1) --out build/light/extract_$(1) --to build/light/magic; then \
	  $(PYTHON) tools/lightnet.py build/light/magic/$(1).spice build/light/$(1).spice; \
	else echo "no build/light/$(1).spice: signoff extract refused the layout"; fi
endef

# every section drawn anew; pole1's picture and one of the sections side by side go to the docs
layout: $(SECTIONS:%=layout-%)
	$(PYTHON) layout/view.py doc/img/sections_layout.png $(SECTIONS:%=build/gds/%.gds)

layout-%: $(VENV_STAMP)
	$(call draw,$*,$(if $(filter pole1,$*),doc/img/pole1_layout.png,build/gds/$*_layout.png))

build/gds/%.gds build/light/%.spice &: layout/%.py layout/section.py tools/lightnet.py $(VENV_STAMP)
	$(call draw,$*,build/gds/$*_layout.png)

# node scales and unit counts tried on the model, corrected by the noise and im3 benches
# signoff sim exits 1 on a missed row (noise and IM3 today), so whatif checks each run's figures itself
WHATIF_OUT ?= build/whatif
whatif: $(VENV_STAMP) $(LIGHT)
	-signoff sim signoff/cbpf.toml model noise --corner tt,ss --at temp=-40,27,85 -j 3 --out $(WHATIF_OUT)/scale
	-signoff sim signoff/cbpf.toml im3 --corner ss --at temp=-40,85 -j 2 --out $(WHATIF_OUT)/im3
	$(PYTHON) sizing/whatif.py $(WHATIF_OUT)/scale $(WHATIF_OUT)/im3 --g-units 6 12 \
	  --out doc/model_scaling.md

# quadrature AC response at tt, plotted (no mismatch samples: the plot shows the nominal run)
demo: $(VENV_STAMP) $(LIGHT)
	signoff sim signoff/cbpf.toml ac --corner tt --samples 0 $(if $(DEMO_JOBS),-j $(DEMO_JOBS))
	$(PYTHON) tools/plot_ac.py $(DEMO_RUN) doc/img/ac_tt.png

# gm/ID tables of the kit's devices
tables: $(VENV_STAMP)
	$(PYTHON) sizing/gmid.py

# Gm per unit against trim code, every cell size (design aid)
gmcode: $(VENV_STAMP)
	$(PYTHON) sizing/gmcode.py --corner tt

# Vds - Vdsat of every device at code 15: ss at -40 C and 85 C, ff at 85 C, all at 1.7 V (design aid)
optable: $(VENV_STAMP)
	$(PYTHON) sizing/optable.py --corner ss ss_hot ff_hot --code 15 15 15

# load currents and margins under 10 mismatch samples, each sample at its own searched code
# (27 C, 1.8 V, then held): tt, ss at -40 C, and ss and ff at 85 C and 1.7 V
mismatch: $(VENV_STAMP)
	$(PYTHON) sizing/optable.py --samples 10 --corner tt ss ss_hot ff_hot --code searched searched searched searched

# each device group's share of the input noise at ss, 85 C, code 14 held (design aid)
noiseshares: $(VENV_STAMP)
	$(PYTHON) sizing/noiseshares.py --corner ss_hot --code 14

# wall time of the ac bench at tt on the drawn sections against the schematics (doc/layout.md),
# outside CI: pole1 alone drawn, then every section drawn
speed: layout
	$(PYTHON) tools/speed.py

# each block's shortest bench at the crossing corners, outside CI
CROSSINGS_OUT ?= build/crossings
JOBS ?= 3
crossings: layout
	mkdir -p $(CROSSINGS_OUT)
	$(PYTHON) tools/crossings.py config > build/crossings.toml
	signoff validate build/crossings.toml
	@status=0; \
	for corner in $$($(PYTHON) tools/crossings.py names); do \
	  echo "crossing $$corner"; \
	  signoff sim build/crossings.toml $$($(PYTHON) tools/crossings.py benches) --corner $$corner \
	    -j $(JOBS) --out $(CROSSINGS_OUT)/$$corner > $(CROSSINGS_OUT)/$$corner.txt 2>&1 || status=1; \
	  grep "^row " $(CROSSINGS_OUT)/$$corner.txt || true; \
	done; \
	$(PYTHON) tools/crossings.py table $(CROSSINGS_OUT); \
	exit $$status
