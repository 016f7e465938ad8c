PYTHON ?= python3
VENV := build/venv
TOOLS := ngspice iverilog vvp signoff patch klayout openroad yosys
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)/python
export FLOW_HOME ?= /opt/orfs/flow
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all setup tools sim test pytest signoff logic layout crossings mismatch stops clean

all: test

tools:
	@for tool in $(TOOLS) $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "error: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }

$(VENV)/ready: python/requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r python/requirements.txt
	touch $@

RTL := rtl/digital.sv rtl/chop_divider.sv rtl/ctrl.sv

build/digital.vvp: tb/digital_cosim.sv $(RTL)
	@mkdir -p build
	iverilog -g2012 -s digital_cosim -o $@ tb/digital_cosim.sv $(RTL)

setup: tools $(VENV)/ready build/digital.vvp

# both polarities from the rows' at; print the means even where a row misses
sim: setup
	@signoff sim signoff/taimag.toml modulator --corner tt -j 2; status=$$?; \
	  grep -H -E '^(mean|err_pct|model_mean|agree_pct) ' build/signoff/taimag.sim.modulator/spec/modulator/tt_*/command.log || status=1; \
	  exit $$status

pytest: setup
	$(VENV)/bin/python -m pytest -q tests

logic: setup
	sh tb/logic_bench.sh > build/logic_bench.log
	@cat build/logic_bench.log
	@grep -qx 'failures = 0' build/logic_bench.log && grep -qx 'unknown_outputs = 0' build/logic_bench.log

build/layout/cfia_core.gds: layout/cfia_core.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/cfia_core.py

# simulate the drawn core with its parallel fingers merged, which is exact and cuts device loads
build/layout/cfia_core.spice: build/layout/cfia_core.gds python/taimag/extraction.py
	signoff extract signoff/cfia_core.toml cfia_core
	$(PYTHON) -m taimag.extraction build/extracted/cfia_core.spice $@

layout: build/layout/cfia_core.spice

doc/cfia_core.png: build/layout/cfia_core.gds layout/plot.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/plot.py

signoff: setup layout
	signoff run signoff/cfia_core.toml
	signoff run signoff/taimag.toml

test: pytest signoff

clean:
	rm -rf build

CROSSINGS := ss_high_supply_cold ff_low_supply_hot tt_passives_high tt_passives_low
CROSSING_BENCHES := startup cfia_loop ota1_loop ota2_loop clkgen testmux ota_settling

crossings: setup layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  signoff sim sweeps/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	    > build/crossings/$$bench.$$corner.log 2>&1; \
	  grep '^row' build/crossings/$$bench.$$corner.log || echo "$$bench $$corner: no row printed"; \
	done; done

MISMATCH_CORNERS := slow_cold slow_hot
MISMATCH_POLARITIES ?= 1,-1
MISMATCH_JOBS ?= 8

mismatch: setup layout
	@mkdir -p build/mismatch
	@for corner in $(MISMATCH_CORNERS); do \
	  signoff sim signoff/taimag.toml modulator --corner $$corner --samples 8 --at polarity=$(MISMATCH_POLARITIES) -j $(MISMATCH_JOBS) \
	    --out build/mismatch/$$corner > build/mismatch/$$corner.log 2>&1; \
	  grep '^row' build/mismatch/$$corner.log || echo "modulator $$corner: no row printed"; \
	done

STOP_STEP ?= 0.5n

# rerun each run that stopped in the last sign-off run, with another maximum step
stops: setup layout
	$(PYTHON) -m taimag.stops build/signoff/taimag/spec $(STOP_STEP) build/stops
