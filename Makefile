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

# The drawn sensor core; klayout.db with the kit's PCells runs in the EDA Python, which has the
# klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
CORE := sense_mux ring
GDS := $(CORE:%=build/gds/%.gds)

.PHONY: all venv rtl test typ signoff layout pex corners corners_table mc crossings starts losses tolerance tolerance_spread cpu datasheet logic flow model clean

all: rtl layout

# PYTHON ENVIRONMENT
# The benches' posts run python3, so the venv's bin goes first on PATH for every recipe below.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check numpy pytest matplotlib klayout cocotb==2.1.0
	touch $@

# LOGIC
# The synthesised netlist feeds the logic power estimate of every bench's post
rtl: $(COSIM) $(NETLIST)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

$(NETLIST): rtl/vieko_ctrl.sv vieko/logic_power.py | venv
	$(PYTHON) -m vieko.logic_power $@

# LOGIC BENCH AND FLOW
# The cocotb bench and the Icarus reset test run around the model fitted at tt, which signoff
# gives its netlist; the flow then takes that bench's regulation run as the logic's activity.
LOGIC_VCD ?= build/logic/spec/logic/tt/regulation.vcd

logic: rtl venv $(GDS)
	$(SIGNOFF) sim $(CONFIG) logic --corner tt --out build/logic
	$(MAKE) flow LOGIC_VCD=$(LOGIC_VCD)

# OpenROAD on the logic into build/flow; LOGIC_VCD, a regulation run's activity, adds the power figures
flow: rtl venv
	flow/run.sh build/flow $(if $(LOGIC_VCD),--vcd $(LOGIC_VCD))

# FITTED MODEL
# The model bench fits the blocks and compares the model's regulation with the transistors' at five
# corners (fast_hot is the leakage corner, recorded and not judged), and the transistor start-up at tt
# is the reference for the model's. The model then runs every records case on each corner's fit.
# The bench runs take about 25 minutes, so they are made again only when their inputs change. The
# stamp holds their commit and lies beside build/model, because signoff will not write into a
# folder that holds files of others. A failed bench run still writes it and goes into the page.
MODEL_CORNERS := tt slow slow_cold fast fast_hot
MODEL_JOBS ?= 2
MODEL_RECORD_JOBS ?= 3
MODEL_STAMP := build/model.made_at
MODEL_INPUTS := $(RTL) $(GDS) $(CONFIG) signoff/vieko.limits.toml $(wildcard circuits/*.sp) \
  benches/regulation.sp benches/startup.sp benches/startup.inc benches/converter.inc benches/logic.inc \
  model/vieko_model.sv model/tb_scenario.sv $(wildcard model/fit_*.sp) vieko/fit.py vieko/model_bench.py \
  vieko/model_records.py vieko/post.py vieko/measure.py

MODEL_RECORDS := $(MODEL_CORNERS:%=build/model_records/%/records.json)

model: $(MODEL_RECORDS) venv
	$(PYTHON) -m vieko.model_records page --bench build/model --startup build/model/startup \
	  --records build/model_records --made-at "$$(cat $(MODEL_STAMP))" --command "make model" \
	  --page doc/model.md --sweep-png doc/load_sweep.png --ring-png doc/ring_f.png --ramp-png doc/ramp.png

# A corner whose fit failed writes no records, so the page lists it and the next make tries it again
build/model_records/%/records.json: $(MODEL_STAMP) $(RTL) model/vieko_model.sv model/tb_scenario.sv \
  vieko/model_records.py vieko/measure.py | venv
	$(PYTHON) -m vieko.model_records run --params build/model/spec/model/$*_iload_0.003_vin_2.4/fit/params.txt \
	  --out $(dir $@) --jobs $(MODEL_RECORD_JOBS) || true

$(MODEL_STAMP): $(MODEL_INPUTS) | rtl venv
	$(SIGNOFF) sim $(CONFIG) model --corner $$(echo $(MODEL_CORNERS) | tr ' ' ,) --at vin=2.4 --at iload=0.003 \
	  -j $(MODEL_JOBS) --out build/model || true
	$(SIGNOFF) sim $(CONFIG) startup --corner tt --at vin=2.0 --at iload=0.004 --out build/model/startup || true
	{ git rev-parse --short HEAD | tr -d '\n'; \
	  if [ -n "$$(git status --porcelain -- $(filter-out build/%,$(MODEL_INPUTS)))" ]; then echo " with local changes"; else echo; fi; } > $@

# SENSOR CORE LAYOUT

layout: $(GDS)
	for cell in $(CORE); do layout/drc.sh $$cell || exit 1; done
	for cell in $(CORE); do $(KLAYOUT_PYTHON) layout/kit_rules.py build/gds/$$cell.gds $$cell || exit 1; done
	for cell in $(CORE); do $(KLAYOUT_PYTHON) layout/png.py $$cell || exit 1; done

build/gds/%.gds: layout/%.py layout/kit.py
	mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) $<

# Capacitance-only extraction of both cells, then the typical run on them
pex: rtl venv $(GDS)
	$(SIGNOFF) extract signoff/sensor_core.toml $(CORE)
	$(SIGNOFF) sim $(CONFIG) typ --corner tt --at vin=2.4 --at iload=0.003 --out build/pex

# TESTS
test: rtl venv
	$(PYTHON) -m pytest -q tests

# WHOLE CONVERTER AT TYPICAL
# LOAD takes SPICE suffixes (3m is 3 mA)
typ: rtl venv $(GDS)
	$(SIGNOFF) sim $(CONFIG) typ --corner tt --at vin=$(VIN) \
	  --at iload=$$($(PYTHON) -c "import sys; from vieko.units import spice_number; print(spice_number(sys.argv[1]))" $(LOAD)) \
	  --out build/typ
	$(PYTHON) -m vieko.plot $$(ls -d build/typ/spec/typ/*/ | head -1)wave.txt build/typ/typ.png

