PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all install sizing settle loop loop-full test pytest signoff plots pending corners clean

all: install sizing settle

install: build/.installed

build/.installed: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

sizing: install
	$(PYTHON) sizing/sweep.py

RELTOL ?= 1e-3

settle: install
	$(SIGNOFF) sim signoff/julock.toml settle --corner tt --out build/signoff/settle

loop: install
	$(SIGNOFF) sim signoff/julock.toml loop --corner tt

loop-full: install
	$(SIGNOFF) sim -D reltol=$(RELTOL) signoff/julock.toml loop_full --corner tt --out build/signoff/loop_full_$(RELTOL)

corners: install
	$(SIGNOFF) sim signoff/julock.toml ring buf spur pfd div pump loop --corner tt,ss,ff

test: pytest signoff pending

pytest: install
	$(PYTHON) -m pytest -q tests

signoff: install
	@set -e; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$config did not pass"; exit 1; }; \
	done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

plots: install
	$(PYTHON) doc/plot_tuning.py build/signoff/julock.sim.ring/spec/ring/tt/tuning.csv doc/tuning_tt.png
	$(PYTHON) doc/plot_lock.py build/signoff/loop_full_1e-3/spec/loop_full/tt doc/lock_tt.png "whole transistor loop at tt, reltol 1e-3, schematic"
	$(PYTHON) doc/plot_lock.py build/signoff/loop_full_1e-4/spec/loop_full/tt doc/lock_tt_tight.png "whole transistor loop at tt, reltol 1e-4, schematic"

clean:
	rm -rf build
