PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
SIZING := $(BUILD)/sizing/sizing.json

# The working tree comes before the installed package, so a patched copy builds from its own sources.
export PYTHONPATH := $(CURDIR)

CELLS := cdac rdac

.PHONY: all setup lock sizing netlists layouts cdac rdac cdac-report rdac-report rdac-mismatch test signoff pending bench clean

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
	$(PY) blocks/rdac/netlist.py --sizing $(SIZING) --out blocks/rdac/rdac.spice
	$(PY) blocks/rdac/bench.py --sizing $(SIZING) --out blocks/rdac/settle.sp

layouts: sizing cdac rdac

# One cell from the sizing already made; planted faults rebuild through these.
cdac:
	$(PY) blocks/cdac/generate.py --sizing $(SIZING) --gds $(BUILD)/gds/cdac.gds

rdac:
	$(PY) blocks/rdac/generate.py --sizing $(SIZING) --gds $(BUILD)/gds/rdac.gds

# CHECKS
test: all
	$(PY) -m pytest -q
	$(MAKE) --no-print-directory signoff
	$(PY) blocks/cdac/report.py --out $(BUILD)/cdac.md > /dev/null
	$(PY) blocks/rdac/report.py --out $(BUILD)/rdac.md
	$(MAKE) --no-print-directory pending

# The reports after a sign-off run, committed as doc/cdac.md and doc/rdac.md
cdac-report:
	$(PY) blocks/cdac/report.py --out doc/cdac.md

rdac-report:
	$(PY) blocks/rdac/report.py --out doc/rdac.md

signoff:
	signoff run signoff/sar_core.toml

# Outside CI: the rdac settling bench with 20 mismatch samples at ss, 1.62 V, -40 C
rdac-mismatch: all
	signoff sim signoff/sar_core.toml rdac_settle --corner slow_hot --at temp=-40 --samples 20

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

bench: all
	$(PY) scripts/bench_cdac.py

clean:
	rm -rf $(BUILD)
