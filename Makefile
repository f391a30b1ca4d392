# Baseband channel build

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem
CELLS := bias opamp filter_network tracker slicer filter channel
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists sizing layout picture schematic-pictures model generated test check signoff tt crossings ripple plots waterfall switch clean

all: netlists

netlists: $(NETLISTS)

# Export each schematic as a subcircuit; xschem keeps only its last --tcl option
build/netlist/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlist: $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' -o $(@D) -N $*.spice $< >$(@D)/$*.log 2>&1
	@head -3 $@ | grep -q '^\.subckt $* ' || { echo "netlist: $* has no .subckt line"; cat $(@D)/$*.log; exit 1; }

# Verilog-A model of the channel, compiled for ngspice
model: build/model/channel.osdi

build/model/channel.osdi: model/channel.va
	@mkdir -p $(@D)
	@echo "model: channel.osdi"
	@openvaf $< -o $@ >$(@D)/openvaf.log 2>&1 || { cat $(@D)/openvaf.log; exit 1; }
	@test -s $@ || { echo "model: openvaf wrote no channel.osdi"; exit 1; }

# Filter sizing and the schematic written from it
sizing: sizing/filter_values.tcl xschem/filter_network.sch

sizing/filter_values.tcl sizing/rtot_curve.csv: sizing/sizing.tcl sizing/filter.tcl
	tclsh sizing/sizing.tcl solve -out sizing

xschem/filter_network.sch: sizing/filter_network.tcl sizing/filter_values.tcl
	tclsh sizing/filter_network.tcl $@

# Filter core layout, drawn by Magic in batch; the network from the sizing values
layout: build/layout/filter_network.gds build/layout/opamp.gds

build/layout/opamp.gds: layout/opamp.tcl
	@mkdir -p $(@D)
	@rm -f $@
	@echo "layout: opamp"
	@cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/opamp.tcl </dev/null >opamp.log 2>&1 \
	  || { cat opamp.log; exit 1; }
	@grep '^opamp:' $(@D)/opamp.log | tail -2
	@test -s $@ || { echo "layout: opamp wrote no GDS"; cat $(@D)/opamp.log; exit 1; }

build/layout/filter_network.gds: layout/filter_network.tcl sizing/filter_values.tcl
	@mkdir -p $(@D)
	@rm -f $@
	@echo "layout: filter_network"
	@cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/filter_network.tcl </dev/null >filter_network.log 2>&1 \
	  || { cat filter_network.log; exit 1; }
	@grep '^filter_network:' $(@D)/filter_network.log
	@test -s $@ || { echo "layout: filter_network wrote no GDS"; cat $(@D)/filter_network.log; exit 1; }

# Layout pictures for the documents
picture: doc/filter_network_layout.png doc/opamp_layout.png

doc/%_layout.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# Schematic pictures for the documents, drawn by xschem on a virtual display; outside CI
SCHEMATIC_PICTURES := $(patsubst %,doc/schematic_%.png,$(CELLS))

schematic-pictures: $(SCHEMATIC_PICTURES)

doc/schematic_%.png: xschem/%.sch xschem/picture.tcl $(wildcard xschem/*.sym)
	tclsh xschem/picture.tcl $* doc

benches/ook_source.spice: benches/ook_pattern.tcl
	tclsh benches/ook_pattern.tcl $@

# Generated files written again into build/, for the rebuilt check
generated:
	@mkdir -p build/generated
	tclsh sizing/sizing.tcl solve -out build/generated
	tclsh sizing/filter_network.tcl build/generated/filter_network.sch
	tclsh benches/ook_pattern.tcl build/generated/ook_source.spice

test: netlists model
	tclsh tests/all.tcl

signoff: netlists layout generated model
	@for config in $(CONFIGS); do \
	  echo "signoff: $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

# Channel figures at the typical corner
tt: netlists layout
	@for bench in filter_ac noise loop follower inrange startup offset ook psrr sizing; do \
	  signoff sim signoff/channel.toml $$bench --corner tt || exit 1; \
	done

# Trim switch on-resistance and leakage on the network's schematic, outside CI
switch: netlists
	signoff sim sizing/switch.toml switch --corner ss_1v62_m40,tt_1v80_27,ff_1v98_85

# Corner crossings, run once outside CI; writes doc/crossings_table.rst
crossings: netlists layout
	tclsh crossings/run.tcl

# OOK with supply ripple, run once outside CI; writes doc/ripple_table.rst
ripple: netlists layout
	tclsh ripple/run.tcl

# Datasheet plots, run outside CI; writes doc/*.png and doc/plots_figures.rst
plots: netlists layout
	PYTHON_EXE=$(PYTHON_EXE) tclsh plots/plots.tcl

# Model error rate against amplitude, outside CI; writes doc/waterfall_table.rst and doc/waterfall.png
waterfall: netlists layout model
	tclsh model/waterfall.tcl

clean:
	rm -rf build
