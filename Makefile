# ---------------------------------------------------------------------------
# Makefile : install, characterise, merge and sign off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
CELLS   ?= DFFHQNx1 DHLx1
BUILD   ?= build
WORKERS ?= $(shell nproc)

CELL_LIBS = $(foreach cell,$(CELLS),$(BUILD)/lib/$(CORNER)/cells/$(cell).lib)
LIBRARY   = $(BUILD)/lib/$(CORNER)/olarcfinder_$(CORNER).lib
SOURCES   = $(wildcard olarcfinder/*.py olarcfinder/decks/*.sp)

.PHONY: all install lib check test sample compare verify signoff clean

all: install lib

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lib: $(LIBRARY)

# one target a cell and corner, so a stopped build resumes from the cache
$(BUILD)/lib/$(CORNER)/cells/%.lib: $(SOURCES)
	$(PYTHON) -m olarcfinder characterize $* --corner $(CORNER) --root $(BUILD) --workers $(WORKERS)

$(LIBRARY): $(CELL_LIBS)
	$(PYTHON) -m olarcfinder.liberty merge --name olarcfinder_$(CORNER) -o $@ \
	    --note "Made by make lib CORNER=$(CORNER): python3 -m olarcfinder characterize per cell, then this merge" $^

test:
	$(PYTHON) -m pytest -q tests

# the CI sample starts from an empty cache
sample:
	rm -rf $(BUILD)/cache $(BUILD)/lib/$(CORNER) $(BUILD)/runs
	$(MAKE) lib
	$(PYTHON) -m olarcfinder bench $(BUILD)/lib/$(CORNER)/cells/*.json

# the six cells of release 0.1 against the kit's arcs and groups
compare:
	$(PYTHON) -m olarcfinder compare --all --root $(BUILD) --workers $(WORKERS)

# written setup and hold values against direct runs 2 ps either side
verify: $(LIBRARY)
	$(PYTHON) -m olarcfinder.verify $(LIBRARY) --points tests/cases/direct_runs.txt --corner $(CORNER) \
	    --root $(BUILD) --workers $(WORKERS)

signoff:
	signoff run signoff/olarcfinder.toml

check: install test sample compare verify signoff

clean:
	rm -rf $(BUILD)
