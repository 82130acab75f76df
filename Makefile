# =============================================================================
# Makefile    ninth-strobe main run and test run
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all channel stimulus stimulus-check test pytest signoff pending clean

all: channel

# -----------------------------------------------------------------------------
# Main run: the whole channel at typical
# -----------------------------------------------------------------------------
channel: stimulus
	$(SIGNOFF) sim signoff/strobe.toml channel --corner tt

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
test: stimulus-check pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)$$'; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
