# cbpf: complex bandpass channel filter
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_RUN := build/signoff/cbpf.sim.ac/spec/ac/tt

.PHONY: test unit signoff datasheet whatif demo tables gmcode optable mismatch noiseshares crossings layout

# unit tests of the measurement code, then every sign-off configuration and the datasheet
test: unit signoff
	$(MAKE) datasheet

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

# datasheet tables and plots, and the README's results, from the last sign-off run
datasheet:
	$(PYTHON) tools/datasheet.py

# pole1 drawn by its gdstk script, with a picture for the docs
layout:
	$(PYTHON) layout/pole1.py build/gds/pole1.gds doc/img/pole1_layout.png

# node scales and unit counts tried on the model, corrected by the noise and im3 benches
# signoff sim exits 1 on a missed row (noise and IM3 today), so whatif checks each run's figures itself
WHATIF_OUT ?= build/whatif
whatif:
	-signoff sim signoff/cbpf.toml model noise --corner tt,ss --at temp=-40,27,85 -j 3 --out $(WHATIF_OUT)/scale
	-signoff sim signoff/cbpf.toml im3 --corner ss --at temp=-40,85 -j 2 --out $(WHATIF_OUT)/im3
	$(PYTHON) model/whatif.py $(WHATIF_OUT)/scale $(WHATIF_OUT)/im3 --g-units 6 12 \
	  --out doc/model_scaling.md

# quadrature AC response at tt, plotted
demo:
	signoff sim signoff/cbpf.toml ac --corner tt
	$(PYTHON) tools/plot_ac.py $(DEMO_RUN) doc/img/ac_tt.png

# gm/ID tables of the kit's devices
tables:
	$(PYTHON) sizing/gmid.py

# Gm per unit against trim code, every cell size (design aid)
gmcode:
	$(PYTHON) sizing/gmcode.py --corner tt

# Vds - Vdsat of every device at code 15: ss at -40 C and 85 C, ff at 85 C, all at 1.7 V (design aid)
optable:
	$(PYTHON) sizing/optable.py --corner ss ss_hot ff_hot --code 15 15 15

# load currents and margins under 10 mismatch samples, at the searched codes (ss also at 85 C)
mismatch:
	$(PYTHON) sizing/optable.py --samples 10 --corner tt ss ss_hot --code 8 14 14

# each device group's share of the input noise at ss, 85 C, code 14 held (design aid)
noiseshares:
	$(PYTHON) sizing/noiseshares.py --corner ss_hot --code 14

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
