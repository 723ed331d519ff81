PYTHON ?= /usr/bin/python3
VENV := build/venv
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
CORNER ?= tt_0p70v_25c
# divide ratio of the loop and model benches, 6 to 10
N ?= 8
# long runs print their stage lines, or the run file written last, as they go
SIM_OUT := build/signoff
FOLLOW := $(RUN) python -m tayra.follow

.PHONY: setup test loop model logic plants bench crossings signoff plots clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

test: setup
	$(RUN) python -m pytest -q tests

# closed loop on transistors at one corner and N, with its lock figures
loop: setup
	TAYRA_DIVIDE=$(N) $(FOLLOW) $(SIM_OUT)/loop -- signoff sim signoff/tayra.toml loop --corner $(CORNER) --out $(SIM_OUT)/loop

# model with the logic at one corner, parameters from block runs at that corner on the band nearest N f_ref
model: setup
	TAYRA_DIVIDE=$(N) $(FOLLOW) $(SIM_OUT)/model -- signoff sim signoff/tayra.toml model --corner $(CORNER) --out $(SIM_OUT)/model

# logic closed around the model, and the reset test
logic: setup
	$(RUN) signoff sim signoff/tayra.toml logic

# logic bench plants, from the model bench's parameters at each corner
plants: setup
	for corner in tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c; do \
		$(RUN) signoff sim signoff/tayra.toml model --corner $$corner --out build/plants/$$corner || exit 1; \
	done
	$(RUN) python -m tayra.plants $(foreach corner,tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c,build/plants/$(corner)/spec/model/$(corner))

# one block bench at one corner, e.g. make bench BENCH=vco
bench: setup
	$(FOLLOW) $(SIM_OUT)/$(BENCH) -- signoff sim signoff/tayra.toml $(BENCH) --corner $(CORNER) --out $(SIM_OUT)/$(BENCH)

# each block's shortest bench, with the range and duty benches, at the crossings of the
# specification's ranges; outside CI, with the results recorded in doc/crossings.rst
CROSSING_BENCHES ?= bias idac vco outbuf divider sampler pfd prop pumpref range duty
CORES ?= 2
crossings: setup
	$(RUN) signoff sim signoff/tayra.toml $(CROSSING_BENCHES) -j $(CORES) --corner ss_0p665v_125c --at temp=-40 --out build/crossings/slow_cold
	$(RUN) signoff sim signoff/tayra.toml $(CROSSING_BENCHES) -j $(CORES) --corner ff_0p735v_m40c --at vdd=0.665 --at temp=125 --out build/crossings/fast_hot_low_supply
	$(RUN) signoff sim signoff/tayra.toml $(CROSSING_BENCHES) -j $(CORES) --corner ss_0p665v_125c --at rscale=0.85 --at cscale=0.85 --out build/crossings/slow_fast_passives
	$(RUN) signoff sim signoff/tayra.toml $(CROSSING_BENCHES) -j $(CORES) --corner ff_0p735v_m40c --at rscale=1.15 --at cscale=1.15 --out build/crossings/fast_slow_passives

# the sign-off starts with no block run of an earlier one (tayra.run_cache)
signoff: setup
	rm -rf build/run_cache
	$(RUN) signoff run signoff/tayra.toml

plots: setup
	$(RUN) python -m tayra.plots

clean:
	rm -rf build

# logic through the stock ORFS flow for ASAP7, routed, into FLOW_DIR
FLOW_HOME ?= /opt/orfs/flow
FLOW_DIR ?= $(CURDIR)/build/flow
FLOW_CORES ?= 2
FLOW_GOAL ?= finish
.PHONY: flow
flow:
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(abspath $(FLOW_DIR)) NUM_CORES=$(FLOW_CORES) $(FLOW_GOAL)
