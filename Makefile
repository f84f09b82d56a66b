SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/vieko.toml
JOBS ?= $(shell nproc)

VIN ?= 2.4
LOAD ?= 3m

RTL := rtl/vieko_ctrl.sv rtl/vieko_cosim.sv
COSIM := build/rtl/vieko_cosim.vvp

.PHONY: all rtl plant test typ signoff clean

all: rtl

# LOGIC
rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# Gains on the real-number plant
plant: rtl
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_plant.vvp rtl/vieko_ctrl.sv model/vieko_plant.sv model/tb_plant.sv
	vvp -n build/rtl/tb_plant.vvp

# TESTS
test: rtl
	$(PYTHON) -m pytest -q tests

# WHOLE CONVERTER AT TYPICAL
# LOAD takes SPICE suffixes (3m is 3 mA)
typ: rtl
	$(SIGNOFF) sim $(CONFIG) typ --corner tt --at vin=$(VIN) \
	  --at iload=$$($(PYTHON) -c "import sys; from vieko.units import spice_number; print(spice_number(sys.argv[1]))" $(LOAD)) \
	  --out build/typ
	$(PYTHON) -m vieko.plot $$(ls -d build/typ/spec/typ/*/ | head -1)wave.txt build/typ/typ.png

# SIGN-OFF
signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
