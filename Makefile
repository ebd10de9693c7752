# latwick build, tests and sign-off

PYTHON ?= python3
CELLS := $(shell $(PYTHON) -c "from latwick.catalog import PRIMITIVE_CELLS; print(' '.join(PRIMITIVE_CELLS))")
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard latwick/*.py latwick/*/*.py)

.PHONY: all build cells layout-check signoff test clean

all: signoff

# install the package and its test tools once
build/installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[test]"
	mkdir -p build && touch $@

build: build/installed $(GDS)

build/gds/%.gds: $(SOURCES) build/installed
	$(PYTHON) -m latwick.build build/gds --cell $*

cells:
	$(PYTHON) cells/write_cells.py

layout-check: build
	for cell in $(CELLS); do $(PYTHON) -m latwick.checks.centroid build/gds/$$cell.gds $$cell || exit 1; done

signoff: build
	signoff run signoff/primitives.toml

test: build
	$(PYTHON) -m pytest -v tests
	$(MAKE) layout-check
	signoff run signoff/primitives.toml
	$(PYTHON) -m latwick.characterisation.pnp_check build/signoff/primitives/spec/pnp_array/tt/run.log

clean:
	rm -rf build/gds build/signoff
