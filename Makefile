PYTHON ?= python3
CONFIG := signoff/eldcol.toml
CORNER ?= tt
BENCHES := array unique column offset write headroom noise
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

$(BENCHES): $(STAMP) netlists
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: $(STAMP) netlists
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
