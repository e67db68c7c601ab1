CELLS := termination comparator trip_bias strobe_receiver gate_delay deskew steering demux
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CHANNELS := build/channel/channel_8db.spice
PYTHON ?= python3
CORNER ?= tt

.PHONY: all netlists channels lane test crossed crossed-lane temperature clean

all: netlists channels build/logic/umari_logic_bench build/logic/reset_test.vvp

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o ../build/netlist $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

channels: $(CHANNELS)

$(CHANNELS): model/channel.py
	$(PYTHON) model/channel.py --out build/channel

lane: all
	$(PYTHON) benches/receiver.py lane --corner $(CORNER) --run build/lane/$(CORNER)

# Block benches at the crossed corners, outside CI
crossed: netlists
	tclsh benches/crossed.tcl

# The lane at the crossed corners with codes trained there, outside CI
crossed-lane: all
	tclsh benches/crossed_lane.tcl

# Trip code trained at 0 C and run at 105 C, and the other way, on the model
temperature: all
	$(PYTHON) benches/temperature.py

# Logic: Verilator closed-loop bench and Icarus reset test, built one job at a time
RTL := $(wildcard rtl/*.sv)

.PHONY: logic

logic: build/logic/umari_logic_bench build/logic/reset_test.vvp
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
