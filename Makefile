# Tahven lane

PYTHON ?= .venv/bin/python
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all build rtl channels test test-python test-logic lane signoff pending clean

all: build

# Build from source
build: rtl channels

rtl:
	@echo "make: compiling the logic"
	@mkdir -p build/rtl
	iverilog -g2012 -s tx_ctrl -o build/rtl/tx_ctrl.vvp rtl/*.sv

# Regenerate the channel ladders and check that the committed ones match
channels:
	@echo "make: generating the channel ladders"
	$(PYTHON) -m model.channel
	git diff --exit-code -- bench/channel_short.sp bench/channel_long.sp

# Tests
test: test-python test-logic

test-python:
	$(PYTHON) -m pytest tests

test-logic:
	bash tb/run_benches.sh

# Main job: the long-channel lane at one corner, with its eye plot
lane:
	signoff sim signoff/tahven.toml lane_long --corner $(CORNER)
	cp build/signoff/tahven.sim.lane_long/spec/lane_long/$(CORNER)/eye_long.png doc/plots/eye_long_$(CORNER).png

lane-short:
	signoff sim signoff/tahven.toml lane_short --corner $(CORNER)
	cp build/signoff/tahven.sim.lane_short/spec/lane_short/$(CORNER)/eye_short.png doc/plots/eye_short_$(CORNER).png

# Whole sign-off and the open items
signoff:
	signoff run signoff/tahven.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
