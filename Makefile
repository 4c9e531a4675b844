# pgsh: benches, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pgsh.toml
TYPICAL := tt_27C_1v20
BENCHES := function settle settle20 gain sfdr power startup startup20 gaplow \
	gaphigh stress stability noise openloop switches clkgen

.PHONY: all deps typical test signoff crossings gain-terms model-records $(addprefix bench-,$(BENCHES)) clean

all: test signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The stage at the typical corner, both ranges, with its results
STAGE := function settle gain sfdr power noise stability
typical: deps layout flow
	$(SIGNOFF) sim $(CONFIG) $(STAGE) --corner $(TYPICAL) --samples 0 -j 4

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps layout flow macro
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		$(SIGNOFF) run $$config || status=1; done; exit $$status

# One bench at the typical corner, e.g. make bench-settle
$(addprefix bench-,$(BENCHES)): bench-%: deps layout flow
	$(SIGNOFF) sim $(CONFIG) $* --corner $(TYPICAL)

# Crossings that the locked corners leave out, through signoff with the
# project's own benches and post scripts; CI does not run them
CROSSING_CONFIG := crossings/crossings.toml
CROSSING_CORNERS := ff_125C_1v08,ff_125C_1v32,sf_m40C_1v08,fs_m40C_1v08,ss_m40C_1v32,sf_m40C_1v32,ss_m40C_1v08_bcs,ss_125C_1v08_bcs,ff_m40C_1v32_wcs
CROSSING_BENCHES ?= $(BENCHES)
JOBS ?= 6

crossings: deps layout flow
	mkdir -p build
	$(SIGNOFF) sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j $(JOBS) --out build/crossings > build/crossings.log 2>&1; \
		status=$$?; cat build/crossings.log; exit $$status

# Gain error of gain 4 term by term, at the worst corners of the gain error
TERMS_CONFIG := crossings/gain_terms.toml
TERMS_CORNERS ?= ss_125C_1v08,ff_125C_1v08

gain-terms: deps layout flow
	mkdir -p build
	$(SIGNOFF) sim $(TERMS_CONFIG) gain_terms gain_terms_static --corner $(TERMS_CORNERS) \
		--samples 0 -j 3 --out build/gain_terms > build/gain_terms.log 2>&1; \
		status=$$?; cat build/gain_terms.log; exit $$status

# Records too long for CI, on the model: its parameters from a run of the
# model bench at one corner, then a 4096-sample spectrum and two ramps
MODEL_CORNER ?= $(TYPICAL)
MODEL_RUN := build/model_run/spec/model/$(MODEL_CORNER)

model-records: deps layout flow
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNER) --out build/model_run
	$(PYTHON) -m model.records $(MODEL_RUN)/model_params.svh build/model_records

clean:
	rm -rf build

# Each block's layout from the kit's generators, with the EXTBlock that Magic omits
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png
layout: deps build/layout/core.gds build/extracted/core_merged.spice \
	build/layout/bias.gds build/extracted/bias_merged.spice build/benches/bias_schematic.spice \
	build/layout/sampler.gds build/extracted/sampler_merged.spice \
	build/layout/clkgen.gds build/extracted/clkgen_merged.spice

build/layout/%.gds: layout/%.tcl layout/lib/draw.tcl layout/extblock.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*_magic.log 2>&1 \
		|| { tail -20 build/layout/$*_magic.log; exit 1; }
	$(PYTHON) layout/extblock.py build/layout/$*_magic.gds $@

# The same Magic run writes the heights of the core's side tracks
build/layout/core_edge.tcl: build/layout/core.gds

# Magic's extraction with its LVS match, then one device for each set of
# parallel fingers, which the stage benches simulate
build/extracted/core_merged.spice: build/layout/core.gds layout/merge_fingers.py
	$(SIGNOFF) extract layout/extract.toml core
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice $@

# Bias block, with its own extract configuration
build/extracted/bias_merged.spice: build/layout/bias.gds layout/merge_fingers.py
	$(SIGNOFF) extract layout/extract_bias.toml bias
	$(PYTHON) layout/merge_fingers.py build/extracted/bias.spice $@

# The bias schematic under another name, which benches/bias_levels.sp runs
# beside the extracted block
build/benches/bias_schematic.spice: circuit/bias.sp
	mkdir -p build/benches
	sed -e 's/^\.subckt bias /.subckt bias_schematic /' -e 's/^\.ends bias$$/.ends bias_schematic/' $< > $@

# Sampler extraction
# The same Magic run draws the reference tile of the VG-to-OUT coupling
build/layout/sampler_unit.gds: build/layout/sampler.gds

build/extracted/sampler_merged.spice build/extracted/sampler_unit.spice &: build/layout/sampler.gds \
		build/layout/sampler_unit.gds layout/sampler_unit.sp layout/merge_fingers.py layout/extract_sampler.toml
	$(SIGNOFF) extract layout/extract_sampler.toml sampler sampler_unit
	$(PYTHON) layout/merge_fingers.py build/extracted/sampler.spice build/extracted/sampler_merged.spice

# Clock generator with the boost pump, built and extracted like the core
build/extracted/clkgen_merged.spice: build/layout/clkgen.gds circuit/clkgen.sp layout/extract_clkgen.toml layout/merge_fingers.py
	$(SIGNOFF) extract layout/extract_clkgen.toml clkgen
	$(PYTHON) layout/merge_fingers.py build/extracted/clkgen.spice $@

layout-png: build/layout/core.gds
	$(PYTHON) layout/png.py build/layout/core.gds doc/core_layout.png

# Control logic through the kit's stock ORFS flow, timed at the slow and fast
# corners, and its netlist of kit cells for the stage benches
FLOW_SOURCES := rtl/ctrl.sv flow/config.mk flow/ctrl.sdc flow/tracks.tcl flow/fastroute.tcl \
	flow/timing.tcl flow/cdl.tcl flow/cdl.py flow/run.sh
FLOW_RESULTS := build/flow/ctrl.spice build/flow/timing_slow.rpt build/flow/timing_fast.rpt

.PHONY: flow flow-figures
flow: $(FLOW_RESULTS)

$(FLOW_RESULTS) &: $(FLOW_SOURCES)
	flow/run.sh

# Absolute paths, because the measure scripts take relative ones from the run
# folder of the sign-off bench that calls this target
flow-figures: $(FLOW_RESULTS)
	$(PYTHON) -m measure.flow $(CURDIR)/build/flow/timing_slow.rpt $(CURDIR)/build/flow/timing_fast.rpt \
		--route $(CURDIR)/build/flow/orfs/logs/ihp-sg13g2/ctrl/base/5_2_route.json

# The macro: every drawn block and ctrl's routed GDS, wired by layout/pgsh.tcl.
# It needs the flow's GDS, so it is made after make flow and not by make layout.
.PHONY: macro macro-png
MACRO_BLOCKS := build/layout/core.gds build/layout/sampler.gds build/layout/clkgen.gds build/layout/bias.gds

macro: deps layout flow build/layout/pgsh.gds

build/layout/pgsh.gds build/layout/pgsh.lef &: layout/pgsh.tcl layout/extblock.py $(MACRO_BLOCKS) \
		build/layout/core_edge.tcl $(FLOW_RESULTS)
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pgsh.tcl > build/layout/pgsh_magic.log 2>&1 \
		|| { tail -20 build/layout/pgsh_magic.log; exit 1; }
	$(PYTHON) layout/extblock.py build/layout/pgsh_magic.gds build/layout/pgsh.gds

macro-png: build/layout/pgsh.gds
	$(PYTHON) layout/png.py build/layout/pgsh.gds doc/macro_layout.png
