# ---------------------------------------------------------------------------
# Makefile : install, characterise, merge and sign off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
CELLS   ?= DFFHQNx1 DHLx1
RELEASE  = DFFHQNx1 DFFLQNx2 DHLx1 DLLx2 ICGx1 DFFASRHQNx1
BUILD   ?= build
WORKERS ?= $(shell nproc)

# cells of the release that this build does not characterise come from the committed files
CELL_LIBS = $(foreach cell,$(CELLS),$(BUILD)/lib/$(CORNER)/cells/$(cell).lib)
KEPT_LIBS = $(foreach cell,$(filter-out $(CELLS),$(RELEASE)),lib/$(CORNER)/cells/$(cell).lib)

# the load and side state that set each written constraint value, for the direct runs
SETTERS   = $(CELL_LIBS:.lib=.setters.json) $(KEPT_LIBS:.lib=.setters.json)
LIBRARY   = $(BUILD)/lib/$(CORNER)/olarcfinder_$(CORNER).lib
SOURCES   = $(wildcard olarcfinder/*.py olarcfinder/decks/*.sp)

# the sources that decide a written number; make release records their digest beside the kept cells
MEASURING = $(sort $(foreach name,arcs bounds characterize classify confirm kit liberty libfile logic measure model \
                     netlist runner seeds switch topology,olarcfinder/$(name).py) $(wildcard olarcfinder/decks/*.sp))
DIGEST    = lib/$(CORNER)/cells/sources.sha256

.PHONY: all install lib release kept check test sample cachecheck compare verify signoff histograms clean

all: install lib

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lib: $(LIBRARY)

# one target a cell and corner, so a stopped build resumes from the cache
$(BUILD)/lib/$(CORNER)/cells/%.lib: $(SOURCES)
	$(PYTHON) -m olarcfinder characterize $* --corner $(CORNER) --root $(BUILD) --workers $(WORKERS)

$(LIBRARY): $(CELL_LIBS) $(KEPT_LIBS)
	$(PYTHON) -m olarcfinder.liberty merge --name olarcfinder_$(CORNER) -o $@ \
	    --note "Made by make lib CORNER=$(CORNER): python3 -m olarcfinder characterize for $(CELLS), then this merge" \
	    $(if $(KEPT_LIBS),--note "$(filter-out $(CELLS),$(RELEASE)) taken from lib/$(CORNER)/cells as made by make release") \
	    $^

# every cell of the release, characterised in one pool and kept under lib/
release:
	$(PYTHON) -m olarcfinder characterize $(RELEASE) --corner $(CORNER) --root $(BUILD) --workers $(WORKERS)
	$(MAKE) lib CELLS="$(RELEASE)"
	mkdir -p lib/$(CORNER)/cells
	cp $(foreach cell,$(RELEASE),$(BUILD)/lib/$(CORNER)/cells/$(cell).lib \
	    $(BUILD)/lib/$(CORNER)/cells/$(cell).setters.json) lib/$(CORNER)/cells/
	cat $(MEASURING) | sha256sum | cut -d' ' -f1 > $(DIGEST)

# the kept cells must come from the sources of this commit
kept:
	@test -f $(DIGEST) || { echo "kept: $(DIGEST) is missing; run make release" >&2; exit 1; }
	@test "$$(cat $(MEASURING) | sha256sum | cut -d' ' -f1)" = "$$(cat $(DIGEST))" || \
	    { echo "kept: lib/$(CORNER)/cells was made from other sources than $(MEASURING); run make release" >&2; exit 1; }
	@echo "kept: lib/$(CORNER)/cells matches the sources"

# tests/after_sample needs the sample's cache, so it runs after make sample
test:
	$(PYTHON) -m pytest -q tests --ignore=tests/after_sample

# the CI sample starts from an empty cache; its cells share one pool, then make only merges
sample:
	rm -rf $(BUILD)/cache $(BUILD)/lib/$(CORNER) $(BUILD)/runs
	$(PYTHON) -m olarcfinder characterize $(CELLS) --corner $(CORNER) --root $(BUILD) --workers $(WORKERS)
	$(MAKE) lib
	$(PYTHON) -m olarcfinder bench $(CELL_LIBS:.lib=.json)

# planted Python faults (hold-bound, a picker on the failing side), rebuilt from the sample's
# cache, must not miss it once
cachecheck:
	$(PYTHON) -m pytest -q tests/after_sample

# the six cells of release 0.1 against the kit's arcs and groups
compare:
	$(PYTHON) -m olarcfinder compare --all --root $(BUILD) --workers $(WORKERS)

# written constraint values against direct runs 2 ps either side, at every index load
verify: $(LIBRARY)
	$(PYTHON) -m olarcfinder.verify $(LIBRARY) --points tests/cases/direct_runs.txt --corner $(CORNER) \
	    --root $(BUILD) --workers $(WORKERS) --reports $(SETTERS)

# error per arc class: delays and slews from the last signoff run, constraints from fine direct runs
FINE = $(BUILD)/verify/fine_$(CORNER).json
$(FINE): $(LIBRARY) tests/cases/direct_runs.txt
	$(PYTHON) -m olarcfinder.verify $(LIBRARY) --points tests/cases/direct_runs.txt --corner $(CORNER) \
	    --root $(BUILD) --workers $(WORKERS) --fine --json $@

histograms: $(FINE)
	$(PYTHON) -m olarcfinder.histograms --signoff $(BUILD)/signoff/olarcfinder/report.json \
	    --reference $(BUILD)/signoff/olarcfinder/models/reference.$(CORNER).csv --direct $(FINE) \
	    --lib $(LIBRARY) --run "make histograms CORNER=$(CORNER)"

signoff:
	signoff run signoff/olarcfinder.toml

check: install test kept sample cachecheck compare verify signoff histograms

clean:
	rm -rf $(BUILD)
