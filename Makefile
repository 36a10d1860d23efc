PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIG := signoff/tinsel_iq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := demod switch_dc lo_phase tia_loop gm_loop powerup
JOBS ?= 3
RUNS := build/signoff
FLOS := 0.7e9,0.9e9,1.2e9,1.5e9,1.8e9,2.1e9,2.4e9,2.5e9

# datasheet runs, each kept in its own folder with the command that made it
SHEET_FLO = $(SIGNOFF) sim $(CONFIG) demod --corner tt --at flo=$(FLOS) --samples 0 -j $(JOBS) --out $(RUNS)/sheet_flo
SHEET_IF = $(SIGNOFF) sim $(CONFIG) if_sweep --corner tt --at flo=2.4e9 --samples 0 -j 1 --out $(RUNS)/sheet_if
SHEET_LOOP = $(SIGNOFF) sim $(CONFIG) tia_loop --corner tt --samples 0 -j 1 --out $(RUNS)/sheet_tia_loop
SHEET_LO_PHASE = $(SIGNOFF) sim $(CONFIG) lo_phase --corner tt --at flo=2.4e9 --samples 30 -j $(JOBS) --out $(RUNS)/sheet_lo_phase
SHEET_MODE = $(SIGNOFF) sim signoff/crossings.toml mode_change --corner ss_cold_hv --at flo=2.4e9 --samples 0 -j 1 --out $(RUNS)/sheet_mode
SHEET_NOISE = $(PYTHON) -m tinsel_iq.model --lo 2.4e9 --if 5e6 --spectrum $(RUNS)/sheet_noise/spectrum.csv

.PHONY: deps typ corners mc noise pytest test release lock clean core-gds core-netlist core-pex loop-step rf-pins supply
.PHONY: lo-band lo-budget lo-duty div4-low mode-cosim
.PHONY: logic flow cosim
.PHONY: plots draw sheet-flo sheet-if sheet-loop sheet-lo-phase sheet-noise sheet-mode

deps:
	$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || \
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

# lo_phase over 30 samples at both band edges, and the gate fundamental at the lowest LO of the
# divide-by-four path, recorded outside CI; a missed lo_phase row still lets the low-LO runs go
# on, and the target then exits with its status
lo-band: deps core-netlist
	status=0; \
	$(SIGNOFF) sim $(CONFIG) lo_phase --corner tt --at flo=0.7e9,2.5e9 --samples 30 -j $(JOBS) --out $(RUNS)/lo_band || status=$$?; \
	for corner in tt ss_cold; do \
		$(SIGNOFF) sim $(CONFIG) lo_phase --corner $$corner --at flo=0.35e9 --samples 0 -j 1 --out $(RUNS)/lo_low_$$corner || exit 1; \
	done; \
	exit $$status

# the divide-by-two mode's LO phase at tt and 2.4 GHz LO with a 2flo input of 49 % duty, beside
# the divide-by-four row's 45 %: a copy of the nominal deck with the input duty changed
lo-duty: deps core-netlist
	$(SIGNOFF) sim $(CONFIG) lo_phase --corner tt --at flo=2.4e9 --samples 0 -j 1 --out $(RUNS)/lo_duty
	cd $(RUNS)/lo_duty/spec/lo_phase/tt_flo_2400000000.0 && cp ../../../spice/.spiceinit . && \
		sed 's/^\.param duty=0\.5$$/.param duty=0.49/' run.sp > run_duty49.sp && \
		grep -q '^\.param duty=0\.49$$' run_duty49.sp && ngspice -b run_duty49.sp > run_duty49.log && \
		grep -E '^(phase_err_deg|duty_pct) ' run_duty49.log

# the mode change with d_cosim inside the whole-circuit transient, beside the replayed run of CI
mode-cosim: deps core-netlist build/cosim/control_cosim.inc
	$(SIGNOFF) sim signoff/crossings.toml mode_change_cosim --corner ss_cold_hv --at flo=2.4e9 --samples 0 -j 1 --out $(RUNS)/mode_cosim

# divide-by-four gain at 0.45 GHz LO at the corners that CI leaves out
div4-low: deps core-netlist
	for corner in ss_cold ff_hot; do \
		$(SIGNOFF) sim $(CONFIG) demod_div4 --corner $$corner --at flo=0.45e9 --samples 0 -j 1 --out $(RUNS)/div4_low_$$corner || exit 1; \
	done

# per-stage sigma of the LO phase from one-device perturbation runs at tt and 2.4 GHz LO
lo-budget: deps core-netlist
	$(SIGNOFF) sim $(CONFIG) lo_phase --corner tt --at flo=2.4e9 --samples 0 -j 1 --out $(RUNS)/lo_budget
	$(PYTHON) -m tinsel_iq.lo_budget $(RUNS)/lo_budget -j $(JOBS)

# the control block: its testbench on RTL and gates, its OpenROAD flow, and its d_cosim deck
logic: deps
	$(PYTHON) -m tinsel_iq.logic_bench build/logic

flow:
	flow/run_flow.sh build/flow

cosim: build/cosim/control_cosim.inc
	cd bench && ngspice -b control_cosim.sp

# the mode-change bench includes the control block's synthesized netlist from here
build/cosim/control_cosim.inc: rtl/control.sv tinsel_iq/cosim.py tinsel_iq/logic.py
	$(PYTHON) -m tinsel_iq.cosim build/cosim

pytest: deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

test: pytest core-netlist build/cosim/control_cosim.inc
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	@echo "signoff/pending, the figures not met yet:"
	@cat signoff/pending

# the release bars on every configuration; a configuration that fails does not stop the others
release: pytest core-netlist build/cosim/control_cosim.inc
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config --release || status=1; done; \
		echo "signoff/pending, the figures not met yet:"; cat signoff/pending; exit $$status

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

# datasheet curves into doc/curves, from the runs below
plots: sheet-flo sheet-if sheet-loop sheet-lo-phase sheet-noise sheet-mode
	$(PYTHON) -m tinsel_iq.plots

# the same from the runs already in build/signoff
draw: deps
	$(PYTHON) -m tinsel_iq.plots

sheet-flo: deps core-netlist
	$(SHEET_FLO)
	echo '$(SHEET_FLO)' > $(RUNS)/sheet_flo/command

# one 1.05 us transient, about 15 minutes on one core
sheet-if: deps core-netlist
	$(SHEET_IF)
	echo '$(SHEET_IF)' > $(RUNS)/sheet_if/command

sheet-loop: deps core-netlist
	$(SHEET_LOOP)
	echo '$(SHEET_LOOP)' > $(RUNS)/sheet_tia_loop/command

# The lo_phase row is not met (signoff/pending), so signoff exits 1 here. Its status is
# not taken as a failure: the plot fails instead if a sample run or the row's figures are missing.
sheet-lo-phase: deps core-netlist
	$(SHEET_LO_PHASE) || echo "lo_phase: the row is not met, see signoff/pending"
	echo '$(SHEET_LO_PHASE)' > $(RUNS)/sheet_lo_phase/command

sheet-mode: deps core-netlist build/cosim/control_cosim.inc
	$(SHEET_MODE)
	echo '$(SHEET_MODE)' > $(RUNS)/sheet_mode/command

sheet-noise: deps core-netlist
	rm -rf $(RUNS)/sheet_noise
	mkdir -p $(RUNS)/sheet_noise
	$(SHEET_NOISE)
	echo '$(SHEET_NOISE)' > $(RUNS)/sheet_noise/command
