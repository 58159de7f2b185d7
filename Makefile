# Swarl: `make` builds every cell, view and picture; `make test` runs every check.
# Tools used where they lie: KLayout, the kit's decks (run with $PYTHON_EXE), cmake, g++, Boost.
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE
JOBS       ?= $(shell nproc)
# the test's own parallel tools (the grader's batch, the benches) size themselves by it, not by the
# machine's core count (under taskset that overcommits the cores given); exported after it is set
# (an `export` before would define it empty, and `?=` would then keep it empty)
export JOBS
# Parallel by default: `make` and `make test` (as CI calls them, without -j) run JOBS jobs at once;
# an explicit -jN on the command line wins.
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS  += -j$(JOBS)
endif
VENV       := .venv
PY         := $(VENV)/bin/python
TECH       := tech/swarl7t.tech
B          := build
ENGINE     := $(B)/engine/swarl
LABS       := $(sort $(patsubst labs/%/cell.stick,%,$(wildcard labs/*/cell.stick)))
GEO        := $(LABS:%=$(B)/geo/%.geo)
GDS        := $(LABS:%=$(B)/gds/%.gds)
PNG        := $(LABS:%=$(B)/png/%.png)
LOGIC      := $(sort $(patsubst labs/%/cell.cdl,%,$(wildcard labs/*/cell.cdl)))

.PHONY: FORCE all engine cells pictures views char char-ordered spot spot-ordered spot-all checks test unit grade clean venv tools benches release
.DELETE_ON_ERROR:
.SECONDARY:

# The RTL blocks read the Liberty: they run after the characterization, in a make of their own. As a
# prerequisite beside `char` they made this make start the corner jobs that char's own sub-make was
# running, the same job twice at once in one run folder.
all: cells pictures $(B)/png/array.png reports/area.md views char
	@$(MAKE) --no-print-directory blocks

# Both venvs come from Debian's Python (3.13, with venv: apt python3-venv); nothing depends on a home
# folder. klayout-pex declares Requires-Python >= 3.12.
SYSPY      ?= /usr/bin/python3
venv: $(VENV)/.ok
$(VENV)/.ok: requirements.txt | tools
	@$(SYSPY) -c 'import sys, venv; sys.exit(sys.version_info < (3, 12))' || { echo "$(SYSPY) is not a Python >= 3.12 with venv (apt-get install python3-venv)"; exit 1; }
	$(SYSPY) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

VENV_PEX := .venv-pex
$(VENV_PEX)/.ok: requirements-pex.txt
	@$(SYSPY) -c 'import sys, venv; sys.exit(sys.version_info < (3, 12))' || { echo "klayout-pex needs Python >= 3.12: $(SYSPY) is older"; exit 1; }
	$(SYSPY) -m venv $(VENV_PEX)
	$(VENV_PEX)/bin/pip install -q -r requirements-pex.txt
	touch $@

