# Lattice build: netlists from the schematics, logic for d_cosim, tests, sign-off
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pixel colsrc scamp ota trimdac strongarm bias levels
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists logic layout picture parasitics stim test lap signoff datasheet crossed clean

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
	python3 doc/figures.py --lattice build/signoff/lattice --pixel build/signoff/pixel --label "$(RUN_LABEL)"
	@test -s doc/pixel_layout.png || { echo "doc/pixel_layout.png is missing: make picture" >&2; exit 1; }

# each block's shortest bench at the corners that the locked ones leave out, outside CI
comma := ,
empty :=
space := $(empty) $(empty)
list = $(subst $(space),$(comma),$(strip $(1)))
CROSSED_SUPPLY := ss_0c_1v98 ss_70c_1v98 ff_70c_1v62 ff_0c_1v62 ff_0c_1v98
CROSSED_PASSIVES := ss_0c_1v62_rclow ss_70c_1v62_rclow ff_0c_1v98_rchigh ff_70c_1v98_rchigh
CROSSED_SKEWED := sf_70c_1v62 fs_70c_1v62 sf_0c_1v62 fs_0c_1v62
CROSSED_CORNERS := $(call list,$(CROSSED_SUPPLY) $(CROSSED_PASSIVES) $(CROSSED_SKEWED))
CROSSED_PIXEL := pixel_pair
CROSSED_BENCHES := hold readout_settle ota_loop readout_trim readout_cmp bias_start bias_supply \
  levels_dc levels_vcmi levels_vdi levels_dump wake bias_ramp

# A failed sim does not stop the target. Its figures then read as missing, and the table fails.
crossed: all
	@mkdir -p build/crossed
	signoff sim corners/crossed_pixel.toml $(CROSSED_PIXEL) --corner $(CROSSED_CORNERS) \
	  --samples 0 -j 2 --out build/crossed/pixel || echo "signoff sim exited with $$?"
	signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
	  --samples 0 -j 2 --out build/crossed/chain || echo "signoff sim exited with $$?"
	python3 -m lattice.crossed --rst build/crossed/table.rst \
	  --corners $(call list,$(CROSSED_SUPPLY)) --corners $(call list,$(CROSSED_PASSIVES)) \
	  --corners $(call list,$(CROSSED_SKEWED)) \
	  --runs corners/crossed_pixel.toml build/crossed/pixel $(CROSSED_PIXEL) \
	  --runs corners/crossed.toml build/crossed/chain $(CROSSED_BENCHES)

clean:
	rm -rf build
