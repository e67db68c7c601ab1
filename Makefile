CELLS := termination comparator trip_bias strobe_receiver gate_delay deskew steering demux
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CHANNELS := build/channel/channel_8db.spice
PYTHON ?= python3
CORNER ?= tt

.PHONY: all netlists channels lane test crossed temperature clean

all: netlists channels

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o ../build/netlist $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

channels: $(CHANNELS)

$(CHANNELS): model/channel.py
	$(PYTHON) model/channel.py --out build/channel

lane: all
	$(PYTHON) benches/lane.py --corner $(CORNER) --plot doc/eye_held_tt.png

# Block benches at the crossed corners, outside CI
crossed: netlists
	tclsh benches/crossed.tcl

# Trip code trained at 0 C and run at 105 C, and the other way, on the model
temperature: all
	$(PYTHON) benches/temperature.py

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/umari.toml -j 8

clean:
	rm -rf build
