# Cirlock: make lane (the transistor lane at typical), make unit (the measurement tests), make test
# (the measurement tests, then the whole sign-off run).
# Targets of the plan not built yet (dco, offset, model, budget, datasheet) are absent and
# listed in signoff/pending.
SHELL := /bin/bash
CONFIG := signoff/cirlock.toml
TT := tt_027C_1v80
VENV := build/venv
PY := $(VENV)/bin/python
export SPICE_USERINIT_DIR := $(CURDIR)/build/hand

.PHONY: setup unit lane channel test pending clean

# Python packages the benches and plots import, in a venv under build/; hand-run headers.
$(PY):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy==2.4.6 matplotlib==3.11.2

build/hand/.spiceinit: bench/hand/header.sh bench/hand/setup.sh bench/hand/spiceinit
	bash bench/hand/setup.sh

setup: $(PY) build/hand/.spiceinit

# The lane at typical through signoff's bench runner; prints its figures and draws its eye.
lane: setup
	signoff sim $(CONFIG) lane --corner $(TT)
	$(PY) bench/plot_eye.py build/signoff/cirlock.sim.lane/spec/lane/$(TT) doc/eye_tt.png

channel: setup
	signoff sim $(CONFIG) channel --corner $(TT)
	$(PY) bench/plot_channel.py build/signoff/cirlock.sim.channel/spec/channel/$(TT) -o doc/channel_loss.png

# The measurement code's own tests: bench/measure.py, rawfile.py, spicerun.py, channel_post.py
unit: setup
	$(PY) tests/run_tests.py

# The measurement tests, the whole sign-off run, then the list of what is not met.
test: setup unit
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "---- signoff/pending: what is not met, and why"
	@cat signoff/pending

clean:
	rm -rf build
