PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
SIZING := $(BUILD)/sizing/sizing.json

# The working tree comes before the installed package, so a patched copy builds from its own sources.
export PYTHONPATH := $(CURDIR)

CELLS := cdac

.PHONY: all setup lock sizing netlists layouts cdac cdac-report test signoff pending bench clean

all: setup sizing netlists layouts

# SETUP
setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# DESIGN
sizing: setup
	$(PY) -m domino.sizing --json $(SIZING) --report doc/sizing.md

netlists: sizing
	$(PY) blocks/cdac/netlist.py --sizing $(SIZING) --out blocks/cdac/cdac.spice

layouts: sizing cdac

# One cell from the sizing already made; planted faults rebuild through these.
cdac:
	$(PY) blocks/cdac/generate.py --sizing $(SIZING) --gds $(BUILD)/gds/cdac.gds

# CHECKS
test: all
	$(PY) -m pytest -q
	$(MAKE) --no-print-directory signoff
	$(PY) blocks/cdac/report.py --out $(BUILD)/cdac.md > /dev/null
	$(MAKE) --no-print-directory pending

# The extraction report after a sign-off run, committed as doc/cdac.md
cdac-report:
	$(PY) blocks/cdac/report.py --out doc/cdac.md

signoff:
	signoff run signoff/sar_core.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

bench: all
	$(PY) scripts/bench_cdac.py

clean:
	rm -rf $(BUILD)
