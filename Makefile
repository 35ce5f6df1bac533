# begonia-therm build

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias ptat_amp frontend vtc_ramp vtc_comp tcomp ctoi gro
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlist clean

all: netlist

netlist: $(NETLISTS)

# netlist one leaf; xschem needs its own folder in HOME
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem --tcl 'set undo_type memory' $<
	@test -s $@

clean:
	rm -rf build
