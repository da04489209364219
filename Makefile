# ---------------------------------------------------------------------------
# Makefile : install, characterise, merge and sign off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
# corners whose release is committed; SS and FF join when their releases hold (signoff/pending)
CORNERS  = tt
BUILD   ?= build
WORKERS ?= $(shell nproc)

# CI characterises its sample at TT only; at SS and FF make lib merges the kept cells
CELLS   ?= $(if $(filter tt,$(CORNER)),DFFHQNx1 DHLx1)

# the combinational cells that time a path are characterised at TT only
SEQUENTIAL    = DFFHQNx1 DFFLQNx2 DHLx1 DLLx2 ICGx1 DFFASRHQNx1
COMBINATIONAL = BUFx2 INVx1 XOR2xp5
RELEASE       = $(SEQUENTIAL) $(if $(filter tt,$(CORNER)),$(COMBINATIONAL))

# cells of the release that this build does not characterise come from the committed files
CELL_LIBS = $(foreach cell,$(CELLS),$(BUILD)/lib/$(CORNER)/cells/$(cell).lib)
KEPT_LIBS = $(foreach cell,$(filter-out $(CELLS),$(RELEASE)),lib/$(CORNER)/cells/$(cell).lib)

# the load and side state that set each written constraint value, for the direct runs
SETTERS   = $(CELL_LIBS:.lib=.setters.json) $(KEPT_LIBS:.lib=.setters.json)
LIBRARY   = $(BUILD)/lib/$(CORNER)/olarcfinder_$(CORNER).lib

