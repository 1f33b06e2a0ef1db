PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
SIZING := $(BUILD)/sizing/sizing.json

# The working tree comes before the installed package, so a patched copy builds from its own sources.
export PYTHONPATH := $(CURDIR)

CELLS := cdac rdac sar_analog comparator

.PHONY: all setup lock sizing netlists layouts cdac-netlist rdac-netlist sar_analog-netlist comparator-netlist cdac rdac sar_analog comparator cdac-report rdac-report sar_analog-report comparator-report comparator-noise rdac-mismatch long crossings test signoff pending bench clean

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

netlists: sizing cdac-netlist rdac-netlist sar_analog-netlist comparator-netlist
	$(PY) blocks/rdac/bench.py --sizing $(SIZING) --out blocks/rdac/settle.sp

# One schematic from the sizing already made; planted faults rebuild through these.
cdac-netlist:
	$(PY) blocks/cdac/netlist.py --sizing $(SIZING) --out blocks/cdac/cdac.spice

rdac-netlist:
	$(PY) blocks/rdac/netlist.py --sizing $(SIZING) --out blocks/rdac/rdac.spice

sar_analog-netlist:
	$(PY) blocks/sar_analog/netlist.py --sizing $(SIZING) --out blocks/sar_analog/sar_analog.spice

# The xschem schematic and symbol are written from the sizing, then netlisted by xschem.
comparator-netlist:
	$(PY) blocks/comparator/schematic.py --sizing $(SIZING)

layouts: sizing cdac rdac sar_analog comparator

# One cell from the sizing already made; planted faults rebuild through these.
cdac:
	$(PY) blocks/cdac/generate.py --sizing $(SIZING) --gds $(BUILD)/gds/cdac.gds

rdac:
	$(PY) blocks/rdac/generate.py --sizing $(SIZING) --gds $(BUILD)/gds/rdac.gds

comparator:
	$(PY) blocks/comparator/generate.py --sizing $(SIZING) --gds $(BUILD)/gds/comparator.gds

# The cdac and rdac layouts are placed as they are, so make those first.
sar_analog:
	$(PY) blocks/sar_analog/generate.py --sizing $(SIZING) --cdac $(BUILD)/gds/cdac.gds \
		--rdac $(BUILD)/gds/rdac.gds --gds $(BUILD)/gds/sar_analog.gds

# CHECKS
test: all
	$(PY) -m pytest -q
	$(MAKE) --no-print-directory signoff
	$(PY) blocks/cdac/report.py --out $(BUILD)/cdac.md > /dev/null
	$(PY) blocks/rdac/report.py --out $(BUILD)/rdac.md
	$(PY) blocks/sar_analog/report.py --out $(BUILD)/sar_analog.md
	$(PY) blocks/comparator/report.py --out $(BUILD)/comparator.md
	$(MAKE) --no-print-directory pending

# The reports after a sign-off run, committed as doc/cdac.md and doc/rdac.md
cdac-report:
	$(PY) blocks/cdac/report.py --out doc/cdac.md

rdac-report:
	$(PY) blocks/rdac/report.py --out doc/rdac.md

# After `make long` and `make crossings`, so that their runs are in the report
sar_analog-report:
	$(PY) blocks/sar_analog/report.py --long $(BUILD)/long/linearity \
		--crossings $(BUILD)/signoff/crossings.sim.linearity --out doc/sar_analog.md

signoff:
	signoff run signoff/sar_core.toml

# Outside CI: the comparator's noise by transient noise at tt 1.8 V 27 C, ff 1.8 V 125 C and ss 1.62 V -40 C
comparator-noise:
	$(PY) blocks/comparator/noise.py --sizing $(SIZING) --netlist blocks/comparator/comparator.spice \
		--out $(BUILD)/comparator_noise/noise.json

# After a sign-off run, `make comparator-noise` and `make crossings`
comparator-report:
	$(PY) blocks/comparator/report.py --noise $(BUILD)/comparator_noise/noise.json --crossings $(BUILD)/signoff \
		--out doc/comparator.md

# Outside CI: the rdac settling bench with 20 mismatch samples at ss, 1.62 V, -40 C
rdac-mismatch: all
	signoff sim signoff/sar_core.toml rdac_settle --corner slow_hot --at temp=-40 --samples 20

# Outside CI: the linearity bench with 200 mismatch samples at tt, after a build of every cell
long: all
	rm -rf $(BUILD)/long && mkdir -p $(BUILD)/long
	signoff sim signoff/sar_core.toml linearity --samples 200 > $(BUILD)/long/linearity.txt; \
		status=$$?; cat $(BUILD)/long/linearity.txt; exit $$status
	cp -r $(BUILD)/signoff/sar_core.sim.linearity $(BUILD)/long/linearity

# Outside CI: the shortest bench of each block at the corners that the specification's three leave out
crossings: all
	signoff sim signoff/crossings.toml linearity
	for bench in comparator comp_offset comp_ripple; do signoff sim signoff/crossings.toml $$bench || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

bench: all
	$(PY) scripts/bench_cdac.py

clean:
	rm -rf $(BUILD)
