# ------------------------------------------------------------------------------
# Makefile    beclocksynth build, benches and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: all setup test unit layout signoff pending loop vco pump restart power model gain flag arbiter loop-behavioural clean

all: test

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Drawn cells: the kit's PCells need KLayout's Python.
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),klayout -zz -r)

layout:
	$(LAYOUT_PYTHON) layout/div23_hs.py

# Every configuration runs whole and side by side, each into its own log, which
# is printed as it grows and in the order of CONFIGS; any failure fails the target.
SIGNOFF_LOGS := build/signoff-logs

signoff: layout
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.rc ) & \
	  echo $$! > $(SIGNOFF_LOGS)/$$name.pid; \
	done; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  tail -n +1 -f --pid=$$(cat $(SIGNOFF_LOGS)/$$name.pid) $(SIGNOFF_LOGS)/$$name.log; \
	  wait $$(cat $(SIGNOFF_LOGS)/$$name.pid) 2>/dev/null; \
	  rc=$$(cat $(SIGNOFF_LOGS)/$$name.rc 2>/dev/null || echo 1); \
	  [ "$$rc" = 0 ] || { echo "== signoff run $$config exited with $$rc"; status=1; }; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Datasheet: row table and figures from the sign-off run in build/signoff
# ------------------------------------------------------------------------------
.PHONY: datasheet

DATASHEET_RUN ?= sign-off run in build/signoff of commit $(shell git rev-parse --short HEAD)

datasheet: layout
	$(PYTHON) doc/datasheet_table.py signoff/pll.toml build/signoff/pll/spec/values.csv \
	  signoff/div23_hs.toml build/signoff/div23_hs/spec/values.csv --run "$(DATASHEET_RUN)"
	$(PYTHON) doc/plots.py build/signoff/pll/spec --run "$(DATASHEET_RUN)"
	$(LAYOUT_PYTHON) doc/layout_plot.py

# ------------------------------------------------------------------------------
# One bench at one corner
# ------------------------------------------------------------------------------
loop vco pump restart power model gain flag arbiter:
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# Design aid only: the loop bench on the stand-ins of models/behav at typical.
loop-behavioural:
	mkdir -p build/behavioural
	SIGNOFF_HEADER=$(CURDIR)/models/behav/header.spice SIGNOFF_NETLIST=$(CURDIR)/models/behav/blocks.spice \
	SIGNOFF_DIR=$(CURDIR)/build/behavioural SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 \
	$(PYTHON) -m benches.loop

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Short benches at the corner crossings (outside CI)
# ------------------------------------------------------------------------------
CROSSING_CORNERS := ss_m40 ff_125 ss_125_bcs ff_m40_wcs
CROSSING_BENCHES := restart vco pump
CROSSING_RUNS    := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),crossing-$(bench)-$(corner)))

.PHONY: crossings $(CROSSING_RUNS)

# Two runs at a time, and every run goes on when another fails.
crossings:
	@mkdir -p build/crossings
	@$(MAKE) --no-print-directory -k -j2 $(CROSSING_RUNS)

# A repeat run with extra simulator options logs under its own tag, for
# example CROSSING_SPICE=rshunt=1e12 CROSSING_TAG=_rshunt.
CROSSING_SPICE ?=
CROSSING_TAG   ?=

$(CROSSING_RUNS): crossing-%:
	@mkdir -p build/crossings
	@echo "== $(word 1,$(subst -, ,$*)) at $(word 2,$(subst -, ,$*)) $(CROSSING_SPICE)"
	@{ date -u; signoff sim crossings/pll_crossings.toml $(word 1,$(subst -, ,$*)) \
	     --corner $(word 2,$(subst -, ,$*)) --out build/crossings/$(subst -,_,$*)$(CROSSING_TAG) \
	     $(if $(CROSSING_SPICE),-D extra=$(CROSSING_SPICE)); \
	   status=$$?; date -u; exit $$status; } > build/crossings/$(subst -,_,$*)$(CROSSING_TAG).log 2>&1 \
	 || { echo "== $* failed, see build/crossings/$(subst -,_,$*)$(CROSSING_TAG).log"; exit 1; }

# ------------------------------------------------------------------------------
# Logic bench: the cases around the model and the reset test
# ------------------------------------------------------------------------------
.PHONY: logic-bench restart-wake flow

# The restart bench with its closed wake, which CI leaves out for time.
restart-wake:
	RESTART_CLOSED_WAKE=1 signoff sim signoff/pll.toml restart --corner $(CORNER)

logic-bench:
	$(PYTHON) -m logic.bench

# ------------------------------------------------------------------------------
# Stock OpenROAD flow of the logic, from the RTL into build/flow
# ------------------------------------------------------------------------------
flow:
	$(PYTHON) -m benches.flow build/flow
