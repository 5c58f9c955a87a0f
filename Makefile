# Lattice build: netlists from the schematics, logic for d_cosim, tests, sign-off
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pixel colsrc scamp ota trimdac strongarm bias levels
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists logic test signoff clean

all: netlists logic

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@test -s $@

logic: build/logic/trim_sar.vvp

build/logic/trim_sar.vvp: rtl/trim_sar.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $<

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/lattice.toml

clean:
	rm -rf build
