# latwick build, tests and sign-off

PYTHON ?= python3
CELLS := $(shell $(PYTHON) -c "from latwick.catalog import PRIMITIVE_CELLS; print(' '.join(PRIMITIVE_CELLS))")
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard latwick/*.py latwick/*/*.py)

.PHONY: all build cells signoff test clean

all: signoff

build: $(GDS)

build/gds/%.gds: $(SOURCES)
	$(PYTHON) -m latwick.build build/gds --cell $*

cells:
	$(PYTHON) cells/write_cells.py

signoff: build
	signoff run signoff/primitives.toml

test: build
	$(PYTHON) -m pytest -v tests
	signoff run signoff/primitives.toml
	$(PYTHON) -m latwick.characterisation.pnp_check build/signoff/primitives/spec/pnp_array/tt/run.log

clean:
	rm -rf build/gds build/signoff
