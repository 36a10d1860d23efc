PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIG := signoff/tinsel_iq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := demod switch_dc lo_phase tia_loop gm_loop powerup

.PHONY: deps typ corners mc noise pytest test lock clean core-gds core-netlist core-pex loop-step rf-pins supply

deps:
	$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

typ: deps core-netlist
	$(SIGNOFF) sim $(CONFIG) demod --corner tt --at flo=2.4e9

corners: deps core-netlist
	for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench || exit 1; done

mc: deps core-netlist
	for bench in switch_dc lo_phase; do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 30 || exit 1; done

# the model's noise estimate from .noise block runs, with the op-amp factor of a transistor run
LO ?= 2.4e9
IF ?= 5e6
CORNER ?= tt
noise: deps core-netlist
	$(PYTHON) -m tinsel_iq.model --lo $(LO) --if $(IF) --corner $(CORNER) --transistor

# benches with no row, at tt, for the datasheet
loop-step: deps core-netlist
	$(SIGNOFF) sim $(CONFIG) tia_step --corner tt --at flo=2.4e9 --samples 0 --out build/signoff/tia_step
	$(SIGNOFF) sim $(CONFIG) tia_loop --corner tt --samples 0 --out build/signoff/tia_loop

rf-pins: deps core-netlist
	$(SIGNOFF) sim $(CONFIG) rf_pins --corner tt --at flo=0.9e9,2.4e9 --samples 0 --out build/signoff/rf_pins

supply: deps core-netlist
	$(SIGNOFF) sim $(CONFIG) supply --corner tt --at flo=2.4e9 --samples 0 --out build/signoff/supply

pytest: deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

test: pytest core-netlist
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	@echo "signoff/pending, the figures not met yet:"
	@cat signoff/pending

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build

core-gds:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/core.py build/gds/core.gds

# the locked rows simulate this merged extraction of the drawn core
core-netlist: core-gds
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice build/extracted/core_merged.spice

core-pex: core-netlist
	$(SIGNOFF) sim signoff/core.toml core --corner tt -j 1
	$(SIGNOFF) sim signoff/tinsel_iq.toml demod --corner tt --at flo=2.4e9 -j 1
