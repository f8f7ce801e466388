# Cirlock's make targets.
SHELL := /bin/bash
CONFIG := signoff/cirlock.toml
TT := tt_027C_1v80
VENV := build/venv
PY := $(VENV)/bin/python
export SPICE_USERINIT_DIR := $(CURDIR)/build/hand

.PHONY: setup unit lane channel offset test pending clean layout flow

# Python packages the benches and plots import, in a venv under build/; hand-run headers.
$(PY):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy==2.4.6 matplotlib==3.11.2

build/hand/.spiceinit: bench/hand/header.sh bench/hand/setup.sh bench/hand/spiceinit
	bash bench/hand/setup.sh

setup: $(PY) build/hand/.spiceinit

# The lane at typical through signoff's bench runner; prints its figures and draws its eye. signoff
# sim prints its summary when the bench ends, so tail shows the bench's own output (command.log in
# its run folder) while it runs, then the summary follows; the target fails when signoff sim fails.
LANE_RUN := build/signoff/cirlock.sim.lane/spec/lane/$(TT)
lane: setup layout
	rm -f $(LANE_RUN)/command.log
	signoff sim $(CONFIG) lane --corner $(TT) > build/lane_sim.log 2>&1 & sim=$$!; \
	tail -F -n +1 --pid=$$sim $(LANE_RUN)/command.log 2>/dev/null; \
	wait $$sim; status=$$?; cat build/lane_sim.log; exit $$status
	$(PY) bench/pages/plot_eye.py $(LANE_RUN) doc/eye_tt.png \
	    "make lane (signoff sim) on commit $$(git describe --always --dirty)"

channel: setup
	signoff sim $(CONFIG) channel --corner $(TT)
	$(PY) bench/pages/plot_channel.py build/signoff/cirlock.sim.channel/spec/channel/$(TT) -o doc/channel_loss.png

# The slicer's offset over 200 mismatch samples at typical, then its histogram and page
# (doc/offset_histogram.png, doc/offset.md, written by bench/pages/plot_offset.py). The page is
# written whatever the run's verdict; a failed sample stays in it as a listed miss, and the target
# fails.
OFFSET_SAMPLES := 200
OFFSET_CORES ?= $(shell nproc)
offset: setup layout
	signoff sim -j $(OFFSET_CORES) $(CONFIG) offset --corner $(TT) --samples $(OFFSET_SAMPLES); \
	sim=$$?; \
	$(PY) bench/pages/plot_offset.py build/signoff/cirlock.sim.offset --corner $(TT) \
	    --samples $(OFFSET_SAMPLES) --png doc/offset_histogram.png --md doc/offset.md; \
	page=$$?; [ $$sim -eq 0 ] && [ $$page -eq 0 ]

# The project's own tests: the measurement code, the DCO benches' and the model's measurements,
# the logic's reset test, its cosimulation wrapper and its bench's reader.
UNIT_SCRIPTS := tests/test_dcolaw.py tests/test_dco_time.py tests/test_model.py tests/test_model_follow.py \
	tests/test_logic_reset.py tests/test_rx_cosim.py tests/test_logic_bench.py
unit: setup
	$(PY) tests/run_tests.py
	for t in $(UNIT_SCRIPTS); do echo "-- $$t"; $(PY) $$t || exit 1; done

# The tests, the model's build and the drawn blocks' layouts, then the whole lane's sign-off run
# with the drawn blocks' own beside it (DRC, LVS, each block's row and fault; their output follows
# the lane's), then the list of what is not met. The lane's run takes sixteen slots: signoff starts
# its bench runs in the order of the locked rows, and with eight the three lanes, the 30 offset
# samples and the DCO benches would hold bench flow, the longest after the lanes, back for
# 11 minutes. The benches that nothing waits on run at a lower priority (nice 5).
DRAWN := slicer dco_ring clkbuf
SIGNOFF_SLOTS := 16
test: setup unit model layout
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml > build/$${cell}_signoff.log 2>&1; \
	    echo $$? > build/$${cell}_signoff.status; done & blocks=$$!; \
	signoff run -j $(SIGNOFF_SLOTS) $(CONFIG); s2=$$?; \
	wait $$blocks; s1=0; \
	for cell in $(DRAWN); do echo "---- signoff run signoff/$$cell.toml"; cat build/$${cell}_signoff.log; \
	    [ "$$(cat build/$${cell}_signoff.status)" = 0 ] || s1=1; done; \
	$(MAKE) --no-print-directory pending; [ $$s1 -eq 0 ] && [ $$s2 -eq 0 ]

