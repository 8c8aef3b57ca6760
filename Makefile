CELLS := bias_cgm cp_amp cp_core lpf vco_vi ring_stage cap_bank div23 pfd lock_det spine_buf
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Every run of a sign-off at once; the kernel shares the cores, and the configuration sets the priorities.
JOBS ?= 32
VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python

export PATH := $(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all venv netlist test pytest signoff lock lock-fine pump300 plots crossings doubled area lint synth reset logic model-cases flow clean

all: netlist

# ENVIRONMENT
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

# NETLISTS
# Leaf cells from their schematics, and the SPICE levels above them, each with junction areas
LEVELS := $(basename $(notdir $(wildcard spice/*.sp)))

netlist: $(CELLS:%=build/netlist/%.spice) $(LEVELS:%=build/netlist/levels/%.sp)

build/netlist/%.spice: xschem/cells/%.sch tools/netlist.py diglane/finfet.py
	python3 tools/netlist.py $*

build/netlist/levels/%.sp: spice/%.sp tools/netlist.py diglane/finfet.py
	python3 tools/netlist.py --levels $*

# TESTS AND SIGN-OFF
test: lint synth pytest signoff

# Some tests read the built netlists.
pytest: venv netlist
	$(PYTHON) -m pytest -q tests

signoff: venv netlist
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

# MAIN JOB: the whole transistor loop at tt
# The plot is written whatever the verdict, and make ends with signoff's status.
lock: venv netlist
	@status=0; signoff sim signoff/diglane.toml lock --corner tt --out build/signoff-lock || status=$$?; \
	$(PYTHON) tools/plot_lock.py build/signoff-lock/spec/lock/tt/lock_transient.csv doc/plots/lock_tt.png || status=1; \
	exit $$status

# LONG RUNS
# 300 seeds at the pump's worst point in the 30-seed runs: ss and icp 31, where vctrl 0.5 V is worst
pump300: venv netlist
	PUMP_SEEDS=300 PUMP_CODES=31 signoff sim signoff/diglane.toml pump --corner ss --out build/signoff-pump300

# the same loop at a 2 ps largest time step, a recorded check of the 4 ps figures
lock-fine: venv netlist
	signoff sim signoff/diglane.toml lock --corner tt -D lock_step=2p --out build/signoff-lock-fine

# PLOTS
# The run's status is left to the plots, each of which fails on a missing file.
plots: venv netlist
	-signoff sim signoff/diglane.toml osc pump model --corner tt --out build/signoff-plots
	$(PYTHON) tools/plot_tuning.py build/signoff-plots/spec/osc/tt/tuning.csv doc/plots/tuning_tt.png
	$(PYTHON) tools/plot_pump.py build/signoff-plots/spec/pump/tt/mismatch.csv --out doc/plots/pump_mismatch_tt.png
	$(PYTHON) -m diglane.jitter build/signoff-plots/spec/model/tt/jitter_spectrum.csv doc/plots/jitter_tt.png

# CONTROL LOGIC
# The RTL under cocotb and Icarus, with the loop model at each corner as its analog side
logic: venv
	$(PYTHON) benches/logic/run.py --out build/logic

# The logic bench's corner files from a model bench run, by default the last local sign-off's
MODEL_RUN ?= build/signoff/diglane-single/spec/model
model-cases: venv
	$(PYTHON) tools/model_cases.py $(MODEL_RUN)

# CROSSINGS
# The shortest bench of each block at the corners that CI leaves out: ss cold, ff hot at the low supply, and each
# process with the opposite passives. Every corner runs even when the one before it misses a row, and the misses
# are recorded.
CROSSING_BENCHES := osc pump startup trim force mmd lockdet spur phases lanes
crossings: venv netlist
	-signoff sim signoff/diglane.toml $(CROSSING_BENCHES) --corner ss --at temp=-20 -j $(JOBS) --out build/signoff-crossings-ss-cold
	-signoff sim signoff/diglane.toml $(CROSSING_BENCHES) --corner ff --at temp=105 --at vdd=0.665 -j $(JOBS) --out build/signoff-crossings-ff-hot
	-signoff sim signoff/diglane.toml $(CROSSING_BENCHES) --corner ss --at rfac=0.8 --at cfac=0.8 -j $(JOBS) --out build/signoff-crossings-ss-passives
	-signoff sim signoff/diglane.toml $(CROSSING_BENCHES) --corner ff --at rfac=1.2 --at cfac=1.2 -j $(JOBS) --out build/signoff-crossings-ff-passives

# DOUBLED WIRES
# Every row again with all wire loads doubled, against the single-wire run of `make signoff` (or SINGLE_RUN).
# The tables are written whatever the verdict, and make ends with signoff's status.
SINGLE_RUN ?= build/signoff/diglane-single
DOUBLED_RUN ?= build/signoff/diglane-double
RUNS ?= the sign-off runs in $(SINGLE_RUN) and $(DOUBLED_RUN) of the tree $(shell git describe --always --dirty)
doubled: venv netlist
	@test -f $(SINGLE_RUN)/spec/values.csv || { echo "no single-wire run in $(SINGLE_RUN): run make signoff first" >&2; exit 1; }
	@status=0; signoff run signoff/diglane.toml -D wires=double -j $(JOBS) --out $(DOUBLED_RUN) || status=$$?; \
	table="$(PYTHON) tools/doubled_table.py $(SINGLE_RUN) $(DOUBLED_RUN)"; \
	$$table --runs "$(RUNS)" --out doc/doubled.rst || status=1; \
	$$table --runs "$(RUNS)" --out doc/doubled_worst.md --markdown || status=1; \
	$$table --runs "$(RUNS)" --out doc/doubled_rows.rst --datasheet || status=1; \
	exit $$status

# AREA
# The datasheet's area table; LOGIC_UM2 is the control logic's cell area that the flow bench prints.
area: netlist
	python3 tools/area.py --rst --netlists build/netlist $(if $(LOGIC_UM2),--logic-um2 $(LOGIC_UM2) --logic-run "$(LOGIC_RUN)") > doc/area_blocks.rst

# CONTROL LOGIC
RTL := $(wildcard rtl/*.sv)

lint:
	verilator --lint-only -Wall --top-module diglane_ctrl $(RTL)

# yosys stops with an error status on any error, and the cell count comes from its own statistics.
synth: $(RTL)
	@mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_slang $(RTL) --top diglane_ctrl; synth -top diglane_ctrl; tee -o build/synth/stat.txt stat"
	@cells=$$(awk '$$2 == "cells" { print $$1; exit }' build/synth/stat.txt); \
	test -n "$$cells" || { echo "no cell count in build/synth/stat.txt" >&2; exit 1; }; \
	echo "cells = $$cells"

reset: venv
	signoff sim signoff/diglane.toml reset --corner tt --out build/signoff-reset

# LAYOUT
# The flow bench under signoff; its routed layout image is copied to the plots only when every figure was read.
flow: venv
	signoff sim signoff/diglane.toml flow --corner tt --out build/signoff-flow
	cp build/signoff-flow/spec/flow/tt/flow_layout.png doc/plots/flow_layout.png

clean:
	rm -rf build
