PYTHON ?= python3
CONFIG := signoff/eldcol.toml
CORNER ?= tt
BENCHES := array unique column offset write headroom noise energy cosim bist flow model
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP := build/setup.stamp

.PHONY: all check test netlists setup $(BENCHES)

all: array

setup: $(STAMP)

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	mkdir -p build && touch $@

netlists:
	$(PYTHON) spice/array.py
	$(PYTHON) spice/eldcol.py
	$(PYTHON) benches/array_bench.py
	$(PYTHON) benches/column_bench.py
	$(PYTHON) benches/energy_bench.py

$(BENCHES): $(STAMP) netlists rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the self-test controller, compiled for the co-simulation bench
COSIM_VVP := build/rtl/eldcol_cosim.vvp

.PHONY: rtl
rtl: $(COSIM_VVP)

$(COSIM_VVP): rtl/eldcol_bist.sv benches/cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

test: $(STAMP) netlists
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		/usr/bin/time -f "signoff run $$config: %U s user, %S s system, %e s wall" \
			signoff run $$config || exit 1; \
	done

# crossing corners, outside CI; writes doc/corners.rst
.PHONY: crossings
crossings: $(STAMP) netlists
	$(PYTHON) corners/crossings.py

# mismatch rows at their full sample counts, outside CI; writes doc/corners.rst
.PHONY: sweeps
sweeps: $(STAMP) netlists layout
	$(PYTHON) corners/sweeps.py

PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column_slice.tcl

.PHONY: layout-plot
layout-plot: layout
	$(PYTHON_EXE) layout/plot_slice.py

# signoff reads the slice's GDS and the controller's simulation image, which are
# built and not committed
check: layout rtl

.PHONY: clock

clock: $(STAMP) netlists
	signoff sim $(CONFIG) $@ --corner $(CORNER)
