SHELL := /bin/bash
# Coprail build and design runs. `make` builds what the benches load.

PYTHON ?= python3
COSIM_DIR := build/cosim
RTL := rtl/coprail_ctrl.sv rtl/coprail_cosim.sv
REGULATOR_RUN := build/signoff/coprail.sim.regulator/spec/regulator/typical

.PHONY: all deps cosim cosim-trace tables test signoff check regulator refresh-step startup-loads layout layout-plot \
	crossings crossings-blocks tuning-edges tuning-sweep window-mismatch tuning-codes tuning-code-0 tuning-code-7 clean
.PHONY: window-codes datasheet phases supply-grid relay

all: cosim

cosim: $(COSIM_DIR)/coprail_cosim.so

# vlnggen names the library after the first .v source, and ours are .sv, so it is renamed here.
$(COSIM_DIR)/coprail_cosim.so: $(RTL)
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	cp $(RTL) $(COSIM_DIR)/
	cd $(COSIM_DIR) && ngspice -b $$(dirname $$(command -v ngspice))/../share/ngspice/scripts/vlnggen -- \
		-Wno-fatal --top-module coprail_cosim coprail_ctrl.sv coprail_cosim.sv > vlnggen.log 2>&1
	grep -qx 'VL_DATA(16,ins,8,0)' $(COSIM_DIR)/_obj_dir/inputs.h
	printf '%s\n' 'VL_DATA(,outs_a,31,0)' 'VL_DATA(,outs_b,31,0)' 'VL_DATA(,outs_c,31,0)' 'VL_DATA(,outs_d,21,0)' \
		| diff - <(grep VL_DATA $(COSIM_DIR)/_obj_dir/outputs.h)
	mv $(COSIM_DIR)/.so $@

tables:
	$(PYTHON) tools/gmid_tables.py

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib gdstk

test: deps
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run -j $$(nproc) signoff/coprail.toml

# The drawn blocks, written to build/gds/CELL.gds.
layout: deps
	$(PYTHON) layout/blocks.py

# The picture of the drawn core in the documentation.
layout-plot: layout
	$(PYTHON) tools/plot_layout.py build/gds doc/layout_core.png

