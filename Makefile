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

# ---------------------------------------------------------------- bit-level model
# The C++ model around the Verilated rx_logic, one binary in build/model/. Rebuilt whenever a
# source under rtl/ or model/ changes, so that a patched copy of rtl/ is what the model runs.
MODEL_BIN := build/model/cirlock_model
MODEL_SRC := $(wildcard model/*.cpp model/*.hpp)
RTL_SRC := $(shell cat rtl/files.txt)

.PHONY: model
model: $(MODEL_BIN)

$(MODEL_BIN): $(MODEL_SRC) $(RTL_SRC) rtl/files.txt
	mkdir -p build/model
	verilator --cc --exe --build -O2 -j 2 -Wno-fatal --top-module rx_logic \
	    -CFLAGS "-O2 -std=c++17 -I$(CURDIR)/model" -Mdir build/model/obj -o ../cirlock_model \
	    $(RTL_SRC) $(filter %.cpp,$(MODEL_SRC))

# The model's bring-up trace at typical, drawn from the CSV that bench/model.py leaves
.PHONY: training-trace
training-trace: setup
	$(PY) bench/model.py --corner $(TT)
	$(PY) bench/plot_training.py build/work/model/$(TT)/training_trace.csv doc/training_trace.png
