CELLS := termination equaliser comparator trip_bias strobe_receiver gate_delay deskew steering demux
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CHANNELS := build/channel/channel_8db.spice
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
PYTHON_EXE ?= $(PYTHON)

.PHONY: all setup tools netlists channels lane flow test crossed crossed-lane temperature wire-sweep \
	start-states coarse-grid equaliser-plot clean

all: setup netlists channels build/logic/umari_logic_bench build/logic/reset_test.vvp

# Setup: tools on PATH, pinned Python packages in a venv
TOOLS := ngspice xschem verilator iverilog vvp tclsh g++ openroad yosys signoff

setup: tools $(VENV)

tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool is not on PATH (see the README)"; exit 1; }; done
	@[ -f "$(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi" ] || { echo "missing kit: no ASAP7 OSDI model under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

# A failed install dates the venv back to 1970 to have the next make try again.
$(VENV): requirements.txt
	@command -v $(SYSTEM_PYTHON) >/dev/null || { echo "missing tool: $(SYSTEM_PYTHON)"; exit 1; }
	@$(SYSTEM_PYTHON) -c "import venv, ensurepip" 2>/dev/null || { \
		echo "missing package: $(SYSTEM_PYTHON) has no venv or ensurepip module (python3-venv on Debian or Ubuntu)"; exit 1; }
	@[ -x $(PYTHON) ] || { rm -rf $@ && mkdir -p build && $(SYSTEM_PYTHON) -m venv $@; } || { rm -rf $@; exit 1; }
	@echo "installing the pinned Python packages of requirements.txt into $@"
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt || { touch -d @0 $@; exit 1; }
	@touch $@

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc | setup
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o ../build/netlist $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

channels: $(CHANNELS)

$(CHANNELS): model/channel.py | setup
	$(PYTHON) model/channel.py --out build/channel

lane: all
	$(PYTHON) benches/receiver.py lane --corner $(CORNER) --run build/lane/$(CORNER)

# Block benches at the crossed corners, the equaliser first, outside CI
crossed: netlists
	tclsh benches/crossed.tcl

# The lane at the crossed corners with codes trained there, outside CI
crossed-lane: all
	tclsh benches/crossed_lane.tcl

# Trip code trained at 0 C and run at 105 C, and the other way, on the model
temperature: all
	$(PYTHON) benches/temperature.py

# Training by the RTL on the model at ss over eight PRBS7 start states, outside CI
start-states: setup build/logic/umari_logic_bench
	$(PYTHON) benches/start_states.py --run build/start_states

# The pass region's extent at tt, ss and ff against the coarse search's grid, on the model
coarse-grid: setup
	$(PYTHON) benches/coarse_grid.py

# Logic layout: the stock OpenROAD flow into build/flow, its figures, and the routed block drawn
flow: setup
	@[ -f "$(FLOW_HOME)/Makefile" ] || { echo "missing tool: the OpenROAD flow scripts (FLOW_HOME=$(FLOW_HOME))"; exit 1; }
	$(PYTHON) benches/flow.py
	$(PYTHON_EXE) flow/draw.py

# The equaliser's transfer at every boost code at tt, ss and ff, drawn into doc/equaliser.png
equaliser-plot: setup netlists
	$(PYTHON) benches/equaliser_plot.py --run build/equaliser_plot --plot doc/equaliser.png

# The lane at ss with the wires of one block doubled at a time, two runs side by side, outside CI
wire-sweep: all
	$(PYTHON) benches/wire_sweep.py --out build/wire_sweep --plot doc/wire_sweep.png

# Logic: Verilator closed-loop bench and Icarus reset test, built one job at a time
RTL := $(wildcard rtl/*.sv)

.PHONY: logic

logic: setup build/logic/umari_logic_bench build/logic/reset_test.vvp
	$(PYTHON) benches/logic.py

build/logic/umari_logic_bench: $(RTL) benches/logic/bench.cpp
	@mkdir -p build/logic
	verilator --lint-only -Wall --top-module umari_logic $(RTL)
	verilator --cc --exe --build -O2 -j 1 --top-module umari_logic $(RTL) benches/logic/bench.cpp \
		--Mdir build/logic/obj -o ../umari_logic_bench -CFLAGS "-std=c++17 -O2"

build/logic/reset_test.vvp: $(RTL) benches/logic/reset_test.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ -s reset_test $(RTL) benches/logic/reset_test.sv

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/umari.toml -j 8

clean:
	rm -rf build
