# =============================================================================
# Makefile  DIVRESO build, tests and sign-off
# =============================================================================

SIGNOFF  ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
BASE_PY  ?= python3
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

# Every recipe, and every script that signoff starts, finds the project's own
# Python first.
export PATH := $(abspath $(VENV))/bin:$(PATH)
export MPLCONFIGDIR := $(abspath build/mpl)

.PHONY: all venv rtl logic logic-verilator layout layout-png flow test pytest signoff spectrum sweep clean

all: rtl

# -----------------------------------------------------------------------------
# Python environment
# -----------------------------------------------------------------------------
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	$(BASE_PY) -m venv $(VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

# -----------------------------------------------------------------------------
# Calibration logic for d_cosim
# -----------------------------------------------------------------------------
rtl: build/rtl/rctrim.vvp

build/rtl/rctrim.vvp: rtl/rctrim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

LOGIC_BENCH := rtl/rctrim.sv model/replica_model.sv tests/rtl/tb_rctrim.sv

logic: venv
	$(PYTHON) benches/logic.py

logic-verilator: build/logic-verilator/Vtb_rctrim
	build/logic-verilator/Vtb_rctrim

build/logic-verilator/Vtb_rctrim: $(LOGIC_BENCH)
	verilator --binary --timing --no-sched-zero-delay --top-module tb_rctrim \
	  -Mdir build/logic-verilator $(LOGIC_BENCH)

# -----------------------------------------------------------------------------
# Resonator core layout
# -----------------------------------------------------------------------------
layout: build/layout/resonator.gds

build/layout/resonator.gds: layout/resonator.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/resonator.py $@

layout-png: doc/layout_resonator.png

doc/layout_resonator.png: build/layout/resonator.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# -----------------------------------------------------------------------------
# Calibration logic through the OpenROAD flow
# -----------------------------------------------------------------------------
flow: venv
	$(PYTHON) flow/flow.py

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: rtl pytest signoff

pytest: venv rtl
	$(PYTHON) -m pytest -q tests

signoff: venv rtl layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# -----------------------------------------------------------------------------
# Typical conversion and its spectrum
# -----------------------------------------------------------------------------
spectrum: venv rtl layout
	$(SIGNOFF) sim signoff/divreso.toml modulator --corner tt
	$(PYTHON) -m divreso.spectrum_plot \
	  build/signoff/divreso.sim.modulator/spec/modulator/tt/modulator.dat \
	  doc/spectrum_tt.png

# -----------------------------------------------------------------------------
# Model sweeps at the corners of the last sign-off run
# -----------------------------------------------------------------------------
RUN ?= $(shell git describe --always --dirty) on $(shell date -u +%Y-%m-%d)

sweep: venv
	$(PYTHON) -m divreso.sweep --signoff build/signoff --run "$(RUN)" --out doc

clean:
	rm -rf build
