# ==============================================================================
# Makefile  Sign-off, tests, tables and sizing of the Yamgate macro
# ==============================================================================

PYTHON  ?= python3
JOBS    ?= 2
PDK_ROOT ?= /opt/pdk
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONPATH := $(CURDIR)

.PHONY: setup signoff test unit build tables sizes crossed drift layout logic flow model-fit \
        run-length synth ytrim_verilog macro-whole code-step

# ------------------------------------------------------------------------------
# Set-up: the Python packages the project imports (make, patch, ngspice,
# KLayout, the kit and signoff come with the machine, see the README)
# ------------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib gdstk

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff: setup layout synth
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
# ycal to the kit's cells at the typical Liberty, then to SPICE. abc hangs
# with TERM unset and a long TMPDIR, so both are set here.
synth: build/ycal/ycal.spice

build/ycal/ycal.v: rtl/ycal.sv synth/ycal.tcl
	mkdir -p build/ycal
	TMPDIR=/tmp TERM=xterm LIBERTY=$(LIBERTY) RTL=$< OUTPUT=$@ \
	  yosys -q -l build/ycal/yosys.log -c synth/ycal.tcl

build/ycal/ycal.spice: build/ycal/ycal.v yamgate/netlist.py
	$(PYTHON) -m yamgate.netlist spice $< ycal -o $@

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

# ------------------------------------------------------------------------------
# Drift with supply and temperature, outside the sign-off
# ------------------------------------------------------------------------------
drift: layout
	signoff extract signoff/ycore.toml ycore
	$(PYTHON) -m benches.drift

# ------------------------------------------------------------------------------
# Whole receiver with every held-code cell, outside the sign-off
# ------------------------------------------------------------------------------
macro-whole: layout synth
	signoff extract signoff/ycore.toml ycore
	mkdir -p build/macro_whole
	$(PYTHON) -m benches.macro --whole 5000 > build/macro_whole/figures.txt
	cat build/macro_whole/figures.txt

# ------------------------------------------------------------------------------
# Reception across a tracking step of the held code, outside the sign-off
# ------------------------------------------------------------------------------
code-step: layout
	signoff extract signoff/ycore.toml ycore
	$(PYTHON) -m benches.code_step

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
