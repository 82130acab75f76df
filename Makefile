# =============================================================================
# Makefile    ninth-strobe main run and test run
# =============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= python3
SIGNOFF    ?= signoff
MAGIC      ?= magic
PDK_ROOT   ?= /opt/pdk
,          := ,
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all channel stimulus stimulus-check layout plot netlist flow setup test pytest signoff pending clean
.PHONY: records records-opcore records-supplies records-trim records-pulses records-crossings records-doc

all: channel

# -----------------------------------------------------------------------------
# Main run: the whole channel at typical
# -----------------------------------------------------------------------------
channel: stimulus layout netlist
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
# Hit counter, synthesised for ngspice and run through the OpenROAD flow
# -----------------------------------------------------------------------------
netlist: build/logic/strobe_counter.spice

build/logic/strobe_counter.spice: logic/strobe_counter.sv logic/netlist.py
	$(PYTHON) logic/netlist.py build/logic

flow:
	logic/flow.sh build/flow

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
test: setup stimulus-check layout netlist pytest signoff pending

# pytest is the one package the tests need beyond the machine's tools. A
# Python that its distribution manages refuses pip, so Debian's package
# stands in there.
setup:
	@$(PYTHON) -c "import pytest" 2>/dev/null \
	  || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest \
	  || { apt-get update -q && apt-get install -y -q --no-install-recommends python3-pytest; }
	@$(PYTHON) -c "import pytest; print('pytest', pytest.__version__)"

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

# -----------------------------------------------------------------------------
# Records outside CI
# -----------------------------------------------------------------------------
# Each record is one signoff sim on at most three cores. Its command, output,
# exit status, time and design commit go to build/records, and a failed run is
# recorded, not stopped on. records-doc writes doc/records.rst from them.
# A trial takes smaller sets, for example
#   make records RECORDS=build/trial RECORDS_DOC=build/trial/records.rst \
#        FOUR=tt EXTREMES=ff_hot HOT=ff_hot CROSSING=ss_cold_lowrc TRIM_SAMPLES=2

RECORDS      ?= build/records
RECORDS_DOC  ?= doc/records.rst
FOUR         ?= tt,ss_cold,ss_hot,ff_hot
EXTREMES     ?= ss_cold,ff_hot
HOT          ?= ss_hot,ff_hot
CROSSING     ?= ss_cold,ss_cold_lowrc,ff_hot,ff_hot_highrc,ff_hot_low
TRIM_SAMPLES ?= 30

# The commit names the design. Uncommitted changes to what the benches read
# are listed beside it, so a record can never pass for the commit alone.
define record
	@rm -rf $(RECORDS)/$(1) $(RECORDS)/$(1).*
	@mkdir -p $(RECORDS)
	@echo '$(SIGNOFF) sim $(2) --out $(RECORDS)/$(1)' > $(RECORDS)/$(1).cmd
	@git rev-parse HEAD > $(RECORDS)/$(1).commit
	@git status --porcelain -- spice layout benches signoff records ':!benches/records.py' > $(RECORDS)/$(1).changes
	@echo "== $(1): $(SIGNOFF) sim $(2)"
	@start=$$(date +%s); \
	$(SIGNOFF) sim $(2) --out $(RECORDS)/$(1) > $(RECORDS)/$(1).out 2>&1; \
	echo $$? > $(RECORDS)/$(1).status; \
	echo $$(( $$(date +%s) - start )) > $(RECORDS)/$(1).seconds; \
	tail -n 2 $(RECORDS)/$(1).out
endef

# The runs go one after another, whatever -j make was given.
records:
	@$(MAKE) --no-print-directory -j1 records-opcore records-supplies records-pulses records-crossings records-trim records-doc

records-opcore: stimulus
	$(call record,opcore,signoff/strobe.toml opcore --corner $(FOUR) --schematic -j 3)

records-supplies: stimulus layout netlist
	$(call record,supplies_equal,signoff/strobe.toml channel power sleep --corner $(EXTREMES) -j 3)
	$(call record,supplies_vdda_low,signoff/strobe.toml channel power sleep --corner $(EXTREMES) --at vdd=1.62 --at vddd=1.98 -j 3)
	$(call record,supplies_vdda_high,signoff/strobe.toml channel power sleep --corner $(EXTREMES) --at vdd=1.98 --at vddd=1.62 -j 3)

records-trim: layout
	$(call record,tempcheck,records/strobe_records.toml tempcheck --corner tt --at temp=-20$(,)27$(,)85 -j 3)
	$(call record,trimtemp,records/strobe_records.toml trimtemp --corner tt --samples $(TRIM_SAMPLES) -j 3)

records-pulses: stimulus layout netlist
	$(call record,channel_2p8,signoff/strobe.toml channel --corner $(HOT) --at threshold_mv=2.8 -j 2)
	$(call record,pulses_2p8,signoff/strobe.toml pulses --corner $(HOT) --at threshold_mv=2.8 -j 2)
	$(call record,hysteresis_2p8,signoff/strobe.toml hysteresis --corner $(HOT) --at threshold_mv=2.8$(,)5 --samples 0 -j 3)

records-crossings: layout
	$(call record,crossing_blocks,records/strobe_records.toml mux startup dac --corner $(CROSSING) -j 3)
	$(call record,crossing_delay,records/strobe_records.toml delay --corner $(CROSSING) --at threshold_mv=20 -j 3)
	$(call record,crossing_wake,records/strobe_records.toml wake --corner $(CROSSING) -j 3)

records-doc:
	$(PYTHON) benches/records.py $(RECORDS) $(RECORDS_DOC)

clean:
	rm -rf build spec
