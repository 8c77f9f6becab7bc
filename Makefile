SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := ss_cold_high,ff_hot_low,ff_cold,sf_cold,sf_hot,fs_cold,fs_hot,ss_hot_passives_low,ff_hot_passives_high

.PHONY: all build spice benches nodeset typical test unit signoff layout picture capacitance model model_offset datasheet margins crossings dynamic-range clean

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

layout: build/layout/tbq_integrator.gds

build/layout/tbq_integrator.gds: layout/tbq_integrator.tcl
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/tbq_integrator.tcl build/layout > build/layout/magic.log
	test -s build/layout/tbq_integrator.gds

# the committed picture of the drawn integrator, rendered by klayout's python module
picture: doc/tbq_integrator.png

doc/tbq_integrator.png: build/layout/tbq_integrator.gds
	$${PYTHON_EXE:-python3} -c "import klayout.lay as lay; view = lay.LayoutView(); view.load_layout('$<'); view.load_layer_props('$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp'); view.max_hier(); view.zoom_fit(); view.save_image('$@', 1400, 900)"

# each p-side net's capacitance against its n-side twin, from the sign-off's extracted netlist when it is
# newer than the layout, else from Magic's extraction of the flattened cell into build/capacitance
capacitance: build/layout/tbq_integrator.gds
	@if [ build/extracted/tbq_integrator.spice -nt $< ]; then \
		netlist=build/extracted/tbq_integrator.spice; \
	else \
		rm -rf build/capacitance && mkdir -p build/capacitance && \
		printf '%s\n' 'drc off' 'gds read ../layout/tbq_integrator.gds' 'load tbq_integrator' 'flatten flat' 'load flat' \
			'extract do local' 'extract no resistance' 'extract all' 'ext2spice lvs' 'ext2spice hierarchy off' \
			'ext2spice cthresh 0' 'ext2spice -o tbq_integrator.spice' 'quit -noprompt' | \
		(cd build/capacitance && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc > magic.log 2>&1); \
		netlist=build/capacitance/tbq_integrator.spice; \
	fi; \
	echo "capacitance from $$netlist"; $(PYTHON) layout/capacitance.py $$netlist

nodeset: layout
	$(PYTHON) benches/make_nodeset.py

TYPICAL := tune thd noise model logic

# one bench a target, so make -j runs them side by side
typical: $(addprefix typical-,$(TYPICAL))

typical-%: build layout
	@mkdir -p build/signoff
	@echo "$* starts at tt, $$(date +%T)"
	@start=$$(date +%s); \
	$(SIGNOFF) sim signoff/tonebiquad.toml $* --corner tt --samples 0 -j 1 --out build/signoff/typical/$* > build/signoff/typical-$*.log 2>&1; \
	status=$$?; grep -E "^$* tt:|^row " build/signoff/typical-$*.log; \
	echo "$* ends after $$(( $$(date +%s) - start )) s, exit $$status, log in build/signoff/typical-$*.log"; exit $$status

# the model alone at the ideal parameters
model:
	$(PYTHON) model/run_model.py tests/cases/model_ideal.params --measure f0 thd wake --work build/model

# the model's low-pass offset beside the offset bench's, five mismatch samples at tt on the same seeds
model_offset: build layout
	$(SIGNOFF) sim signoff/tonebiquad.toml offset model --corner tt --samples 5 --seed 1 -j 3 --out build/signoff/model_offset; \
	status=$$?; $(PYTHON) benches/model.py offsets build/signoff/model_offset || exit 1; exit $$status

# the datasheet's table and curves from the last sign-off run, which make test leaves in build/
datasheet: doc/characteristics.rst doc/run_figures.rst doc/plot_response.png

# the run's identity on the first line: its commit, any local change, and the day of its figures
doc/values.csv: build/signoff/tonebiquad/spec/values.csv
	run="# signoff run signoff/tonebiquad.toml on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with local changes'), $$(date -u -r $< +%F)"; \
	{ echo "$$run"; cat $<; } > $@

doc/characteristics.rst: doc/values.csv doc/datasheet.py doc/results_table.py signoff/tonebiquad.limits.toml signoff/tonebiquad.toml signoff/pending
	$(PYTHON) doc/datasheet.py
	$(PYTHON) doc/results_table.py doc/values.csv signoff/tonebiquad.limits.toml signoff/tonebiquad.toml signoff/pending README.md

doc/figures.csv: doc/values.csv doc/run_figures.py
	$(PYTHON) doc/run_figures.py collect build/signoff/tonebiquad

doc/run_figures.rst: doc/figures.csv doc/dynamic_range.csv doc/run_figures.py
	$(PYTHON) doc/run_figures.py

doc/plot_response.png: build/signoff/tonebiquad/spec/values.csv doc/plots.py
	$(PYTHON) doc/plots.py build/signoff/tonebiquad

test: unit signoff

unit: build layout
	$(PYTHON) -m unittest discover -s tests -v

signoff: build layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build

margins: build layout
	$(SIGNOFF) sim benches/design.toml margins --corner tt,ss_cold,ss_hot,ff_hot --schematic --samples 0 --out build/signoff/margins
	$(PYTHON) benches/collect.py build/signoff/margins margins least_saturation_summer_mv least_saturation_band_mv least_saturation_low_mv triode_raised_mv vcm_raised_v

# a failed crossing is printed in the table and still fails the target
crossings: build layout
	$(SIGNOFF) sim benches/design.toml tune stab thd --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings; \
	status=$$?; cat build/signoff/crossings/spec/table.md; \
	$(SIGNOFF) sim benches/design.toml supply --corner ss_cold_high,ff_hot_low --samples 0 --out build/signoff/crossings_supply; \
	status=$$((status + $$?)); cat build/signoff/crossings_supply/spec/table.md; exit $$status

# the transistors' dynamic range at the four corners, beside the model's
dynamic-range: build layout
	$(SIGNOFF) sim benches/design.toml dynamic_range --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --out build/signoff/dynamic_range; \
	status=$$?; \
	$(PYTHON) benches/collect.py build/signoff/dynamic_range dynamic_range dr_bp_db bp_vpp_1pct first_output_1pct bp_vpp_first_1pct dr_first_db vn_bp_corrected_uv || exit 1; \
	$(PYTHON) doc/run_figures.py range build/signoff/dynamic_range "signoff sim benches/design.toml dynamic_range on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with local changes'), $$(date -u +%F)" || exit 1; \
	$(PYTHON) doc/run_figures.py || exit 1; exit $$status
