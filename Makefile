SHELL := /bin/bash
# Coprail build and design runs. `make` builds what the benches load.

PYTHON ?= python3
COSIM_DIR := build/cosim
RTL := rtl/coprail_ctrl.sv rtl/coprail_cosim.sv
REGULATOR_RUN := build/signoff/coprail.sim.regulator/spec/regulator/typical

.PHONY: all deps cosim cosim-trace tables test signoff check regulator refresh-step startup-loads clean

all: cosim

cosim: $(COSIM_DIR)/coprail_cosim.so

# vlnggen names the library after the first .v source, and ours are .sv, so it is renamed here.
$(COSIM_DIR)/coprail_cosim.so: $(RTL)
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	cp $(RTL) $(COSIM_DIR)/
	cd $(COSIM_DIR) && ngspice -b $$(dirname $$(command -v ngspice))/../share/ngspice/scripts/vlnggen -- \
		-Wno-fatal --top-module coprail_cosim coprail_ctrl.sv coprail_cosim.sv > vlnggen.log 2>&1
	grep -qx 'VL_DATA(16,ins,8,0)' $(COSIM_DIR)/_obj_dir/inputs.h
	printf '%s\n' 'VL_DATA(,outs_a,31,0)' 'VL_DATA(,outs_b,31,0)' 'VL_DATA(,outs_c,31,0)' 'VL_DATA(,outs_d,19,0)' \
		| diff - <(grep VL_DATA $(COSIM_DIR)/_obj_dir/outputs.h)
	mv $(COSIM_DIR)/.so $@

tables:
	$(PYTHON) tools/gmid_tables.py

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib

test: deps
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run -j $$(nproc) signoff/coprail.toml

# What CI runs: the tests, then sign-off, then the open items.
check: cosim test
	@echo "== signoff/pending"; cat signoff/pending
	signoff run -j $$(nproc) signoff/coprail.toml

# The main job: the whole regulator at typical, and a plot of VREG and the load.
regulator: deps cosim
	signoff sim signoff/coprail.toml regulator --corner typical
	SIGNOFF_CORNER=typical $(PYTHON) -m coprail.plot $(REGULATOR_RUN) build/regulator_typical.png
	@echo "plot: build/regulator_typical.png"

# The 1 to 20 mA step started inside a refresh of X (review finding R4), outside CI.
refresh-step: deps cosim
	signoff sim benches/refresh_step.toml regulator_refresh --corner typical

# Start-ups into constant load currents, outside CI; the figures go into doc/startup_loads.rst.
STARTUP_LOADS ?= 4,8,12,16,20
STARTUP_CORNER ?= typical
startup-loads: deps cosim
	signoff sim benches/startup_loads.toml startup_load --corner $(STARTUP_CORNER) --at load_ma=$(STARTUP_LOADS) -j 2

clean:
	rm -rf build

# The controller with its state changes printed, for debugging a whole-circuit run by hand.
cosim-trace: $(RTL)
	rm -rf build/cosim_trace && mkdir -p build/cosim_trace
	cp $(RTL) build/cosim_trace/
	cd build/cosim_trace && ngspice -b $$(dirname $$(command -v ngspice))/../share/ngspice/scripts/vlnggen -- \
		-Wno-fatal -DCOPRAIL_TRACE --top-module coprail_cosim coprail_ctrl.sv coprail_cosim.sv > vlnggen.log 2>&1
	mv build/cosim_trace/.so build/cosim_trace/coprail_cosim.so