engine: $(ENGINE)
$(ENGINE): $(wildcard src/*.cpp src/*.hpp src/CMakeLists.txt src/tests/*)
	cmake -S src -B $(B)/engine -DCMAKE_BUILD_TYPE=Release -Wno-dev > /dev/null
	$(MAKE) -C $(B)/engine -j$(JOBS) --no-print-directory
	touch $@

cells: $(GEO) $(GDS)
# The engine computes all geometry; flow/geo2gds.py only writes it through klayout.db.
$(B)/geo/%.geo: labs/%/cell.stick $(TECH) $(ENGINE)
	@mkdir -p $(B)/geo
	$(ENGINE) --tech $(TECH) $< -o $@ --stick-view $(B)/geo/$*.stick.geo
$(B)/gds/%.gds: $(B)/geo/%.geo flow/geo.py flow/geo2gds.py | $(VENV)/.ok
	@mkdir -p $(B)/gds
	$(PY) flow/geo2gds.py $@ $<

pictures: $(PNG)
$(B)/png/%.png: $(B)/gds/%.gds flow/picture.py | $(VENV)/.ok
	@mkdir -p $(B)/png
	$(PY) flow/picture.py $< $@
	@if [ -s $(B)/geo/$*.stick.geo ]; then $(PY) flow/geo2gds.py $(B)/gds/$*.stick.gds $(B)/geo/$*.stick.geo && \
	  $(PY) flow/picture.py $(B)/gds/$*.stick.gds $(B)/png/$*.stick.png; fi

# Every cell beside every other in two mirrored rows, taps and fill included.
ARRAY_CELLS := $(filter-out tap fill_%,$(LABS))
FILLS       := $(filter fill_%,$(LABS))
$(B)/gds/array.gds: $(GEO) flow/assemble.py | $(VENV)/.ok
	$(PY) flow/assemble.py array $@ $(ARRAY_CELLS:%=$(B)/geo/%.geo) --tap $(B)/geo/tap.geo \
	  --fill $(FILLS:%=$(B)/geo/%.geo) --top swarl_array --cdl $(B)/gds/array.cdl --lib-cdl $(LOGIC:%=labs/%/cell.cdl)

reports/area.md: $(GEO) flow/area_report.py flow/pinaccess.py $(wildcard labs/*/check.spec) | $(VENV)/.ok
	$(PY) flow/area_report.py $@ $(LABS)

# ---------------------------------------------------------------- views (committed under lib/)
views: lib/swarl.lef lib/swarl.v lib/swarl.cdl
lib/swarl.lef: $(GEO) flow/lef.py | $(VENV)/.ok
	$(PY) flow/lef.py $@ $(GEO)
MODELS := $(wildcard $(LABS:%=labs/%/cell.v))
# Rewritten on every make (a cat of small files), but touched only when its text changes: a lab
# removed, or a committed copy that does not match the models, shows up (tests/test_views.py),
# where a plain timestamp rule would keep a fresh clone's committed file as it is.
lib/swarl.v: $(MODELS) FORCE
	@mkdir -p lib
	@( echo "// Swarl behavioural models, one module per cell; concatenated from labs/*/cell.v by make"; \
	  for f in $(sort $(MODELS)); do echo; echo "// $$f"; cat $$f; done ) > $@.tmp
	@if cmp -s $@.tmp $@; then rm $@.tmp; else mv $@.tmp $@; echo "lib/swarl.v rewritten from labs/*/cell.v"; fi