# The drawn blocks' layouts from their klayout.db scripts (KLayout's Python, $PYTHON_EXE): the GDS
# that each block's configuration and every extracted bench come from, and the pictures
# doc/NAME_layout.png.
PYTHON_EXE ?= python3
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/slicer.gds: layout/slicer.py
	$(PYTHON_EXE) layout/slicer.py

build/layout/dco_ring.gds: layout/dco_ring.py
	$(PYTHON_EXE) layout/dco_ring.py

build/layout/clkbuf.gds: layout/clkbuf.py
	$(PYTHON_EXE) layout/clkbuf.py

# The datasheet from the last sign-off runs (make test makes them when they are missing).
.PHONY: datasheet
datasheet: setup build/signoff/cirlock/spec/values.csv
	$(PY) bench/pages/datasheet.py

build/signoff/cirlock/spec/values.csv:
	$(MAKE) test

# The logic through the kit's stock ORFS flow alone (bench flow: slack at both corners, DRC, power)
flow: setup
	$(PY) bench/flow.py

pending:
	@echo "---- signoff/pending: what is not met, and why"
	@cat signoff/pending

clean:
	rm -rf build

# The link budget at the three corners: bench model and the offset row's 30 samples from make
# test's sign-off run (or, where it lacks them, from `signoff sim` of both into
# build/signoff/cirlock.budget), then the model's margin case; writes doc/budget.md and
# doc/margin_scan.png (bench/pages/budget.py, bench/pages/plot_margin.py). The page is written
# whatever the verdict; a failing entry fails the target.
BUDGET_JOBS := 3
.PHONY: budget
budget: setup model layout
	$(PY) bench/pages/budget.py --jobs $(BUDGET_JOBS)

# ---- DCO ---------------------------------------------------------------------------------------
# The DCO's two benches by hand at one corner (make dco CORNER=ss_105C_1v71; default typical):
# the measurement code's tests, the composed law (bench/dco.py), the transients against it
# (bench/dco_time.py), and the law plot doc/dco_law.png (bench/pages/plot_dco.py).
CORNER ?= $(TT)
DCO_CROSSED := ss_n40C_1v71 ff_105C_1v71 ff_105C_1v89 ss_105C_1v71_rclow ff_n40C_1v89_rchigh

.PHONY: dco dco-crossed
dco: setup
	$(PY) tests/test_dcolaw.py
	$(PY) tests/test_dco_time.py
	$(PY) bench/dco.py --corner $(CORNER)
	$(PY) bench/dco_time.py --corner $(CORNER)
	mkdir -p doc
	$(PY) bench/pages/plot_dco.py build/work/dco/$(CORNER)/law.json -o doc/dco_law.png

# The law at the crossed corners of design review D1 (hand runs outside CI; doc/crossed_corners.md).
dco-crossed: setup
	for c in $(DCO_CROSSED); do \
	  bash bench/hand/header.sh $$c > build/hand/$$c.spice && \
	  $(PY) bench/dco.py --corner $$c | tee build/work/dco-$$c.txt || exit 1; \
	done

