PYTHON ?= python3
VENV := build/venv
TOOLS := ngspice iverilog vvp signoff patch
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)/python

.PHONY: all setup tools sim test pytest signoff logic clean

all: test

tools:
	@for tool in $(TOOLS) $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; \
	done

$(VENV)/ready: python/requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r python/requirements.txt
	touch $@

build/ctrl.vvp: rtl/ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/ctrl.sv

setup: tools $(VENV)/ready build/ctrl.vvp

sim: setup
	signoff sim signoff/taimag.toml modulator --corner tt
	signoff sim signoff/taimag.toml modulator --corner tt --at polarity=-1
	@grep -h '^mean' build/signoff/taimag.sim.modulator/spec/modulator/tt*/run.log

pytest: setup
	$(VENV)/bin/python -m pytest -q tests

logic: setup
	iverilog -g2012 -o build/ctrl_tb.vvp rtl/ctrl.sv tb/ctrl_tb.sv
	vvp -n build/ctrl_tb.vvp

signoff: setup
	signoff run signoff/taimag.toml

test: pytest signoff

clean:
	rm -rf build
