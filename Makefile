# =============================================================================
# Makefile  DIVRESO build, tests and sign-off
# =============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl test pytest signoff spectrum clean

all: rtl

# -----------------------------------------------------------------------------
# Calibration logic for d_cosim
# -----------------------------------------------------------------------------
rtl: build/rtl/rctrim.vvp

build/rtl/rctrim.vvp: rtl/rctrim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# -----------------------------------------------------------------------------
# Typical conversion and its spectrum
# -----------------------------------------------------------------------------
spectrum: rtl
	$(SIGNOFF) sim signoff/divreso.toml modulator --corner tt
	$(PYTHON) -m divreso.spectrum_plot \
	  build/signoff/divreso.sim.modulator/spec/modulator/tt/modulator.dat \
	  doc/spectrum_tt.png

clean:
	rm -rf build
