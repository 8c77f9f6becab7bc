SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build spice benches nodeset typical test unit signoff clean layout

all: typical

build: build/tonebiquad_ctrl.vvp

build/tonebiquad_ctrl.vvp: rtl/tonebiquad_ctrl.sv
	mkdir -p build
	iverilog -g2012 -Wall -s tonebiquad_ctrl -o $@ $<

spice: spice/tbq_damping.spice

spice/tbq_damping.spice: spice/make_damping.py
	$(PYTHON) $< $@

benches: benches/stab.sp

benches/stab.sp: benches/make_stab.py
	$(PYTHON) $< $@

layout:
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/tbq_integrator.tcl build/layout > build/layout/magic.log
	test -s build/layout/tbq_integrator.gds
	$${PYTHON_EXE:-python3} -c "import klayout.lay as lay; view = lay.LayoutView(); view.load_layout('build/layout/tbq_integrator.gds'); view.load_layer_props('$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp'); view.max_hier(); view.zoom_fit(); view.save_image('doc/tbq_integrator.png', 1400, 900)"

nodeset:
	$(PYTHON) benches/make_nodeset.py

typical: build
	$(SIGNOFF) sim signoff/tonebiquad.toml tune --corner tt
	$(SIGNOFF) sim signoff/tonebiquad.toml func --corner tt

test: unit signoff

unit: build
	$(PYTHON) -m unittest discover -s tests -v

signoff: build
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
