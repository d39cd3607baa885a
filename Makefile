PYTHON ?= python3
# the kit's klayout module renders the layout
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all install osdi model-cosim cosim lint sizing gds settle loop loop-full model logic flow test pytest signoff plots pending corners crossings clean

all: install osdi model-cosim cosim lint sizing gds
	$(SIGNOFF) sim signoff/julock.toml model settle --corner tt -j 2

OPENVAF ?= openvaf
VERILOG_A := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,build/osdi/%.osdi,$(VERILOG_A))
# the logic bench's step limit
BENCH_VERILOG_A := $(wildcard tb/*.va)
OSDI += $(patsubst tb/%.va,build/osdi/%.osdi,$(BENCH_VERILOG_A))

osdi: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	$(OPENVAF) $< -o $@

build/osdi/%.osdi: tb/%.va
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

# the logic in its bench harness, every run of the logic bench in one library
COSIM_SOURCES := rtl/julock_ctrl.sv tb/julock_harness.sv tb/julock_cosim.v

cosim: build/cosim/julock_cosim.so

tb/julock_scripts.svh: tb/scripts.py
	$(PYTHON) tb/scripts.py

build/cosim/julock_cosim.so: $(COSIM_SOURCES) tb/julock_scripts.svh
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -Wno-fatal -Wno-lint -Wno-style --top-module julock_cosim -I$(abspath tb) \
	  $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1
	@test -f $@ || { tail -n 20 build/cosim/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }

lint:
	verilator --lint-only -Wall rtl/julock_ctrl.sv
	@mkdir -p build/synth
	yosys -q -l build/synth/julock_ctrl.log -p "read_slang rtl/julock_ctrl.sv; synth -top julock_ctrl; check -assert"

# the drawn ring, built from its script and never committed
gds: build/gds/vco.gds

build/gds/vco.gds: layout/vco.py build/.installed
	$(PYTHON) layout/vco.py $@

install: build/.installed

build/.installed: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

sizing: install
	$(PYTHON) sizing/sweep.py
	$(PYTHON) sizing/clamp.py

RELTOL ?= 1e-3

settle: install osdi
	$(SIGNOFF) sim signoff/julock.toml settle --corner tt --out build/signoff/settle

loop: install osdi
	$(SIGNOFF) sim signoff/julock.toml loop --corner tt

loop-full: install
	$(SIGNOFF) sim -D reltol=$(RELTOL) signoff/julock.toml loop_full --corner tt --out build/signoff/loop_full_$(RELTOL)

logic: install osdi cosim
	$(SIGNOFF) sim signoff/julock.toml reset logic

# the logic through the stock OpenROAD flow; only the final GDS and database stay in build/flow
flow: install
	SIGNOFF_DIR=build/flow $(PYTHON) benches/flow.py

model: install osdi model-cosim
	$(SIGNOFF) sim signoff/julock.toml model --corner tt

corners: install gds
	$(SIGNOFF) sim signoff/julock.toml ring buf spur pfd div pump drift loop --corner tt,ss,ff

# block benches at the crossed corners, outside CI; CROSSED="-j 2 crossings/julock_crossings.toml" bounds the cores
CROSSED := crossings/julock_crossings.toml

crossings: install gds
	@mkdir -p build
	@$(SIGNOFF) run $(CROSSED) > build/signoff-julock_crossings.log 2>&1; status=$$?; \
	  tail -n 1 build/signoff-julock_crossings.log; exit $$status

test: osdi model-cosim cosim lint gds pytest signoff pending

pytest: install osdi
	$(PYTHON) -m pytest -q tests

signoff: install osdi model-cosim cosim gds
	@set -e; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$config did not pass"; exit 1; }; \
	done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

plots: install gds
	$(PYTHON) doc/plot_tuning.py build/signoff/julock/spec/ring/tt/tuning.csv --view "extracted ring" --output doc/tuning_tt.png
	$(PYTHON) doc/plot_tuning.py $(foreach corner,tt ss ff,build/signoff/julock/spec/ring/$(corner)/tuning.csv) --view "extracted ring" --output doc/tuning_corners.png
	$(PYTHON) doc/plot_lock.py build/signoff/loop_full_1e-3/spec/loop_full/tt doc/lock_tt.png "whole transistor loop at tt, reltol 1e-3, extracted ring"
	$(PYTHON) doc/plot_lock.py build/signoff/loop_full_1e-4/spec/loop_full/tt doc/lock_tt_tight.png "whole transistor loop at tt, reltol 1e-4, extracted ring"
	$(PYTHON_EXE) doc/plot_layout.py build/gds/vco.gds --output doc/layout_vco.png
	$(PYTHON) doc/plot_noise.py build/signoff/julock/spec/noise/tt/phase_noise.csv --view "extracted ring" --output doc/phase_noise_tt.png

clean:
	rm -rf build