# SIGN-OFF
signoff: rtl venv layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/sensor_core.toml

# RECORDED SWEEPS
# Each writes its table into doc/ with the commit that made it; failures stay in the table.
# make corners completes the points of the last sign-off run (four corners, both VIN ends for
# the converter's benches) with fast_hot at both VIN ends, the power-up at VIN 2.0 V, and the
# line steps at every corner and both loads, then tables them all.
SIGNOFF_RUN ?= build/signoff/vieko
corners: rtl venv $(GDS)
	test -f $(SIGNOFF_RUN)/report.json || { echo "corners: no sign-off run in $(SIGNOFF_RUN); make signoff first" >&2; exit 1; }
	$(SIGNOFF) sim $(CONFIG) regulation startup loadstep --corner fast_hot --at vin=2.0,3.0 \
	  -j $(JOBS) --out build/corners/fast_hot || true
	$(SIGNOFF) sim $(CONFIG) powerup --corner tt,slow,slow_cold,fast,fast_hot --at vin=2.0 \
	  -j $(JOBS) --out build/corners/powerup || true
	$(SIGNOFF) sim $(CONFIG) linestep --corner tt,slow,slow_cold,fast,fast_hot --at iload=0.0005,0.004 \
	  --at vin_dir=-1,1 -j $(JOBS) --out build/corners/linestep || true
	$(MAKE) corners_table

# CORNER_RERUNS names further run folders whose points stand in for the same points before them;
# CORNER_COMMITS names the commits of the runs where they are not the checkout's
corners_table: venv
	$(PYTHON) -m vieko.records corners $(SIGNOFF_RUN) build/corners/fast_hot build/corners/powerup \
	  build/corners/linestep $(CORNER_RERUNS) --bench regulation --bench startup --bench loadstep \
	  --bench powerup --bench linestep --command "signoff run and make corners" \
	  $(if $(CORNER_COMMITS),--made-at "$(CORNER_COMMITS)") > doc/corners.md

mc: rtl venv $(GDS)
	$(SIGNOFF) sim signoff/sensor_core.toml sensor --corner tt,slow,fast --samples 30 -j $(JOBS) \
	  --out build/mc || true
	$(PYTHON) -m vieko.records mc build/mc --command "make mc" > build/mc/mismatch.md
	$(PYTHON) -m vieko.records splice doc/sensor.md build/mc/mismatch.md

losses: rtl venv $(GDS)
	$(SIGNOFF) sim $(CONFIG) losses --corner tt,fast_hot --at vin=2.0 -j $(JOBS) --out build/losses
	$(PYTHON) -m vieko.records corners build/losses --bench losses --command "make losses" \
	  --title "Losses by block" > doc/losses.md
	$(PYTHON) -m vieko.curves losses build/losses doc/losses.png

