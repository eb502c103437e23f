# Garst build

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

.PHONY: all setup build checks check-straps check-isolation netlists sizing test signoff clean

# cells that the own layout checks hold
STRAPPED_CELLS := $(shell sed -n 's/^name = "\([^"]*\)"/\1/p' design/cells.toml | grep -v '^\(decap\|res\)_')
ISOLATED_CELLS := $(shell sed -n 's/^name = "\(\(iso\|switched_cascode\)_[^"]*\)"/\1/p' design/cells.toml)

all: build checks signoff

# Create the virtual environment with the pinned packages
setup: $(STAMP)

$(STAMP): requirements.txt pyproject.toml
	@command -v $(PYTHON) >/dev/null || { echo "setup: $(PYTHON) not found; Python 3.11 is needed" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	$(PY) -m pip install --quiet --no-deps -e .
	touch $@

# Draw every GDS and write every schematic into build/
build: setup
	$(PY) -m garst.build --sizing design/cells.toml --out build

# Size the stage and its networks into the committed table, then take the cascode bench's drive from it
sizing: setup
	$(PY) -m garst.sizing --limits signoff/pa_stage.limits.toml --out design/pa_stage.toml --runs build/sizing
	$(PY) -m garst.bench.drive

# Run the own layout checks on what is built
checks: check-straps check-isolation

check-straps:
	$(PY) -m garst.checks.gate_straps $(STRAPPED_CELLS) --gds build/gds --schematics build/cells --out build/checks

check-isolation:
	$(PY) -m garst.checks.isolation $(ISOLATED_CELLS) --gds build/gds --schematics build/cells --out build/checks

# Refresh the committed schematics from the build
netlists: build
	cp build/cells/*.spice cells/

test: setup
	$(PY) -m pytest -q tests

signoff:
	signoff run signoff/pa_stage.toml

clean:
	rm -rf build
