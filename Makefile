# ----------------------------------------------------------------------------
# Makefile    build, characterise, merge and test Flowell
# ----------------------------------------------------------------------------

CELLS   := $(shell sed -n '/^cells/,/]/p' config/flowell.toml | grep -o 'sky130_fd_sc_hd__[a-z0-9_]*')
CORNERS := $(shell grep -o '^name *= *"tt_[^"]*"' config/flowell.toml | grep -o 'tt_[^"]*')
LIBRARY := sky130_fd_sc_hd_flowell
JOBS    ?= $(shell nproc)
FLOWELL := build/cmake/flowell

SAMPLE_CELL    := sky130_fd_sc_hd__lpflow_clkinvkapwr_4
SAMPLE_CORNERS := tt_027C_1v80 tt_125C_1v80_rbb0v35

MERGED  := $(foreach corner,$(CORNERS),build/lib/$(corner)/$(LIBRARY)__$(corner).lib)
# a cell with a latch group carries setup, hold and pulse width
LATCHES := $(foreach cell,$(CELLS),$(if $(findstring latch,$(cell)),$(cell)))
CHECKS  := $(foreach cell,$(CELLS),$(foreach figure,energy leakage,build/crosscheck/$(cell).$(figure).txt)) \
           $(foreach cell,$(LATCHES),build/crosscheck/$(cell).constraint.txt)
RANGES  := $(foreach cell,$(CELLS),build/range/$(cell).txt)
CCS_CELLS ?= $(CELLS)
CCS     := $(foreach cell,$(CCS_CELLS),build/check-ccs/$(cell).txt)
GRIDS   := $(foreach cell,$(CELLS),config/grids/$(cell).toml)
STAMPS  := build/cells/done
SAMPLES := $(foreach corner,$(SAMPLE_CORNERS),build/samples/$(LIBRARY)__$(corner).lib)

.PHONY: all deps test grids samples crosscheck check-ccs bench clean FORCE
.DELETE_ON_ERROR:

all: $(MERGED) $(SAMPLES)

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

deps:
	scripts/install-deps

# A copied build folder (a fault's copy of the project) is configured afresh,
# because its CMake cache names the original sources. cmake leaves the
# binary's date alone when nothing changed.
$(FLOWELL): FORCE | deps
	@if [ -f build/cmake/CMakeCache.txt ] && \
	    ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' build/cmake/CMakeCache.txt; then \
	    rm -rf build/cmake; fi
	@[ -f build/cmake/Makefile ] || cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build build/cmake -j $(JOBS) --target flowell

# ----------------------------------------------------------------------------
# Characterisation: every cell's sessions on one pool of JOBS workers
# ----------------------------------------------------------------------------

# CHARACTERISE_CELL, where set, characterises that cell alone and merges
# libraries of that cell alone: a planted fault that changes every cell alike
# needs only one of them again. The other cells' files stay as they were built
# but are not merged, since a corner whose configuration changed gives them a
# header unlike the new one, and the merge refuses unlike headers.
# build/cells/merged names the cells of the last build (* for every cell), and
# changes only when they do, so a build of every cell after one of a single
# cell characterises and merges every cell again.
CHARACTERISE_CELL ?=
MERGED_SET := $(or $(CHARACTERISE_CELL),*)
build/cells/merged: FORCE
	@mkdir -p $(dir $@)
	@[ "$$(cat $@ 2>/dev/null)" = '$(MERGED_SET)' ] || echo '$(MERGED_SET)' > $@

build/cells/done: $(FLOWELL) config/flowell.toml $(GRIDS) $(wildcard decks/*.sp) build/cells/merged
	$(FLOWELL) characterise --jobs $(JOBS) $(if $(CHARACTERISE_CELL),--cell $(CHARACTERISE_CELL))
	touch $@

# A corner merges the cells that were written; a cell left out has no file there
build/lib/%.lib: $(STAMPS)
	@mkdir -p $(dir $@)
	$(FLOWELL) merge --out $@ $(sort $(wildcard build/cells/$(word 3,$(subst /, ,$@))/$(MERGED_SET).lib))

build/samples/$(LIBRARY)__%.lib: $(STAMPS)
	$(FLOWELL) merge --out $@ \
	    --comment "Sample of one cell, merged by flowell merge; make samples rebuilds it; do not edit." \
	    build/cells/$*/$(SAMPLE_CELL).lib

samples: $(SAMPLES)
	cp $(SAMPLES) liberty/

# ----------------------------------------------------------------------------
# One-point checks of the merged libraries, one run folder a check
# ----------------------------------------------------------------------------

build/crosscheck/%.txt: $(MERGED) $(FLOWELL) $(wildcard decks/*.sp)
	@mkdir -p $(dir $@)
	$(FLOWELL) crosscheck --figure $(subst .,,$(suffix $*)) --cell $(basename $*) \
	    --run build/run/crosscheck/$* > $@.part || { cat $@.part; rm -f $@.part; exit 1; }
	mv $@.part $@

# Every device of a cell in every leakage state at every corner against its
# model's range, one run folder a cell; it reads no library
build/range/%.txt: $(FLOWELL) config/flowell.toml $(wildcard decks/*.sp)
	@mkdir -p $(dir $@)
	$(FLOWELL) range --cell $* --run build/run/range > $@.part || { cat $@.part; rm -f $@.part; exit 1; }
	mv $@.part $@

crosscheck: $(CHECKS) $(RANGES)
	@cat $(CHECKS) $(RANGES)

# CCS playback and receiver capacitance, one run folder a cell; a receiver
# group left out must stand in signoff/pending, so the list is a prerequisite
build/check-ccs/%.txt: $(MERGED) $(FLOWELL) $(wildcard decks/*.sp) signoff/pending
	@mkdir -p $(dir $@)
	$(FLOWELL) playback --cell $* --run build/run/check-ccs > $@.part 2>&1 || { cat $@.part; rm -f $@.part; exit 1; }
	mv $@.part $@

check-ccs: $(CCS)
	@cat $(CCS)

# ----------------------------------------------------------------------------
# Grids, tests and bench
# ----------------------------------------------------------------------------

grids: $(FLOWELL)
	for cell in $(CELLS); do $(FLOWELL) refine --cell $$cell --jobs $(JOBS) || exit 1; done

# the unit tests are built here only, so a fault's build compiles flowell alone
test: $(FLOWELL)
	cmake --build build/cmake -j $(JOBS)
	cd build/cmake && ctest -j $(JOBS) --output-on-failure

bench: $(FLOWELL)
	scripts/bench

clean:
	rm -rf build