# the sources that decide a written number, every module of the stages below check/ and the
# characterisation decks; make release records their digest beside the kept cells
MEASURING = $(sort $(wildcard olarcfinder/discover/*.py olarcfinder/liberty/*.py olarcfinder/measure/*.py \
                              olarcfinder/measure/decks/*.sp))
DIGEST    = lib/$(CORNER)/cells/sources.sha256

.PHONY: all install lib release kept corners corners-verify check test sample cachecheck compare verify path signoff \
        histograms clean

all: install lib

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lib: $(LIBRARY)

# one target a cell and corner, so a stopped build resumes from the cache
$(BUILD)/lib/$(CORNER)/cells/%.lib: $(MEASURING)
	$(PYTHON) -m olarcfinder characterize $* --corner $(CORNER) --root $(BUILD) --workers $(WORKERS)

BUILT_NOTE = Made by make lib CORNER=$(CORNER): python3 -m olarcfinder characterize for $(CELLS), then this merge
$(LIBRARY): $(CELL_LIBS) $(KEPT_LIBS)
	$(PYTHON) -m olarcfinder.liberty merge --name olarcfinder_$(CORNER) -o $@ \
	    $(if $(CELLS),--note "$(BUILT_NOTE)") \
	    $(if $(KEPT_LIBS),--note "$(filter-out $(CELLS),$(RELEASE)) taken from lib/$(CORNER)/cells as made by make release") \
	    $^

# Every cell of the release is characterised in one pool and kept under lib/, and the committed
# library is merged as CI merges it. The digest is taken before the run and checked after it,
# because a source edited while the cells were measured would otherwise be recorded as theirs.
STARTED = $(BUILD)/release_$(CORNER).sha256
release:
	mkdir -p $(BUILD)
	cat $(MEASURING) | sha256sum | cut -d' ' -f1 > $(STARTED)
	$(PYTHON) -m olarcfinder characterize $(RELEASE) --corner $(CORNER) --root $(BUILD) --workers $(WORKERS)
	@test "$$(cat $(MEASURING) | sha256sum | cut -d' ' -f1)" = "$$(cat $(STARTED))" || \
	    { echo "release: a source of MEASURING changed while the cells were measured; run make release again" >&2; exit 1; }
	mkdir -p lib/$(CORNER)/cells
	cp $(foreach cell,$(RELEASE),$(BUILD)/lib/$(CORNER)/cells/$(cell).lib \
	    $(BUILD)/lib/$(CORNER)/cells/$(cell).setters.json) lib/$(CORNER)/cells/
	cp $(STARTED) $(DIGEST)
	$(PYTHON) -m olarcfinder.check.indexpoints_report \
	    $(foreach cell,$(SEQUENTIAL),$(BUILD)/lib/$(CORNER)/cells/$(cell).json) --corner $(CORNER) \
	    --run "make release CORNER=$(CORNER) on $$(date -u +%F)" -o reports/index_points_$(CORNER).md
	rm -f $(LIBRARY)
	$(MAKE) lib
	cp $(LIBRARY) lib/olarcfinder_$(CORNER).lib

# the kept cells of every corner must come from the sources of this commit
DIGESTS ?= $(foreach corner,$(CORNERS),lib/$(corner)/cells/sources.sha256)
kept:
	@for digest in $(DIGESTS); do \
	    test -f $$digest || { echo "kept: $$digest is missing; run make release for its corner" >&2; exit 1; }; \
	    test "$$(cat $(MEASURING) | sha256sum | cut -d' ' -f1)" = "$$(cat $$digest)" || \
	        { echo "kept: $$(dirname $$digest) was made from other sources than $(MEASURING); run make release for its corner" >&2; exit 1; }; \
	    echo "kept: $$(dirname $$digest) matches the sources"; \
	done

# the libraries of the other corners, merged from their kept cells for signoff's rebuilt check
OTHER_CORNERS = $(filter-out tt,$(CORNERS))
corners:
	for corner in $(OTHER_CORNERS); do $(MAKE) lib CORNER=$$corner || exit 1; done

# tests/after_sample needs the sample's cache, so it runs after make sample
test:
	$(PYTHON) -m pytest -q tests --ignore=tests/after_sample

# the CI sample starts from an empty cache; its cells share one pool, then make only merges, and
# its cost is counted against the five-load reports of release 0.2 on the same points
FIVE_LOAD = $(foreach cell,$(CELLS),tests/cases/bench_five_load_$(cell).json)
sample:
	rm -rf $(BUILD)/cache $(BUILD)/lib/$(CORNER) $(BUILD)/runs
	$(PYTHON) -m olarcfinder characterize $(CELLS) --corner $(CORNER) --root $(BUILD) --workers $(WORKERS)
	$(MAKE) lib
	$(PYTHON) -m olarcfinder bench $(CELL_LIBS:.lib=.json)
	$(PYTHON) -m olarcfinder bench $(CELL_LIBS:.lib=.json) --against $(FIVE_LOAD)

# planted Python faults (hold-bound, a picker on the failing side), rebuilt from the sample's
# cache, must not miss it once
cachecheck:
	$(PYTHON) -m pytest -q tests/after_sample

# the six cells of release 0.1 against the kit's arcs and groups
compare:
	$(PYTHON) -m olarcfinder compare --all --root $(BUILD) --workers $(WORKERS)

# DFFHQNx1, four BUFx2 and DFFHQNx1 timed in OpenSTA and in ngspice (limits in olarcfinder/check/path.py)
path: $(LIBRARY)
	$(PYTHON) -m olarcfinder.check.path $(LIBRARY) --corner $(CORNER) --root $(BUILD)

# written constraint values against direct runs 2 ps either side, at every index load
verify: $(LIBRARY)
	$(PYTHON) -m olarcfinder.check.verify $(LIBRARY) --points tests/cases/direct_runs.txt --corner $(CORNER) \
	    --root $(BUILD) --workers $(WORKERS) --reports $(SETTERS) --off-grid

# the committed libraries of the other corners against direct runs, as verify does at TT
corners-verify: corners
	for corner in $(OTHER_CORNERS); do $(MAKE) verify CORNER=$$corner || exit 1; done

# error per arc class: delays and slews from the last signoff run, constraints from fine direct
# runs; a report, run after make signoff and kept out of CI for its 20 minutes of fine search
FINE = $(BUILD)/verify/fine_$(CORNER).json
$(FINE): $(LIBRARY) tests/cases/direct_runs.txt
	$(PYTHON) -m olarcfinder.check.verify $(LIBRARY) --points tests/cases/direct_runs.txt --corner $(CORNER) \
	    --root $(BUILD) --workers $(WORKERS) --fine --json $@

histograms: $(FINE)
	$(PYTHON) -m olarcfinder.check.histograms --signoff $(BUILD)/signoff/olarcfinder/report.json \
	    --reference $(BUILD)/signoff/olarcfinder/models/reference.$(CORNER).csv --direct $(FINE) \
	    --lib $(LIBRARY) --run "make histograms CORNER=$(CORNER)"

signoff: corners
	signoff run signoff/olarcfinder.toml
	for corner in $(OTHER_CORNERS); do signoff run signoff/olarcfinder_$$corner.toml || exit 1; done

CHECK = install test kept sample cachecheck compare verify corners-verify path signoff
check: $(CHECK)

clean:
	rm -rf $(BUILD)
