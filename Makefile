# latwick build, tests and sign-off

PYTHON ?= python3
CELLS := $(shell $(PYTHON) -c "from latwick.catalog import PRIMITIVE_CELLS; print(' '.join(PRIMITIVE_CELLS))")
GDS := $(CELLS:%=build/gds/%.gds)
BLOCK_GDS := build/gds/bandgap.gds build/gds/ring_vco.gds build/gds/bandgap_vco.gds
SOURCES := $(wildcard latwick/*.py latwick/*/*.py latwick/*/*/*.py)
SIZES := cells/bandgap_vco.sizes.json

.PHONY: all kit build cells sizes layout-check signoff test parts clean block-checks block-check noise-check crossings timer-energy \
	jitter-check ring-check rejection-check scatter model-fit datasheet-check datasheet

all: signoff

# stop at once where the kit can not be found
kit:
	@test -n "$$PDK_ROOT" || { echo "make: PDK_ROOT is not set, so the sky130A kit can not be found"; exit 2; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "make: PDK_ROOT ($$PDK_ROOT) holds no sky130A kit"; exit 2; }

# install the package and its test tools once
build/installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[test]"
	mkdir -p build && touch $@

build: kit build/installed $(GDS) $(BLOCK_GDS) build/design/sizes.json build/cosim/wakeup_timer.so \
	build/model/bandgap_vco.osdi build/lef/bandgap_vco.lef

# The layouts need no install step, so that a planted fault's copy never reinstalls the package
build/gds/%.gds: $(SOURCES)
	$(PYTHON) -m latwick.build build/gds --cell $*

# build the wake-up timer's library for ngspice's d_cosim with the script that ngspice ships
build/cosim/wakeup_timer.so: rtl/wakeup_timer.v latwick/timer/cosim.py
	$(PYTHON) -m latwick.timer.cosim --force

# compile the behavioural model with OpenVAF, which exits non-zero on any error
build/model/bandgap_vco.osdi: model/bandgap_vco.va model/bandgap_vco_coefficients.vams
	mkdir -p build/model
	openvaf model/bandgap_vco.va -o $@

# fit the model's coefficients to the extracted block at its fit points, outside CI, and
# name the run in RUN, for example RUN='signoff sim of the model bench on the work tree of "title"'
model-fit: build
	test -n "$(RUN)" || { echo "make model-fit: name the run in RUN"; exit 2; }
	signoff sim signoff/bandgap_vco.toml model --out build/signoff/model_fit
	$(PYTHON) -m latwick.characterisation.model_fit --from-run build/signoff/model_fit --run '$(RUN)'

# write the block's abstract from its layout with Magic, which views/bandgap_vco.lef must equal
build/lef/bandgap_vco.lef: build/gds/bandgap_vco.gds views/write_lef.tcl
	mkdir -p build/lef
	rm -f $@
	LEF_GDS=build/gds/bandgap_vco.gds LEF_OUTPUT=$@ magic -dnull -noconsole \
		-rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc views/write_lef.tcl > build/lef/magic.log 2>&1
	test -s $@ || { echo "make: Magic wrote no $@, see build/lef/magic.log"; exit 2; }

# draw the block's laid-out cells from the committed sizes
build/gds/bandgap.gds: $(SOURCES) $(SIZES)
	$(PYTHON) -m latwick.layout.bandgap build/gds

build/gds/ring_vco.gds: $(SOURCES) $(SIZES)
	$(PYTHON) -m latwick.layout.ring_vco build/gds

build/gds/bandgap_vco.gds: $(SOURCES) $(SIZES)
	$(PYTHON) -m latwick.layout.bandgap_vco build/gds

# size the block from short ngspice runs
build/design/sizes.json: $(SOURCES) signoff/bandgap_vco.limits.toml build/installed
	$(PYTHON) -m latwick.design --output $@

# take the fresh sizes into the committed schematics
sizes: build/design/sizes.json
	cp build/design/sizes.json $(SIZES)
	$(MAKE) cells

cells:
	$(PYTHON) cells/write_cells.py
	$(PYTHON) -m latwick.design.netlists $(SIZES) cells

# check the primitives before drawing the block cells, which place them
layout-check: $(GDS)
	for cell in $(CELLS); do echo "layout check of $$cell"; \
		$(PYTHON) -m latwick.checks.layout build/gds/$$cell.gds $$cell --rings cells/$$cell.rings.toml || exit 1; done
	$(MAKE) $(BLOCK_GDS)
	for cell in bandgap ring_vco bandgap_vco; do echo "layout check of $$cell"; \
		$(PYTHON) -m latwick.checks.layout build/gds/$$cell.gds $$cell --rings cells/$$cell.rings.toml || exit 1; done

signoff: build
	signoff run signoff/primitives.toml
	signoff run signoff/bandgap_vco.toml

