# begonia-therm build

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias ptat_amp frontend vtc_ramp vtc_comp tcomp ctoi gro
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlist logic gates bench check test signoff reading-27 reading reading_tight power supply first steps inaccuracy crossed flow clean

all: netlist logic gates bench

RTL := rtl/period_counter.sv rtl/count_decode.sv rtl/sequencer.sv rtl/begonia_logic.sv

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

bench: build/bench/vtc_ramp_open.spice

# open copy of the ramp source for its loop-gain bench
build/bench/vtc_ramp_open.spice: build/xschem/vtc_ramp.spice scripts/open_ramp_loop.py
	@mkdir -p build/bench
	$(PYTHON) scripts/open_ramp_loop.py $< $@

KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

gates: build/logic/begonia_logic.spice

# map the logic to kit cells for the power bench
build/logic/begonia_logic.spice: $(RTL) flow/synth_logic.ys scripts/logic_to_spice.py
	@mkdir -p build/logic
	cp $(KIT_LIB) build/logic/tt.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log flow/synth_logic.ys
	$(PYTHON) scripts/logic_to_spice.py build/logic/begonia_logic.json $(KIT_SPICE) rtl/begonia_logic.sv $@

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the project's own tests, then every sign-off configuration
check: all test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# one transistor reading at 27 C, typical corner
reading-27: all
	signoff sim signoff/begonia.toml reading --corner tt --at temp=27

# one chain bench at one corner while designing: make power CORNER=ss_cold
CORNER ?= tt
CHAIN := reading_tight power steps inaccuracy
SIGNED := reading supply first

$(SIGNED): all
	signoff sim signoff/begonia.toml $@ --corner $(CORNER)

$(CHAIN): all
	signoff sim benches/chain.toml $@ --corner $(CORNER)

# block benches at the crossed corners, outside CI; the chain reading at one crossing with
#   signoff sim benches/crossed.toml reading --corner ff_hot_low --at temp=125
CROSSED := ss_cold_high,ff_hot_low,ff_rc_high,ss_rc_low

crossed: netlist
	signoff sim benches/crossed.toml bias_tb frontend_tb vtc_tb time_tb ramp_loop_tb loop startup amp_offset_tb --corner $(CROSSED)

# the logic through the stock flow, timed at the slow and fast libraries
flow:
	$(PYTHON) flow/run_flow.py

clean:
	rm -rf build
