PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all install osdi model-cosim sizing loop model test pytest signoff plots pending corners clean

all: install osdi sizing loop model

OPENVAF ?= openvaf
VERILOG_A := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,build/osdi/%.osdi,$(VERILOG_A))

osdi: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	$(OPENVAF) $< -o $@

# the logic with the model bench's register writes, for d_cosim through verilator;
# vlnggen exits 0 even when verilator fails, so the library is checked
model-cosim: build/model_cosim/ctrl_cosim.so

build/model_cosim/ctrl_cosim.so: model/ctrl_cosim.v rtl/julock_ctrl.sv
	rm -rf build/model_cosim && mkdir -p build/model_cosim
	cd build/model_cosim && ngspice vlnggen -- -Wno-fatal --top-module ctrl_cosim \
	  $(abspath model/ctrl_cosim.v rtl/julock_ctrl.sv) > vlnggen.log 2>&1
	@test -f $@ || { tail -n 20 build/model_cosim/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }

install: build/.installed

build/.installed: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

sizing: install
	$(PYTHON) sizing/sweep.py

loop: install osdi
	$(SIGNOFF) sim signoff/julock.toml loop --corner tt

model: install osdi model-cosim
	$(SIGNOFF) sim signoff/julock.toml model --corner tt

corners: install
	$(SIGNOFF) sim signoff/julock.toml ring buf spur pfd div pump loop --corner tt,ss,ff

test: osdi model-cosim pytest signoff pending

pytest: install osdi
	$(PYTHON) -m pytest -q tests

signoff: install osdi model-cosim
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

clean:
	rm -rf build
