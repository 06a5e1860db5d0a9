# WISKA build and checks

SHELL := bash
.SHELLFLAGS := -eo pipefail -c
# Export the kit's path, because the kit's magicrc and xschemrc read it from the environment
export PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV := .venv
PYTHON := $(VENV)/bin/python
BENCH ?= vco
CORNER ?= tt
MILLER_RUN ?= build/signoff/miller_core

CELLS := bias vco miller_core cml_div2 cml2cmos tspc_div8 tspc_div4 pfd cp loop_filter outbuf
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
RTL := rtl/wiska_pkg.sv rtl/wiska_sync.sv rtl/wiska_gray_counter.sv rtl/wiska_lock_detect.sv \
       rtl/wiska_registers.sv rtl/wiska_controller.sv

.PHONY: all venv netlist layout extracted layout-plot lock behav test sim plots clean rtl-lint logic flow crossings coldstart ripple tables

all: netlist

# Python environment for benches, model and plots
venv: $(VENV)/.stamp

$(VENV)/.stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# Netlist every leaf cell from its schematic
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Miller core layout from its Magic script
layout: build/gds/miller_core.gds

build/gds/miller_core.gds: layout/miller_core.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/miller_core.tcl
	@test -s $@ || { echo "magic wrote no layout for miller_core"; exit 1; }

# Miller core extraction with its parallel fingers merged, the netlist that the benches simulate
extracted: build/extracted/miller_core.merged.spice

build/extracted/miller_core.merged.spice: build/gds/miller_core.gds build/netlist/miller_core.spice layout/extract.toml scripts/merge_fingers.py
	signoff extract layout/extract.toml miller_core
	python3 scripts/merge_fingers.py build/extracted/miller_core.spice $@

# Layout plot from the GDS, with the kit's layer colours
layout-plot: layout
	$${PYTHON_EXE:-python3} scripts/plot_layout.py build/gds/miller_core.gds doc/plots/miller_layout.png

# Main job: the transistor loop at typical, with the bench's progress lines shown as it runs
lock: venv netlist extracted
	@mkdir -p build/progress && : > build/progress/loop_tt.txt
	@tail -n +1 -F build/progress/loop_tt.txt 2>/dev/null & follower=$$!; \
	signoff sim signoff/wiska.toml loop --corner tt | tee build/lock_tt.txt || true; \
	kill $$follower
	$(PYTHON) scripts/plot_lock.py build/signoff/wiska.sim.loop/spec/loop/tt doc/plots/lock_tt.png
	@grep -E "^(locked|settle_ns|static_error_ps|step_error_pct|vtune_ref_mv|spur_dbc|power_mw|fref_mhz|ripple_dj_pp_ps|ripple_tie_pp_ps|cpu_s) = " build/signoff/wiska.sim.loop/spec/loop/tt/command.log
	@grep -q "^row lock_typical, met" build/lock_tt.txt || { echo "lock: the loop did not lock at tt"; exit 1; }

# Fast regression: the loop with behavioural blocks
behav: venv
	$(PYTHON) benches/behav_loop.py build/behav

# One bench at one corner while designing
sim: venv netlist extracted
	signoff sim signoff/wiska.toml $(BENCH) --corner $(CORNER)

# Lint the controller RTL
rtl-lint:
	verilator --lint-only -Wall $(RTL) --top-module wiska_controller

# Controller cases around the model plant, and the reset test
logic: venv
	$(PYTHON) benches/logic.py

# Controller through the OpenROAD flow at the slow and fast corners
flow: venv
	$(PYTHON) benches/flow.py

# What CI runs. The Miller core's configuration runs on two cores beside the whole loop's,
# whose last benches and faults leave cores idle, and its output is printed once both have ended.
test: venv netlist extracted rtl-lint
	$(PYTHON) -m pytest -q tests
	$(PYTHON) benches/behav_loop.py build/behav
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@mkdir -p build
	status=0; \
	signoff run signoff/miller_core.toml -j 2 > build/miller_core_signoff.txt 2>&1 & miller=$$!; \
	signoff run signoff/wiska.toml || status=1; \
	wait $$miller || status=1; \
	echo "---- signoff/miller_core.toml ----"; \
	cat build/miller_core_signoff.txt; \
	exit $$status

# Tuning curves at the three corners
plots: venv netlist extracted
	signoff sim signoff/wiska.toml vco --corner tt,ss_hot,ff_cold -j 2 --out build/vco_plots
	$(PYTHON) scripts/plot_vco.py build/vco_plots/spec/vco/tt build/vco_plots/spec/vco/ss_hot \
	  build/vco_plots/spec/vco/ff_cold doc/plots/vco_tuning.png

# Cold-start transient and phase noise from the model bench at tt
coldstart: venv netlist extracted
	signoff sim signoff/wiska.toml model --corner tt
	$(PYTHON) scripts/plot_coldstart.py build/signoff/wiska.sim.model/spec/model/tt/coldstart_tt.csv doc/plots/coldstart_tt.png
	$(PYTHON) scripts/plot_noise.py build/signoff/wiska.sim.model/spec/model/tt/noise.json doc/plots/phase_noise_tt.png

# Closed transistor loop at typical with its supply ripple figures
ripple: venv netlist extracted
	@mkdir -p build/progress && : > build/progress/loop_tt.txt
	@tail -n +1 -F build/progress/loop_tt.txt 2>/dev/null & follower=$$!; \
	signoff sim signoff/wiska.toml loop --corner tt --out build/ripple | tee build/ripple_tt.txt || true; \
	kill $$follower
	@grep -E "^(locked|ripple_[a-z_]+|cpu_s) = " build/ripple/spec/loop/tt/command.log
	@grep -q "^ripple_dj_pp_ps = " build/ripple/spec/loop/tt/command.log || { echo "ripple: the loop bench gave no ripple figure"; exit 1; }

# Row tables of the datasheet and README from a run's spec/values.csv
# An empty MILLER_RUN leaves the Miller core's own rows out of them
tables:
	@test -n "$(RUN)" && test -n "$(NAME)" || { echo 'tables: give RUN=FOLDER and NAME="CI run of commit abc1234"'; exit 1; }
	python3 scripts/row_table.py $(RUN) "$(NAME)" $(if $(MILLER_RUN),--also signoff/miller_core.toml $(MILLER_RUN))

# Shortest benches at the crossing corners, outside CI
crossings: venv netlist extracted
	$(PYTHON) scripts/crossings.py bias vco outbuf pfdlock miller

clean:
	rm -rf build