# INTEGRATION TOLERANCE
# The open-loop pieces at trtol 1, 3 and 7 against the reference, then the page; make
# tolerance_spread first adds the closed-loop spread of the regulation deck's copies to it.
TOLERANCE_SPREAD := build/tolerance_spread
tolerance: rtl venv $(GDS)
	git rev-parse --short HEAD > build/tolerance.made_at
	$(SIGNOFF) sim $(CONFIG) tolerance --corner tt,fast -j 2 --out build/tolerance
	$(PYTHON) -m vieko.tolerance page build/tolerance --command "make tolerance" --made-at "$$(cat build/tolerance.made_at)" \
	  $(if $(wildcard $(TOLERANCE_SPREAD).made_at),--spread $(TOLERANCE_SPREAD)/runs \
	  --spread-made-at "$$(cat $(TOLERANCE_SPREAD).made_at)") > doc/tolerance.md

tolerance_spread: rtl venv $(GDS)
	$(PYTHON) -m vieko.tolerance spread $(TOLERANCE_SPREAD) > $(TOLERANCE_SPREAD).benches
	git rev-parse --short HEAD > $(TOLERANCE_SPREAD).made_at
	$(SIGNOFF) sim $(TOLERANCE_SPREAD)/spread.toml $$(cat $(TOLERANCE_SPREAD).benches) --corner tt \
	  --at vin=2.0 --at iload=0.004 -j $(JOBS) --out $(TOLERANCE_SPREAD)/runs || true

# CPU BY BENCH
# Every run's CPU in the last sign-off of both configurations; SIGNOFF_MADE_AT names its commit
# where not the checkout's
cpu: venv
	$(PYTHON) -m vieko.records cpu $(SIGNOFF_RUN) $(SIGNOFF_CORE_RUN) --command "signoff run" \
	  $(if $(SIGNOFF_MADE_AT),--made-at $(SIGNOFF_MADE_AT)) > doc/cpu.md.new
	mv doc/cpu.md.new doc/cpu.md

# DATASHEET
# A sign-off run, where there is one, first refreshes the committed records of its values and
# its start-up and load-step curves; SIGNOFF_MADE_AT names its commit where not the checkout's.
SIGNOFF_CORE_RUN ?= build/signoff/sensor_core
RECORDS := doc/records
datasheet: venv
	mkdir -p $(RECORDS)
	if [ -f $(SIGNOFF_RUN)/report.json ]; then \
	  $(PYTHON) -m vieko.datasheet record $(SIGNOFF_RUN) $(if $(SIGNOFF_MADE_AT),--made-at $(SIGNOFF_MADE_AT)) \
	    > $(RECORDS)/signoff_vieko.csv.new && mv $(RECORDS)/signoff_vieko.csv.new $(RECORDS)/signoff_vieko.csv && \
	  $(PYTHON) -m vieko.plot $(SIGNOFF_RUN)/spec/startup/tt_iload_0.004_vin_2.0/wave.txt doc/startup.png && \
	  $(PYTHON) -m vieko.plot $(SIGNOFF_RUN)/spec/loadstep/tt_vin_2.0/wave.txt doc/loadstep.png || exit 1; \
	fi
	if [ -f $(SIGNOFF_CORE_RUN)/report.json ]; then \
	  $(PYTHON) -m vieko.datasheet record $(SIGNOFF_CORE_RUN) $(if $(SIGNOFF_MADE_AT),--made-at $(SIGNOFF_MADE_AT)) \
	    > $(RECORDS)/signoff_sensor_core.csv.new && \
	  mv $(RECORDS)/signoff_sensor_core.csv.new $(RECORDS)/signoff_sensor_core.csv || exit 1; \
	fi
	$(PYTHON) -m vieko.datasheet page $(RECORDS)/signoff_vieko.csv $(RECORDS)/signoff_sensor_core.csv \
	  --limits signoff/vieko.limits.toml --limits signoff/vieko.toml --limits signoff/sensor_core.toml \
	  --pending signoff/pending > doc/datasheet.md.new
	mv doc/datasheet.md.new doc/datasheet.md

crossings: rtl venv $(GDS)
	$(SIGNOFF) sim benches/crossings.toml sensor regulation startup -j $(JOBS) --out build/crossings || true
	$(PYTHON) -m vieko.records corners build/crossings --bench sensor --bench regulation --bench startup \
	  --command "make crossings" --title "Crossings" > doc/crossings.md

# Every process at both VDD ends and three temperatures, from VOUT 0 V and 0.8 V at both VIN ends:
# the operating point and the first 0.4 us after EN
starts: rtl venv $(GDS)
	$(SIGNOFF) sim benches/starts.toml start -j $(JOBS) --out build/starts || true
	$(PYTHON) -m vieko.records starts build/starts --command "make starts" > doc/starts.md

clean:
	rm -rf build
