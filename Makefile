# Swarl: `make` builds every cell, view and picture; `make test` runs every check.
# Tools used where they lie: KLayout, the kit's decks (run with $PYTHON_EXE), cmake, g++, Boost.
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE
JOBS       ?= $(shell nproc)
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

.PHONY: all engine cells pictures test unit signoff clean venv
.DELETE_ON_ERROR:
.SECONDARY:

all: cells pictures $(B)/png/array.png reports/area.md

venv: $(VENV)/.ok
$(VENV)/.ok: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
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
	$(PY) flow/area_report.py $@

# ---------------------------------------------------------------- checks
unit: $(ENGINE)
	cd $(B)/engine && ctest --output-on-failure -j$(JOBS)

test: all unit | $(VENV)/.ok
	LABS="$(LABS)" LOGIC="$(LOGIC)" $(PY) -m pytest -q tests -n $(JOBS) -p no:cacheprovider

clean:
	rm -rf $(B)
