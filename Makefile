# =============================================================================
# Makefile    ninth-strobe main run and test run
# =============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= python3
SIGNOFF    ?= signoff
MAGIC      ?= magic
PDK_ROOT   ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all channel stimulus stimulus-check layout plot setup test pytest signoff pending clean

all: channel

# -----------------------------------------------------------------------------
# Main run: the whole channel at typical
# -----------------------------------------------------------------------------
channel: stimulus
	$(SIGNOFF) sim signoff/strobe.toml channel --corner tt

# -----------------------------------------------------------------------------
# Drawn core, built from its script and never committed
# -----------------------------------------------------------------------------
layout: build/gds/strobe_core.gds

build/gds/strobe_core.gds: layout/strobe_core.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/strobe_core.tcl

# The plot for the datasheet is committed with its generator; $(PYTHON_EXE)
# must have the klayout module.
plot: doc/strobe_core_layout.png

doc/strobe_core_layout.png: build/gds/strobe_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 400

# -----------------------------------------------------------------------------
# Generated bench inputs
# -----------------------------------------------------------------------------
stimulus:
	$(PYTHON) benches/stimulus.py

# The committed sequences must be what the generator writes now.
stimulus-check: stimulus
	git diff --exit-code -- benches/channel_stimulus.spice benches/channel_full_stimulus.spice

# -----------------------------------------------------------------------------
# Test run: build, own tests, then every sign-off configuration
# -----------------------------------------------------------------------------
test: setup stimulus-check pytest signoff pending

# pytest is the one package the tests need beyond the machine's tools.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@[ -n "$(CONFIGS)" ] || { echo "no sign-off configuration in signoff/"; exit 1; }
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config > $$log 2>&1; status=$$?; \
	  cat $$log; \
	  [ $$status -eq 0 ] || exit $$status; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN) ' || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
