# Laoris: build, test and demo.
#   make         the calibration SAR compiled for ngspice's d_cosim (Icarus)
#   make layout  the gm_cell layout from layout/gm_cell.tcl (Magic) into build/gds/gm_cell.gds
#   make test    own tests, then `signoff run` on each configuration in signoff/, then the open list
#   make demo    the whole circuit calibrating at typical: code, time, gain, cutoff, and a plot
#   make logic-benches  the SAR's self-checking bench and reset test (Icarus)
#   make flow    the SAR through the stock OpenROAD flow (ORFS) into build/flow/ (about 1.5 min)
# Outside CI (long; each writes its record under docs/):
#   make crossings             the calibration bench at process x supply x temperature x passives
#                              and iref +-20 % (docs/crossings.md)
#   make model-bench           the model bench (benches/model.py, in signoff/laoris.toml) at tt
#   make model-records         the model bench at tt, ss_cold and ff_hot, the signal path's bench
#                              (benches/model_path.py) on each run's netlists, then an ECG-like record
#                              through the model's signal path and the cutoff at every code
#                              (docs/model-records.md, docs/model-records.png; about 1 h, 2 cores)
#   make no-clock              the whole circuit with the SAR never clocked: code 32, gain at 150 Hz
#                              at tt, ss_cold and ff_hot (benches/no_clock.toml)
#   make mismatch-transistor   the calibration bench and the model bench on the same 20 seeds at tt
#                              (docs/mismatch-transistor.md)
SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: rtl

include layout/layout.mk

rtl: build/rtl/laoris_cal.vvp

build/rtl/laoris_cal.vvp: rtl/laoris_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The SAR must stay synthesisable: yosys (read_slang) maps it to generic gates.
synth-check: rtl/laoris_cal.sv
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang $<; synth -top laoris_cal; stat" >/dev/null

unit:
	$(PYTHON) -m pytest -q tests

test: rtl synth-check unit layout
	@status=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).log || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

demo: rtl layout
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	signoff sim signoff/laoris.toml calibration --corner tt | tee build/demo.log
	$(PYTHON) benches/plot_calibration.py build/signoff/laoris.sim.calibration build/demo

crossings: rtl
	$(PYTHON) benches/crossings.py --jobs $$(nproc)

model-bench: rtl layout
	signoff sim signoff/laoris.toml model --corner tt --samples 0

MODEL_RECORDS := build/model-records

model-records: rtl layout
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	for c in tt ss_cold ff_hot; do \
	  run=$(MODEL_RECORDS)/$$c/spec/model/$$c; path=$(MODEL_RECORDS)/path/$$c; \
	  signoff sim signoff/laoris.toml model --corner $$c --samples 0 --out $(MODEL_RECORDS)/$$c \
	    || echo "model-records: the model bench failed at $$c"; \
	  mkdir -p $$path && cp $$run/header.spice $$run/cells.spice $$path/; \
	  SIGNOFF_DIR=$$PWD/$$path SIGNOFF_HEADER=$$PWD/$$path/header.spice SIGNOFF_NETLIST=$$PWD/$$path/cells.spice \
	    SIGNOFF_CORNER=$$c SIGNOFF_SEED= SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' $$run/header.spice) \
	    LAORIS_MODEL_JOBS=2 $(PYTHON) benches/model_path.py > $$path/command.log 2>&1 \
	    || echo "model-records: the signal path's bench failed at $$c (see $$path/command.log)"; \
	done
	$(PYTHON) benches/model_records.py $(foreach c,tt ss_cold ff_hot,$(c)=$(MODEL_RECORDS)/path/$(c)) \
	  --work $(MODEL_RECORDS)/work

no-clock: rtl layout
	signoff sim benches/no_clock.toml no_clock --corner tt,ss_cold,ff_hot --out build/signoff/no_clock

mismatch-transistor: rtl layout
	$(PYTHON) benches/mismatch_compare.py --samples 20 --jobs $$(nproc)

# The SAR's benches (Icarus): the self-checking bench around the model, and the reset test.
logic-benches: rtl
	$(PYTHON) benches/sar.py
	iverilog -g2012 -o build/rtl/reset.vvp benches/reset_tb.sv rtl/laoris_cal.sv && vvp -n build/rtl/reset.vvp

# The SAR through the stock OpenROAD flow: routing violations, slack at the slow and fast corners
# (build/flow/check/) and a picture of the routed block (build/flow/laoris_cal_layout.png).
flow:
	flow/run.sh

clean:
	rm -rf build

.PHONY: all rtl synth-check unit test demo logic-benches flow crossings model-bench model-records no-clock mismatch-transistor clean
