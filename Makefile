# Lattice build: netlists from the schematics, logic for d_cosim, tests, sign-off
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pixel colsrc scamp ota trimdac strongarm bias levels
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists logic stim test lap signoff clean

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

stim:
	python3 benches/stim/generate.py

test: all
	python3 -m pytest -q tests

lap: all
	signoff sim signoff/lattice.toml conv_lap --corner tt
	python3 -m lattice.conv lap --table --log build/signoff/lattice.sim.conv_lap/spec/conv_lap/tt/run.log

signoff: all
	signoff run signoff/lattice.toml

clean:
	rm -rf build
