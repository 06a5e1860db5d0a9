# WISKA build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
BENCH ?= vco
CORNER ?= tt

CELLS := bias vco miller_core cml_div2 cml2cmos tspc_div8 tspc_div4 pfd cp loop_filter outbuf
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist lock behav test sim plots clean

all: netlist

# Netlist every leaf cell from its schematic
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Main job: the transistor loop at typical
lock: netlist
	signoff sim signoff/wiska.toml loop --corner tt | tee build/lock_tt.txt
	$(PYTHON) scripts/plot_lock.py build/signoff/wiska.sim.loop/spec/loop/tt doc/plots/lock_tt.png
	@grep -E '^loop\.(locked|power_mw|settle_ns|wall_s) ' build/lock_tt.txt

# Fast regression: the loop with behavioural blocks
behav:
	$(PYTHON) benches/behav_loop.py build/behav

# One bench at one corner while designing
sim: netlist
	signoff sim signoff/wiska.toml $(BENCH) --corner $(CORNER)

# What CI runs
test: netlist
	$(PYTHON) -m pytest -q tests
	$(PYTHON) benches/behav_loop.py build/behav
	signoff run signoff/wiska.toml
	@echo "---- signoff/pending ----"
	@cat signoff/pending

plots: netlist
	$(PYTHON) scripts/plot_vco.py doc/plots/vco_tuning.png

clean:
	rm -rf build