test: build
	$(PYTHON) -m pytest -v -rxX tests
	$(MAKE) layout-check
	signoff run signoff/primitives.toml
	$(PYTHON) -m latwick.characterisation.pnp_check build/signoff/primitives/spec/pnp_array/tt/run.log
	$(PYTHON) -m latwick.characterisation.mirror_check build/signoff/primitives/spec/mirror/tt/run.log
	$(PYTHON) -m latwick.characterisation.vref_spread build/signoff/primitives/report.json --directory build/hand_check/spread
	signoff run signoff/bandgap_vco.toml
	$(MAKE) -j2 --output-sync=target block-checks

# hold the block's figures against second measures and hand estimates, two at a time
block-checks: block-check noise-check jitter-check ring-check rejection-check datasheet-check

# write a datasheet from this run and hold every figure of it against the run's report
datasheet-check:
	mkdir -p build/datasheet
	$(PYTHON) -m latwick.characterisation.datasheet collect build/signoff/bandgap_vco --run "this sign-off run" \
		--output build/datasheet/source.json
	$(PYTHON) -m latwick.characterisation.datasheet write build/datasheet/source.json --output build/datasheet/datasheet.md
	$(PYTHON) -m latwick.characterisation.datasheet check build/datasheet/source.json --datasheet build/datasheet/datasheet.md

# write doc/datasheet.md and its plots from the block's last sign-off run, named in RUN
datasheet:
	test -n "$(RUN)" || { echo "make datasheet: name the run in RUN"; exit 2; }
	$(PYTHON) -m latwick.characterisation.datasheet collect build/signoff/bandgap_vco --run '$(RUN)' \
		--output doc/datasheet_source.json
	$(PYTHON) -m latwick.characterisation.datasheet write doc/datasheet_source.json --output doc/datasheet.md

block-check:
	$(PYTHON) -m latwick.characterisation.block_check build/signoff/bandgap_vco/spec

noise-check:
	$(PYTHON) -m latwick.characterisation.noise_check

jitter-check:
	$(PYTHON) -m latwick.characterisation.jitter_check build/signoff/bandgap_vco/spec/jitter/tt/post.log

ring-check:
	signoff sim signoff/bandgap_vco.toml drift --corner tt --schematic --out build/signoff/block_schematic
	$(PYTHON) -m latwick.characterisation.ring_capacitance build/signoff/bandgap_vco/netlists/ring_vco.spice \
		build/signoff/bandgap_vco/spec/drift/tt/post.log build/signoff/block_schematic/spec/drift/tt/post.log

rejection-check:
	signoff sim signoff/block_parts.toml bandgap_rejection --corner tt --out build/signoff/rejection_transient
	signoff sim signoff/block_parts.toml bandgap_psrr --corner tt --at temp=27 --out build/signoff/rejection_ac
	$(PYTHON) -m latwick.characterisation.rejection_check build/signoff/rejection_transient build/signoff/rejection_ac

# hold the bandgap alone and the ring alone to their stretch rows, outside CI
PARTS := bandgap_drift bandgap_psrr bandgap_mismatch ring_drift ring_supply

parts: build
	for bench in $(PARTS); do signoff sim signoff/block_parts.toml $$bench --out build/signoff/parts_$$bench || exit 1; done

# run each block's shortest bench and the primitives' benches at the corner crossings, the loop's
# step and the supply dip, outside CI
CROSSING_BENCHES := bandgap_drift ring_supply current
PRIMITIVE_BENCHES := pnp_array mirror resistor_array pair

crossings: build
	for bench in $(CROSSING_BENCHES); do \
		signoff sim signoff/crossings.toml $$bench --samples 0 --out build/signoff/crossings_$$bench \
			> build/signoff/crossings_$$bench.out 2>&1; done
	for bench in $(PRIMITIVE_BENCHES); do \
		signoff sim signoff/crossings_primitives.toml $$bench --samples 0 --out build/signoff/crossings_$$bench \
			> build/signoff/crossings_$$bench.out 2>&1; done
	for corner in tt ss ff; do \
		signoff sim signoff/crossings.toml stability --corner $$corner --out build/signoff/stability_$$corner \
			> build/signoff/stability_$$corner.out 2>&1; done
	for corner in ss_cold ff_hot; do \
		signoff sim signoff/crossings.toml supply_dip --corner $$corner --out build/signoff/dip_$$corner \
			> build/signoff/dip_$$corner.out 2>&1; done
	$(PYTHON) -m latwick.studies.crossings build/signoff

# run the current bench's transient on to 250 us at each of its points, outside CI, for the window scatter
scatter: build
	signoff sim signoff/scatter.toml scatter --out build/signoff/scatter

# synthesise the wake-up timer and read its switching energy with OpenSTA, outside CI
timer-energy: kit build/installed
	mkdir -p build/timer
	$(PYTHON) -m latwick.timer.energy

clean:
	rm -rf build/gds build/signoff build/design build/cosim
