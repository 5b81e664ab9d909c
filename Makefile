# Tahven lane

PYTHON ?= .venv/bin/python
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all build rtl channels layout extract layout-plot doc-eyes test test-python test-logic lane lane-short logic flow training-trace calibration-cases vreg crossed window model-plots lane-1g2 lane-0g6 signoff pending clean

all: build

# Build from source
build: rtl channels layout extract

rtl:
	@echo "make: compiling the logic"
	@mkdir -p build/rtl
	iverilog -g2012 -s tx_ctrl -o build/rtl/tx_ctrl.vvp rtl/*.sv

# Regenerate the channel ladders and check that the committed ones match
channels:
	@echo "make: generating the channel ladders"
	$(PYTHON) -m model.channel
	git diff --exit-code -- bench/channel_short.sp bench/channel_long.sp

# Draw every drawn block (the kit's PCells need KLayout's technology path)
PYTHON_EXE ?= python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := $(patsubst layout/%.py,%,$(wildcard layout/tx_*.py))

layout:
	@mkdir -p build/gds
	@for cell in $(DRAWN); do \
	  echo "make: drawing $$cell"; \
	  KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/$$cell.py build/gds/$$cell.gds || exit 1; \
	done

# Extract every drawn block and write each group of parallel equal devices
# as one device with a multiplier, the netlist that the lane simulates. The
# fingers and legs of a drawn block come out of the extraction one by one,
# and each costs the lane as much as a whole device.
extract: layout
	@mkdir -p build/extracted
	@for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) layout/merge_parallel.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

layout-plot: layout
	@for cell in $(DRAWN); do \
	  KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/plot.py build/gds/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; \
	done

# Tests
test: test-python test-logic

test-python:
	$(PYTHON) -m pytest tests

test-logic:
	bash tb/run_benches.sh

# Main job: the long-channel lane at one corner, with its eye plot
# Every target that simulates builds what its benches read first, so that
# a fresh clone runs it with nothing made before. Plots go under build/;
# only the documentation targets renew the committed ones in doc/plots/.
lane: build
	signoff sim signoff/tahven.toml lane_long --corner $(CORNER)
	@mkdir -p build/plots
	cp build/signoff/tahven.sim.lane_long/spec/lane_long/$(CORNER)/eye_long.png build/plots/eye_long_$(CORNER).png

lane-short: build
	signoff sim signoff/tahven.toml lane_short --corner $(CORNER)
	@mkdir -p build/plots
	cp build/signoff/tahven.sim.lane_short/spec/lane_short/$(CORNER)/eye_short.png build/plots/eye_short_$(CORNER).png

# Renew the committed eye plots of both channels at one corner
doc-eyes: lane lane-short
	cp build/plots/eye_long_$(CORNER).png build/plots/eye_short_$(CORNER).png doc/plots/

# Model bench at tt, with its statistical eye and bathtub of the long channel
model-plots: build
	signoff sim signoff/tahven.toml model --corner tt
	cp build/signoff/tahven.sim.model/spec/model/tt/stat_eye_long.png doc/plots/stat_eye_long_tt.png
	cp build/signoff/tahven.sim.model/spec/model/tt/bathtub_long.png doc/plots/bathtub_long_tt.png

# Logic bench around the model, and the training trace at tt
logic:
	$(PYTHON) bench/logic.py

# Logic through the stock OpenROAD flow, with its timing and DRC
flow:
	bash flow/run.sh build/flow

training-trace:
	$(PYTHON) -m model.calibration plot tests/cases/calibration_tt.json doc/plots/training_trace.png

# Regenerate the tt parameter set of the logic bench from block simulations
calibration-cases: build
	@mkdir -p build/logic
	@printf '%s\n' 'include = "signoff/tahven.limits.toml"' 'name = "calibration_cases"' '[library]' \
	  'cells = ["tx_vreg", "tx_zcal_rep", "tx_zcal_cmp"]' 'schematic = "spice/{cell}.sp"' \
	  '[spice]' 'init = ["set num_threads=1"]' '[[bench]]' 'name = "calibration_parameters"' \
	  'command = ".venv/bin/python -m model.calibration parameters 11,27 tests/cases/calibration_tt.json"' \
	  'cell = ["tx_vreg", "tx_zcal_rep", "tx_zcal_cmp"]' > build/logic/calibration_cases.toml
	signoff sim build/logic/calibration_cases.toml calibration_parameters --corner tt

# Regulator start-up and turn-on step at the three corners
vreg: build
	for corner in tt ss_hot ff_cold; do \
	  signoff sim signoff/tahven.toml vreg_start --corner $$corner && \
	  signoff sim signoff/tahven.toml vreg_step --corner $$corner || exit 1; \
	done

# Held codes at swing codes 0 and 31 with mismatch, outside CI
WINDOW_CORNERS ?= ss_hot,tt,ff_cold

window: build
	signoff sim bench/window.toml window --corner $(WINDOW_CORNERS) --samples 8

# Crossed corners outside CI: each block's bench once at every crossing, and the receiver's
# calibration on 8 samples at ss_cold
crossed: build
	signoff sim -j 1 --out build/crossed/sim crossed/tahven_crossed.toml leg drv_code drv cmp vreg_dc vreg vreg_start vreg_step mux41 ser
	signoff sim -j 1 --out build/crossed/rx crossed/rx_crossed.toml rx_zcal --samples 8

# The long-channel lane at 1.2 and 0.6 Gb/s at ss_hot, outside CI, 20 to 30 minutes each on one core
lane-1g2: build
	signoff sim -j 1 --out build/rates/lane_1g2 rates/rates.toml lane_long_1g2 --corner ss_hot

lane-0g6: build
	signoff sim -j 1 --out build/rates/lane_0g6 rates/rates.toml lane_long_0g6 --corner ss_hot

# Whole sign-off and the open items
signoff: build
	signoff run signoff/tahven.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
