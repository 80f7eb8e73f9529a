# Plevo build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := plevo_bias plevo_input_stage plevo_second_stage plevo_cmfb plevo_feedback
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/layout/%.gds)
PICTURES := $(CELLS:%=doc/layout_%.png) doc/layout_plevo.png doc/layout_plevo_iq.png
PYTHON_EXE ?= python3

.PHONY: all netlist layout model pictures sim pytest signoff datasheet test clean records record-noise record-thd record-zt crossed

all: netlist layout model

netlist: $(NETLISTS) build/netlist/plevo.spice build/netlist/plevo_iq.spice

layout: $(LAYOUTS) build/layout/plevo.gds build/layout/plevo_iq.gds

model: build/model/plevo.osdi

# netlist each leaf as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlist $*"
	@PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1 \
		|| { echo "xschem failed on $*"; cat build/netlist/$*.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/netlist/$*.log; rm -f $@; exit 1; }

# gather the leaves and the top cell into the macro's schematic
build/netlist/plevo.spice: $(NETLISTS) spice/plevo.spice
	@echo "netlist plevo"
	@cat $^ > $@

# the pair's schematic holds the macro's and its own top cell
build/netlist/plevo_iq.spice: build/netlist/plevo.spice spice/plevo_iq.spice
	@echo "netlist plevo_iq"
	@cat $^ > $@

# draw each leaf from its Magic script, then add the resistor layers that Magic leaves out
build/layout/%.gds: layout/%.tcl layout/procs.tcl layout/gds_fix.py
	@mkdir -p build/layout
	@echo "layout $*"
	@rm -f $@
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 \
		|| { echo "magic failed on $*"; cat $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $*"; cat build/layout/$*.log; exit 1; }
	$(PYTHON_EXE) layout/gds_fix.py $@

# compile the behavioural model for ngspice
build/model/plevo.osdi: model/plevo.va
	@mkdir -p build/model
	@echo "model plevo"
	@openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { echo "openvaf failed on $<"; cat build/model/openvaf.log; rm -f $@; exit 1; }

# draw a macro from its Magic script, which writes the GDS and the LEF
define draw_macro
	@mkdir -p build/layout
	@echo "layout $(1)"
	@rm -f build/layout/$(1).gds build/layout/$(1).lef
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$(1).tcl < /dev/null > $(1).log 2>&1 \
		|| { echo "magic failed on $(1)"; cat $(1).log; exit 1; }
	@test -s build/layout/$(1).gds -a -s build/layout/$(1).lef \
		|| { echo "magic wrote no GDS or LEF for $(1)"; cat build/layout/$(1).log; exit 1; }
endef

# place the drawn leaves into the channel's macro
build/layout/plevo.gds: layout/plevo.tcl layout/procs.tcl layout/macro_procs.tcl $(LAYOUTS)
	$(call draw_macro,plevo)

# place the macro twice, Q mirrored onto I's top ring, into the pair
build/layout/plevo_iq.gds: layout/plevo_iq.tcl layout/procs.tcl layout/macro_procs.tcl build/layout/plevo.gds
	$(call draw_macro,plevo_iq)

# a picture of each drawn cell for the documents
pictures: $(PICTURES)

doc/layout_%.png: build/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@ 1000

# draw the tall pair narrower, so that its picture stays about 1000 px high
doc/layout_plevo_iq.png: build/layout/plevo_iq.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@ 640

# run the 20 kHz tone bench at typical
sim: netlist layout model
	signoff sim signoff/plevo.toml func --corner tt

# long records from the model, written into doc/records/
records: record-noise record-thd record-zt

record-noise record-thd record-zt: netlist layout model
	python3 -m plevo_meas.records $(@:record-%=%)

# the short benches at the crossed corners, outside CI, into doc/records/crossed.txt
crossed: netlist layout model
	python3 -m plevo_meas.crossed

pytest:
	python3 -m pytest -v tests

# Sign off the drawn leaves, the drawn macro, the drawn pair and the channel as parallel jobs, each into
# its own log, printed whole when it ends. The channel's fault runs leave most cores idle, which the
# other three fill.
SIGNOFF_CONFIGS := plevo plevo_core plevo_macro plevo_iq

signoff: netlist layout model
	$(MAKE) -j4 $(SIGNOFF_CONFIGS:%=signoff-%)

signoff-%:
	@mkdir -p build/signoff
	@echo "signoff run signoff/$*.toml (log in build/signoff/$*.log)"
	@status=0; signoff run signoff/$*.toml > build/signoff/$*.log 2>&1 || status=$$?; \
		cat build/signoff/$*.log; exit $$status

# datasheet tables and plots from the last sign-off runs, which this target does not start
datasheet:
	python3 doc/datasheet.py

test: netlist pytest signoff

clean:
	rm -rf build
