PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all install sizing loop test pytest signoff plots pending corners clean

all: install sizing loop

install: build/.installed

build/.installed: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

sizing: install
	$(PYTHON) sizing/sweep.py

loop: install
	$(SIGNOFF) sim signoff/julock.toml loop --corner tt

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
	$(PYTHON) doc/plot_lock.py build/signoff/julock.sim.loop/spec/loop/tt doc/lock_tt.png
	$(PYTHON) doc/plot_noise.py build/signoff/julock.sim.noise/spec/noise/tt/phase_noise.csv --output doc/phase_noise_tt.png

clean:
	rm -rf build
