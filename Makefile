# begonia-therm build

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias ptat_amp frontend vtc_ramp vtc_comp tcomp ctoi gro
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlist logic clean

all: netlist logic

RTL := rtl/counter.sv rtl/sequencer.sv rtl/begonia_logic.sv

logic: build/rtl/begonia_logic.vvp

# compile the logic for d_cosim in ngspice
build/rtl/begonia_logic.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

netlist: $(NETLISTS)

# netlist one leaf; xschem needs its own folder in HOME
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem --tcl 'set undo_type memory' $<
	@test -s $@

clean:
	rm -rf build
