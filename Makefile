# ----------------------------------------------------------------------
# Makefile  Views, tests and sign-off of assayfront
# ----------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
CELL   ?=
N      ?= 500
SOURCES := $(shell find src -name '*.py' -o -name '*.json' -o -name '*.csv') pyproject.toml

.PHONY: all views signoff antenna test mc geometry update-views lock clean

all: test signoff

# ----------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------

# installed, not editable, so tests run on what `pip install .` gives
$(VENV)/installed: $(SOURCES)
	test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --disable-pip-version-check ".[test]"
	touch $@

# ----------------------------------------------------------------------
# Views and sign-off
# ----------------------------------------------------------------------

views: $(VENV)/installed
	$(PY) -m assayfront.build --out build $(CELL)

update-views: views
	mkdir -p views
	cp build/views/*.spice build/views/*.lef views/

# signoff checks neither antennas nor matching geometry, so both own
# checks run first and a failure of either stops the sign-off
signoff: views antenna geometry
	signoff run signoff/potentiostat.toml

# signoff runs no antenna rules
antenna: views
	@set -- build/gds/*.gds; \
	if [ ! -f "$$1" ]; then echo "make antenna: no GDS in build/gds" >&2; exit 1; fi; \
	status=0; \
	for gds in "$$@"; do \
	    $(PY) tools/antenna.py "$$gds" "$$(basename "$$gds" .gds)" || status=1; \
	done; \
	exit $$status

# signoff checks no matching geometry
geometry: views
	@set -- build/gds/*.gds; \
	if [ ! -f "$$1" ]; then echo "make geometry: no GDS in build/gds" >&2; exit 1; fi; \
	status=0; \
	for gds in "$$@"; do \
	    cell=$$(basename "$$gds" .gds); \
	    $(PY) tools/geometry.py "$$gds" "build/views/$$cell.spice" || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------
# Tests and studies
# ----------------------------------------------------------------------

test: $(VENV)/installed
	$(PY) -m pytest -q tests

# the offset bench with N mismatch samples at the five vcell points
mc: views
	signoff sim signoff/potentiostat.toml offset --schematic --corner tt_27 \
	    --samples $(N) --at vcell=-0.7,-0.35,0,0.35,0.8

# refreshes the project's copy of the locked specification
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