# The CDL view: every hand-written schematic (labs/*/cell.cdl), rewritten the same way.
CDLS := $(sort $(wildcard labs/*/cell.cdl))
lib/swarl.cdl: $(CDLS) FORCE
	@mkdir -p lib
	@( echo "* Swarl CDL view: the hand-written schematic of every cell, concatenated from labs/*/cell.cdl by make"; \
	  for f in $(CDLS); do echo "*"; echo "* $$f"; cat $$f; done ) > $@.tmp
	@if cmp -s $@.tmp $@; then rm $@.tmp; else mv $@.tmp $@; echo "lib/swarl.cdl rewritten from labs/*/cell.cdl"; fi
FORCE:

# ---------------------------------------------------------------- post-layout truth
# Extraction (klayout-pex 2.5D RC), functional check at typ and slow, NLDM characterization at
# three corners; Liberty under lib/ (committed). `make` rewrites it; `make test` does not (the full
# characterization takes about half an hour on 2 cores): it re-runs the same decks at two points of
# every table (`spot`, about 7 % of the work) and checks that the committed Liberty repeats them.
CHAR      := $(filter-out tap fill_%,$(LOGIC))
CORNERS   := typ slow fast
PEX       := $(CHAR:%=$(B)/pex/%.spice)
FUNC      := $(CHAR:%=$(B)/char/%/func.json)
TIMING    := $(foreach c,$(CORNERS),$(CHAR:%=$(B)/char/%/$(c).json))
LIBERTY   := $(CORNERS:%=lib/swarl_%.lib)
# The cells by characterization work, largest first, every corner of a cell together: `make -j` then
# starts the long jobs first and ends on short ones (only the order of the jobs; every Liberty lists
# the cells by name).
HEAVY     := $(shell $(SYSPY) flow/char_order.py $(CHAR))
# Extraction first, in a make of its own: a target whose prerequisite is still being built is
# revisited only after all the others, so the order below held only once every netlist was there.
char: $(PEX)
	@$(MAKE) --no-print-directory char-ordered
char-ordered: $(foreach l,$(HEAVY),$(CORNERS:%=$(B)/char/$(l)/%.json)) $(LIBERTY) reports/swing.md reports/char.md reports/compare.md
$(B)/pex/%.spice: $(B)/geo/%.geo $(B)/geo/tap.geo labs/%/cell.cdl flow/pex.py flow/assemble.py | $(VENV)/.ok $(VENV_PEX)/.ok
	@mkdir -p $(B)/pex
	$(PY) flow/pex.py $*
$(B)/char/%/func.json: $(B)/pex/%.spice labs/%/cell.v flow/char.py flow/spice.py
	$(PY) flow/char.py func $*
define corner_rule
$(B)/char/%/$(1).json: $(B)/pex/%.spice labs/%/cell.v flow/char.py flow/spice.py
	$(PY) flow/char.py timing $$* $(1)
lib/swarl_$(1).lib: $(HEAVY:%=$(B)/char/%/$(1).json) flow/liberty.py
	$(PY) flow/liberty.py $(1) $$@ $(LABS)
$(B)/char/%/spot_$(1).json: $(B)/pex/%.spice labs/%/cell.v flow/char.py flow/spice.py
	$(PY) flow/char.py spot $$* $(1)
endef
$(foreach c,$(CORNERS),$(eval $(call corner_rule,$(c))))
# The spot runs: every cell at typ; at slow and fast the cells of SPOT_EVERY_CORNER (an inverter, the
# static XOR2, the two-stage MUX2). Every corner's Liberty also states the layout it was made from, which
# tests/test_views.py holds to the cells as they are (flow/liberty.py stamp_problems): a Liberty left
# behind by a changed cell is found at every corner without simulating it again.
SPOT_EVERY_CORNER := inv_x1 xor2_x1 mux2_x1
# Cells whose spot run does not fit make test's time (targets.toml test-time): the 4:2 compressor's 144
# arcs took 1312 s of CPU at typ, every other cell's spot runs together 249 s (`bash flow/ci_time.sh`
# pinned to two cores, 2026-12-18, on this tree with the compressor still in SPOT). make test leaves them out, and the list (flow/unmet.py, target spot-every-cell) has a row for each: its Liberty
# is then held to the layout by its `made from:` stamps and to independent simulation by the Liberty
# benches (tests/benches), not to a repeat of its own decks. `make spot-all` runs them as well.
SPOT_NOT_IN_TEST := cmp42_x1
SPOT := $(foreach l,$(filter-out $(SPOT_NOT_IN_TEST),$(HEAVY)),$(B)/char/$(l)/spot_typ.json) \
        $(foreach l,$(filter $(SPOT_EVERY_CORNER),$(HEAVY)),$(B)/char/$(l)/spot_slow.json $(B)/char/$(l)/spot_fast.json)
spot: $(PEX)
	@$(MAKE) --no-print-directory spot-ordered
spot-ordered: $(SPOT)
spot-all: $(PEX)
	@$(MAKE) --no-print-directory spot-ordered $(SPOT_NOT_IN_TEST:%=$(B)/char/%/spot_typ.json)
reports/swing.md: $(FUNC) flow/swing_report.py
	$(PY) flow/swing_report.py $@ $(CHAR)
reports/char.md: $(TIMING) flow/char_report.py
	$(PY) flow/char_report.py $@ $(CHAR)
reports/compare.md $(B)/compare/figures.json &: $(PEX) flow/compare.py flow/char.py flow/spice.py flow/compare_notes.md $(CHAR:%=labs/%/check.spec)
	$(PY) flow/compare.py reports/compare.md $(CHAR) --json $(B)/compare/figures.json

# ---------------------------------------------------------------- the block (issue 6)
include block/Makefile.inc

# ---------------------------------------------------------------- checks
unit: $(ENGINE)
	cd $(B)/engine && ctest --output-on-failure -j$(JOBS)

# The tools that lie on the machine (KLayout, ngspice, OpenROAD/OpenSTA, Yosys, Icarus, the kit,
# ORFS's platform, Debian's Python): the first one missing stops the run with one line naming it.
tools:
	@bash flow/deps.sh check

# Independent benches (tests/benches: decks written apart from the characterizer) whose figures feed
# the unmet list (targets.toml chain-sta) and tests/test_chains.py: every cell the Liberty times as an
# 8-stage chain, ngspice against OpenSTA, typ and slow, and the kit's cells beside them. They read the
# committed Liberty, which is no prerequisite here (its rule is the full characterization): the
# benches run again on every make test (about 2 min on two cores) and write reports/chains.md.
benches: $(B)/benches/figures.json
$(B)/benches/figures.json: $(PEX) $(wildcard tests/benches/*) FORCE | $(VENV)/.ok
	$(PY) tests/benches/figures.py $@ --jobs 2 --report reports/chains.md

# The independent Liberty benches (issue 12): every entry type of every logic cell against the
# committed Liberty, calibrated on the kit's cells; build/benches/liberty.json and reports/benches.md.
include tests/benches/liberty.mk
$(B)/benches/liberty.json: $(PEX) $(GDS)

# What `make test` needs: everything of `all` but the full characterization (the committed Liberty
# stands; `spot` re-simulates part of it). Each stage prints the clock when it ends.
checks: tools | $(VENV)/.ok
	@mkdir -p $(B)/test && date +%s > $(B)/test/started && rm -f $(B)/test/junit.xml
	@echo "== make test began at $$(date +%T)"
	@$(MAKE) --no-print-directory engine && echo "== engine at $$(date +%T)"
	@$(MAKE) --no-print-directory cells pictures $(B)/png/array.png reports/area.md views && echo "== cells, pictures, views at $$(date +%T)"
	@$(MAKE) --no-print-directory spot reports/swing.md reports/compare.md benches liberty-benches && echo "== extraction, spot runs, benches, Liberty benches, swing and compare at $$(date +%T)"

# Every step counts: a failing stage fails `make test`. It ends with the one list of what is not met
# (flow/unmet.py on targets.toml), printed whether or not the tests passed.
test: checks | $(VENV)/.ok
	@$(MAKE) --no-print-directory unit && echo "== unit tests at $$(date +%T)"
	@$(MAKE) --no-print-directory block && echo "== block at $$(date +%T)"
	@$(MAKE) --no-print-directory blocks-test && echo "== RTL block ($(BLOCK_TEST_DESIGN), Swarl and kit) at $$(date +%T)"
	@rc=0; $(PY) -m pytest -q tests -n $(JOBS) --dist loadgroup -p no:cacheprovider --durations=12 \
	  --junitxml=$(B)/test/junit.xml || rc=$$?; echo "== pytest at $$(date +%T)"; \
	  $(PY) flow/unmet.py --json $(B)/test/unmet.json || rc=$$?; exit $$rc

# A release only with nothing left in the list: the whole of `make test`, then the list, refused
# (exit 1) while it holds a row.
release: test
	@$(PY) flow/unmet.py --release

# Grade one student file: make grade LAB=xor2_x1 GDS=path/to/cell.gds
grade: | $(VENV)/.ok $(VENV_PEX)/.ok
	@test -n "$(LAB)" -a -n "$(GDS)" || { echo "usage: make grade LAB=<lab> GDS=<file.gds>"; exit 2; }
	$(PY) flow/grade.py $(LAB) $(GDS)

clean:
	rm -rf $(B)
