PYTHON ?= /usr/bin/python3
VENV := build/venv
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
CORNER ?= tt_0p70v_25c

.PHONY: setup test loop model logic fault-inverted-sampler bench signoff plots clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

test: setup
	$(RUN) python -m pytest -q tests

# closed loop on transistors at one corner, with its lock figures
loop: setup
	$(RUN) signoff sim signoff/tayra.toml loop --corner $(CORNER)

# model with the logic at one corner, parameters from block runs at that corner
model: setup
	$(RUN) signoff sim signoff/tayra.toml model --corner $(CORNER)

# logic closed around the model, and the reset test
logic: setup
	$(RUN) signoff sim signoff/tayra.toml logic

# whole transistor loop with the sampler's decision inverted in a patched copy; it must print locked 0
fault-inverted-sampler: setup
	$(RUN) python -m tayra.fault tests/faults/inverted_sampler.patch loop --corner $(CORNER) --expect locked=0

# one block bench at one corner, e.g. make bench BENCH=vco
bench: setup
	$(RUN) signoff sim signoff/tayra.toml $(BENCH) --corner $(CORNER)

signoff: setup
	$(RUN) signoff run signoff/tayra.toml

plots: setup
	$(RUN) python -m tayra.plots

clean:
	rm -rf build