# Every configuration but the included limits, the whole circuit last.
BLOCK_CONFIGS := $(filter-out signoff/coprail.toml signoff/coprail.limits.toml,$(sort $(wildcard signoff/*.toml)))

# What CI runs: the tests, then sign-off, then the open items.
check: cosim test layout
	@echo "== signoff/pending"; cat signoff/pending
	failed=0; for config in $(BLOCK_CONFIGS); do signoff run -j $$(nproc) $$config || failed=1; done; \
	signoff run -j $$(nproc) signoff/coprail.toml && exit $$failed

# The main job: the whole regulator at typical, and a plot of VREG and the load. The plot is
# written whatever the rows say; the target then exits with the simulation's verdict.
regulator: deps cosim
	status=0; signoff sim signoff/coprail.toml regulator --corner typical || status=$$?; \
	if SIGNOFF_CORNER=typical $(PYTHON) -m coprail.plot $(REGULATOR_RUN) build/regulator_typical.png; \
	then echo "plot: build/regulator_typical.png"; else status=1; fi; exit $$status

# The 1 to 20 mA step started inside a refresh of X (review finding R4), outside CI.
refresh-step: deps cosim
	signoff sim benches/refresh_step.toml regulator_refresh --corner typical

# The block benches at the locked corners and the crossings, and the window at the tuning codes,
# outside CI. A missed row fails its target, so `make -k crossings` runs every part. Figures in
# doc/crossings.rst.
CORNERS_ALL := typical,slow,fast,ss_hot,ff_cold,ff_low_hot,ss_passives_bcs,ff_passives_wcs

crossings: crossings-blocks tuning-edges

crossings-blocks: deps
	mkdir -p build/crossings
	set -o pipefail; signoff sim benches/crossings.toml lttc window strongarm prop_units units \
		--corner $(CORNERS_ALL) -j 2 --out build/crossings/default | tee build/crossings/default.log

# The window at tuning codes 000 and 111 at every corner (review finding R5).
tuning-edges: deps tuning-sweep
	mkdir -p build/crossings
	set -o pipefail; status=0; \
	for code in 0 7; do \
		signoff sim benches/crossings.toml window --at tune_lo=$$code --at tune_hi=$$code \
			--corner $(CORNERS_ALL) -j 2 --out build/crossings/code$$code | tee build/crossings/code$$code.log || status=1; \
	done; \
	exit $$status

# Every other code at the three corners and the fast and cold crossing, where the first edges come
# nearest the centre and the band. Each code moves the first edges only.
tuning-sweep: deps
	mkdir -p build/crossings
	set -o pipefail; status=0; \
	for code in 1 2 3 5 6; do \
		signoff sim benches/crossings.toml window --at tune_lo=$$code --at tune_hi=$$code \
			--corner typical,slow,fast,ff_cold -j 2 --out build/crossings/sweep_code$$code | tee build/crossings/sweep_code$$code.log || status=1; \
	done; \
	exit $$status

# 100 fixed-seed mismatch samples of the window edges at typical (review finding B3), outside CI.
# WINDOW_SAMPLES=20 gives a short run.
# Figures in doc/window_mismatch.rst.
WINDOW_SAMPLES ?= 100
window-mismatch: deps
	mkdir -p build/window_mismatch
	set -o pipefail; signoff sim benches/window_mismatch.toml window --corner typical --samples $(WINDOW_SAMPLES) -j 2 \
		--out build/window_mismatch/run | tee build/window_mismatch/run.log

# The whole regulator at typical at tuning codes 000 and 111, about 15 CPU minutes each, outside CI.
# `make -j 2 tuning-codes` runs both at once. Figures in doc/crossings.rst.
tuning-codes: tuning-code-0 tuning-code-7

tuning-code-0: BIT := 0
tuning-code-7: BIT := 1
tuning-code-0 tuning-code-7: deps cosim
	mkdir -p build
	set -o pipefail; signoff sim signoff/coprail.toml regulator --corner typical \
		--at tune_lo0=$(BIT) --at tune_lo1=$(BIT) --at tune_lo2=$(BIT) \
		--at tune_hi0=$(BIT) --at tune_hi1=$(BIT) --at tune_hi2=$(BIT) \
		--out build/$@ | tee build/$@.log

# The regulator bench with both steps at eight phases across one clock cycle at each corner, and at a
# grid of supply and temperature at typical process, outside CI. Each run takes about 13 CPU
# minutes: `make phases JOBS=4` takes about 40 minutes of wall time a corner. Figures in
# doc/crossings.rst.
PHASES ?= 0,0.5,1,1.5,2,2.5,3,3.5
PHASE_CORNERS ?= typical,slow,fast
JOBS ?= 2
phases: deps cosim
	mkdir -p build/phases
	set -o pipefail; signoff sim benches/phases.toml regulator --corner $(PHASE_CORNERS) --at phase=$(PHASES) \
		-j $(JOBS) --out build/phases/corners | tee build/phases/corners.log

supply-grid: deps cosim
	mkdir -p build/phases
	set -o pipefail; signoff sim benches/phases.toml regulator \
		--corner tt_low_cold,tt_low_hot,tt_high_cold,tt_high_hot,tt_mid -j $(JOBS) --out build/phases/grid \
		| tee build/phases/grid.log

# The relay table of the proportional path (doc/relay.rst) from the window and proportional-unit
# benches at the three corners, outside CI. RUN names the run in the generated table. The table is
# written whatever the rows say, from the figures the benches printed; the target then exits with
# the simulation's verdict.
relay: deps
	mkdir -p build/relay
	status=0; signoff sim signoff/coprail.toml window prop_units --corner typical,slow,fast -j 3 \
		--out build/relay/run > build/relay/run.log 2>&1 || status=$$?; cat build/relay/run.log; \
	$(PYTHON) tools/relay_table.py build/relay/run "$(RUN)" > build/relay/relay_table.rst || exit 1; \
	cp build/relay/relay_table.rst doc/relay_table.rst; exit $$status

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

# The drawn detector's edges at tuning codes 1 to 7 and the three corners, outside CI. A run that
# fails leaves its point out and the target fails.
window-codes: deps layout
	mkdir -p build/window_codes
	set -o pipefail; signoff sim signoff/lock_range.toml edges --corner typical,slow,fast \
		--at code=1,2,3,4,5,6,7 -j 2 --out build/window_codes | tee build/window_codes.log

# The datasheet's generated table and plots, from the run folders that `make check` leaves. RUN
# names the run in the generated text. WINDOW_CODES=build/window_codes.log adds the window-codes
# record of the same cells as a table and a plot.
RUN ?= the last local sign-off run
WINDOW_CODES ?=
datasheet: deps
	$(PYTHON) tools/datasheet.py build/signoff "$(RUN)" $(WINDOW_CODES)

# The controller's testbench (Verilator) and reset test (Icarus), as the logic bench runs them.
.PHONY: logic
logic:
	tools/logic_bench.sh

# The controller through the stock OpenROAD flow, outside sign-off. Figures in doc/flow.rst.
.PHONY: flow
flow:
	/usr/bin/time -f 'flow: %e s wall, %U s user, %S s system' flow/run.sh build/flow/run
	python3 flow/figures.py build/flow/run
