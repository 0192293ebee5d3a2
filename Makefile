# ==============================================================================
# Makefile  Sign-off, tests, tables and sizing of the Yamgate macro
# ==============================================================================

PYTHON  ?= python3
JOBS    ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONPATH := $(CURDIR)

.PHONY: setup signoff test unit build tables sizes crossed drift layout logic flow model-fit \
        run-length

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

# ------------------------------------------------------------------------------
# Drift with supply and temperature, outside the sign-off
# ------------------------------------------------------------------------------
drift: layout
	signoff extract signoff/ycore.toml ycore
	$(PYTHON) -m benches.drift

# ------------------------------------------------------------------------------
# Calibration logic
# ------------------------------------------------------------------------------
logic:
	$(PYTHON) -m benches.cal_tb
	$(PYTHON) -m benches.reset_tb

flow:
	$(PYTHON) -m flow.ycal

# ------------------------------------------------------------------------------
# Model parameters and run-length record, outside the sign-off
# ------------------------------------------------------------------------------
model-fit: layout
	signoff extract signoff/ycore.toml ycore
	$(PYTHON) -m benches.model_fit -j $(JOBS)

run-length:
	$(PYTHON) -m benches.run_length
