# cbpf: complex bandpass channel filter
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_RUN := build/signoff/cbpf.sim.ac/spec/ac/tt

.PHONY: test unit signoff demo tables gmcode optable

# unit tests of the measurement code, then every sign-off configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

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

# Vds - Vdsat of every device at ss, -40 C, 1.7 V, code 15 (design aid)
optable:
	$(PYTHON) sizing/optable.py --corner ss --code 15
