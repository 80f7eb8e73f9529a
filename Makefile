# Plevo build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := plevo_bias plevo_input_stage plevo_second_stage plevo_cmfb plevo_feedback
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist sim pytest signoff test clean

all: netlist

netlist: $(NETLISTS)

# netlist each leaf as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/netlist/$*.log; rm -f $@; exit 1; }

# run the 20 kHz tone bench at typical
sim: netlist
	signoff sim signoff/plevo.toml func --corner tt

pytest:
	python3 -m pytest -v tests

signoff: netlist
	signoff run signoff/plevo.toml

test: netlist pytest signoff

clean:
	rm -rf build
