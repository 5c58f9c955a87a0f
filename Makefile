# Lattice build: netlists from the schematics, logic for d_cosim, tests, sign-off
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pixel colsrc scamp ota trimdac strongarm bias levels
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists logic layout picture parasitics stim test lap signoff datasheet clean

all: netlists logic layout

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@test -s $@

# the pixel's GDS, drawn by Magic in batch
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/pixel.gds

build/layout/pixel.gds: layout/pixel.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pixel.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@

# wiring capacitance of the extracted pixel, for the block notes
parasitics: build/layout/pixel.gds
	signoff extract signoff/pixel.toml pixel
	python3 -m lattice.parasitics build/extracted/pixel.spice

# the committed picture of the layout
picture: build/layout/pixel.gds
	$${PYTHON_EXE:-python3} layout/picture.py build/layout/pixel.gds doc/pixel_layout.png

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

# the datasheet's plots, from the folder that a whole signoff run of the chain left
RUN_LABEL ?= signoff run of commit $(shell git rev-parse --short HEAD)

datasheet:
	python3 doc/plots.py --run build/signoff/lattice --out doc --label "$(RUN_LABEL)"
	@test -s doc/pixel_layout.png || { echo "doc/pixel_layout.png is missing: make picture" >&2; exit 1; }

clean:
	rm -rf build
