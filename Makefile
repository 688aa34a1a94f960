PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

FINGERS := 1 2 4
BUILD := build
CORE := $(BUILD)/core
BAUDGEN := $(CORE)/baudgen
CORE_LIBRARY := $(abspath $(CORE))/libbaudcore.so
APT_PACKAGES := cmake g++ make libboost-dev nlohmann-json3-dev catch2 rsync

# The cell list is read from baudgen inside each recipe, after the core target has built it.
READ_CELLS := cells=$$($(BAUDGEN) list); test -n "$$cells" || { echo "$(BAUDGEN) list names no cells" >&2; exit 1; }

.PHONY: all deps core cells fingers lef picture pcells test unit pytest signoff signoff-fingers clean

all: deps core cells

# install only what is missing
deps:
	@missing=""; \
	for p in $(APT_PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then apt-get update && apt-get install -y $$missing; fi
	@$(PYTHON_EXE) -c "import pytest" 2>/dev/null || $(PYTHON_EXE) -m pip install --disable-pip-version-check pytest

core:
	cmake -S core -B $(CORE) -DCMAKE_BUILD_TYPE=Release -DBUILD_TESTING=ON -Wno-dev
	cmake --build $(CORE) -j$$(nproc)

cells: core
	@mkdir -p $(BUILD)/gds $(BUILD)/lef
	$(BAUDGEN) site -o $(BUILD)/lef
	@set -e; $(READ_CELLS); for c in $$cells; do \
	  $(BAUDGEN) cell $$c --nf 1 -o $(BUILD)/gds; \
	  mv $(BUILD)/gds/$$c.lef $(BUILD)/lef/$$c.lef; \
	done

# every cell at nf = 1, 2 and 4 through the own check, with its finger counts
fingers: core
	@set -e; $(READ_CELLS); for c in $$cells; do for k in $(FINGERS); do \
	  $(BAUDGEN) cell $$c --nf $$k -o $(BUILD)/fingers/nf$$k; \
	done; done

lef: cells
	cp $(BUILD)/lef/*.lef lef/

picture: cells
	@mkdir -p $(BUILD)/picture
	set -e; $(READ_CELLS); \
	klayout -zz -r doc/picture.py -rd gds_dir=$(BUILD)/gds -rd out_dir=$(BUILD)/picture -rd cells="$$cells"

# the PCells against baudgen primitive, then the example layout
pcells: core
	BAUD_CORE=$(CORE_LIBRARY) klayout -zz -r tests/klayout/test_pcells.py -rd baudgen=$(BAUDGEN)
	BAUD_CORE=$(CORE_LIBRARY) klayout -zz -r pcells/example.py -rd gds=$(BUILD)/pcells/example.gds

unit: core
	cd $(CORE) && ctest --output-on-failure --no-tests=error

pytest: cells
	$(PYTHON_EXE) -m pytest -q tests/python

signoff: cells
	signoff run signoff/baud_slice.toml

# Every variant runs even when an earlier one fails, so that one CI run shows all of them.
signoff-fingers: fingers
	@status=0; for k in $(filter-out 1,$(FINGERS)); do \
	  signoff run signoff/baud_slice_fingers.toml -D nf=$$k || status=1; \
	done; exit $$status

test: all unit pytest pcells fingers signoff signoff-fingers

clean:
	rm -rf $(BUILD)
