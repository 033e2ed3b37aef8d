PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/dolf.toml
DRAWN := dolf_opamp dolf_cmfb dolf_resistors
RESPONSE_LOG := build/signoff/dolf.sim.function/spec/function/tt/command.log

.PHONY: setup test typical plots layout clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

typical:
	signoff sim $(CONFIG) function --corner tt
	@cat $(RESPONSE_LOG)

plots:
	signoff sim $(CONFIG) peaking --corner tt
	$(PYTHON) doc/plots.py build/signoff/dolf.sim.peaking/spec/peaking/tt doc

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/devices.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/$*.py $@

clean:
	rm -rf build
