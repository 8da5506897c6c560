# ------------------------------------------------------------------------------
# Makefile    beclocksynth build, benches and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: all setup test unit signoff pending loop vco pump restart loop-behavioural clean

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

signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# One bench at one corner
# ------------------------------------------------------------------------------
loop vco pump restart:
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# Design aid only: the loop bench on the stand-ins of models/behav at typical.
loop-behavioural:
	mkdir -p build/behavioural
	SIGNOFF_HEADER=$(CURDIR)/models/behav/header.spice SIGNOFF_NETLIST=$(CURDIR)/models/behav/blocks.spice \
	SIGNOFF_DIR=$(CURDIR)/build/behavioural SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 \
	$(PYTHON) -m benches.loop

clean:
	rm -rf build
