# ==============================================================================
# Makefile  Sign-off, tests, tables and sizing of the Yamgate macro
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONPATH := $(CURDIR)

.PHONY: setup signoff test unit build tables sizes crossed layout synth ytrim_verilog

# ------------------------------------------------------------------------------
# Set-up: the Python packages the project imports (make, patch, ngspice,
# KLayout, the kit and signoff come with the machine, see the README)
# ------------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib gdstk

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff: setup layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
build:
	$(PYTHON) -m sizing.gmid

tables: build
	$(PYTHON) -m sizing.stage_delay

sizes:
	$(PYTHON) -m sizing.size_yref
	$(PYTHON) -m sizing.size_ydac
	$(PYTHON) -m sizing.size_ycore

# ------------------------------------------------------------------------------
# Logic netlists
# ------------------------------------------------------------------------------
# ytrim as structural Verilog for the Icarus benches of the logic
ytrim_verilog:
	$(PYTHON) -m yamgate.netlist verilog spice/ytrim.spice ytrim -o build/ytrim/ytrim.v

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
layout:
	$(PYTHON) layout/ycore.py

# ------------------------------------------------------------------------------
# Crossed corners, outside the sign-off
# ------------------------------------------------------------------------------
crossed: layout
	signoff extract signoff/ycore.toml ycore
	$(PYTHON) -m benches.crossed