# ---- The lane at the crossed corners -----------------------------------------------------------
# The whole transistor lane (bench/lane.py) at the crossed corners of doc/crossed_corners.md, by
# hand and outside CI: 1300 to 1800 CPU s a corner. JOBS lanes run side by side under nice 5,
# with at most JOBS ngspice processes among them. Each corner's output is
# build/crossed_lane/CORNER/run.log; bench/pages/lane_table.py reads them into
# build/crossed_lane/summary.md and fails on a missing or garbled corner and on a missed row. The
# cells are those of a sign-off run: the slicer's extraction (signoff extract), the other blocks'
# schematics.
#   make lane-crossed [CORNERS="ss_n40C_1v71 ff_027C_1v80"] [JOBS=4]
CROSSED_LANE := ss_n40C_1v71 ff_105C_1v71 ss_027C_1v80 ff_027C_1v80 ff_105C_1v89 \
	ss_105C_1v71_rclow ff_n40C_1v89_rchigh
CORNERS ?= $(CROSSED_LANE)
JOBS ?= 4
CROSSED_OUT := build/crossed_lane

.PHONY: lane-crossed
lane-crossed: setup model $(CROSSED_OUT)/cells.spice
	$(PY) bench/crossed_lane.py run --jobs $(JOBS) --cells $(CROSSED_OUT)/cells.spice $(CORNERS)

$(CROSSED_OUT)/cells.spice: $(DRAWN:%=build/layout/%.gds) $(wildcard spice/*.sp) signoff/cirlock.toml \
		bench/crossed_lane.py | setup
	for cell in $(DRAWN); do \
	    signoff extract $(CONFIG) $$cell --to $(CROSSED_OUT)/extracted --out $(CROSSED_OUT)/extract/$$cell \
	    || exit 1; done
	$(PY) bench/crossed_lane.py cells $(foreach c,$(DRAWN),--extracted $(c)=$(CROSSED_OUT)/extracted/$(c).spice) --out $@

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
	$(PY) bench/pages/plot_training.py build/work/model/$(TT)/training_trace.csv \
	    doc/training_trace.png "bench model by hand at $(TT) on commit $$(git describe --always --dirty)"

# The jitter tolerance curve by hand, outside CI: bench model's jitter tolerance search at each
# frequency of the curve (bench/model.py --jtol-curve) at each corner, after the corner's block
# runs (three ngspice at a time), into build/jtol/CORNER.csv; then doc/jtol.png
# (bench/pages/plot_jtol.py). The corners run one after another, each with JTOL_JOBS model runs side
# by side. Without JTOL_PARAMS the block runs simulate the schematic of every block. JTOL_PARAMS=DIR
# takes each corner's parameter file from DIR/CORNER.txt instead of its block runs, and then
# JTOL_NOTE must say in the plot's title which run wrote those files and which blocks it extracted.
JTOL_CORNERS := tt_027C_1v80 ss_105C_1v71 ff_n40C_1v89
JTOL_JOBS ?= $(shell nproc)
JTOL_PARAMS ?=
JTOL_NOTE ?=
.PHONY: jtol
jtol: setup model
	$(if $(JTOL_PARAMS),$(if $(JTOL_NOTE),,$(error JTOL_PARAMS needs JTOL_NOTE: the run that wrote the files and the blocks it extracted)))
	mkdir -p build/jtol
	set -o pipefail; for c in $(JTOL_CORNERS); do \
	  $(PY) bench/model.py --corner $$c --jobs $(JTOL_JOBS) --jtol-curve build/jtol/$$c.csv \
	      $(if $(JTOL_PARAMS),--params $(JTOL_PARAMS)/$$c.txt) | tee build/jtol/$$c.log || exit 1; \
	done
	$(PY) bench/pages/plot_jtol.py $(foreach c,$(JTOL_CORNERS),build/jtol/$(c).csv) -o doc/jtol.png \
	    --title "make jtol$(if $(JTOL_PARAMS), JTOL_PARAMS=DIR) on commit $$(git describe --always --dirty); model, 1e6 bits a point; parameter files: $(if $(JTOL_PARAMS),$(JTOL_NOTE),bench model's block runs at each corner by hand, schematic (no block extracted))"
