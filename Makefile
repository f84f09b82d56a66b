SHELL := /bin/bash
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/vieko.toml
JOBS ?= $(shell nproc)

VIN ?= 2.4
LOAD ?= 3m

RTL := rtl/vieko_ctrl.sv rtl/vieko_cosim.sv
COSIM := build/rtl/vieko_cosim.vvp
NETLIST := build/rtl/vieko_ctrl_netlist.v

.PHONY: all venv rtl plant test typ signoff clean

all: rtl

# PYTHON ENVIRONMENT
# The benches' posts run python3, so the venv's bin goes first on PATH for every recipe below.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check numpy pytest matplotlib
	touch $@

# LOGIC
# The synthesised netlist feeds the logic power estimate of every bench's post
rtl: $(COSIM) $(NETLIST)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

$(NETLIST): rtl/vieko_ctrl.sv vieko/logic_power.py | venv
	$(PYTHON) -m vieko.logic_power $@

# Gains on the real-number plant
plant: rtl
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_plant.vvp rtl/vieko_ctrl.sv model/vieko_plant.sv model/tb_plant.sv
	vvp -n build/rtl/tb_plant.vvp

# TESTS
test: rtl venv
	$(PYTHON) -m pytest -q tests

# WHOLE CONVERTER AT TYPICAL
# LOAD takes SPICE suffixes (3m is 3 mA)
typ: rtl venv
	$(SIGNOFF) sim $(CONFIG) typ --corner tt --at vin=$(VIN) \
	  --at iload=$$($(PYTHON) -c "import sys; from vieko.units import spice_number; print(spice_number(sys.argv[1]))" $(LOAD)) \
	  --out build/typ
	$(PYTHON) -m vieko.plot $$(ls -d build/typ/spec/typ/*/ | head -1)wave.txt build/typ/typ.png

# SIGN-OFF
signoff: rtl venv
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
