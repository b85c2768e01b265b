PYTHON := build/venv/bin/python
CORNER ?= tt
LANE_RUN := build/signoff/ermin.sim.lane/spec/lane/$(CORNER)

.PHONY: all venv osdi test lane channel model lint signoff plots margin-scan crossed-corners delayline delayline-accuracy delayline-seeds delayline-sweep flow clean

RTL := rtl/ermin_pkg.sv $(filter-out rtl/ermin_pkg.sv,$(sort $(wildcard rtl/*.sv)))

all: venv osdi channel model lint

venv: build/venv/ready

build/venv/ready: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

osdi: build/osdi/bsimcmg_limited.osdi

build/osdi/bsimcmg_limited.osdi: devices/bsimcmg_limited.py
	python3 devices/bsimcmg_limited.py

channel: venv
	$(PYTHON) channel/rlgc.py --write

model:
	$(MAKE) -C model BUILD=$(CURDIR)/build/model

# Yosys fails the check on any latch that synthesis infers.
lint:
	verilator --lint-only -Wall $(RTL) --top-module ermin_logic
	yosys -q -p "read_slang $(RTL) --top ermin_logic; synth -top ermin_logic; select -assert-none t:\$$dlatch t:\$$_DLATCH_* t:\$$_DLATCH*_ t:\$$sr"

test: venv model osdi
	$(MAKE) -C model BUILD=$(CURDIR)/build/model test
	$(PYTHON) -m pytest -q tests benches/reset/test_run_reset.py

# The eye plot is drawn even when a stretch run fails, and the target still fails then.
lane: venv osdi
	PATH=$(CURDIR)/build/venv/bin:$$PATH signoff sim signoff/ermin.toml lane --corner $(CORNER); \
	status=$$?; $(PYTHON) benches/plot_eye.py $(LANE_RUN)/eye.npz doc/plots/eye_$(CORNER).png && exit $$status

signoff: venv osdi
	PATH=$(CURDIR)/build/venv/bin:$$PATH signoff run signoff/ermin.toml

# Plots from the run folders of the last whole sign-off run
SIGNOFF_RUN := build/signoff/ermin/spec
plots: venv
	$(PYTHON) benches/plot_eye.py $(SIGNOFF_RUN)/lane/ss_hot/eye.npz doc/plots/eye_ss_hot.png
	$(PYTHON) benches/plot_training.py $(SIGNOFF_RUN)/model/tt/training.csv doc/plots/training_tt.png

# Errors over data codes around the trained one on accurate lane decks, outside CI
# (MARGIN_OPTIONS=--resume measures again the decks that a stopped scan ran to their end)
MARGIN_WORKERS ?= 11
MARGIN_OPTIONS ?=
margin-scan: venv osdi model
	$(PYTHON) benches/margin_scan.py --corner $(CORNER) --folder build/margin --workers $(MARGIN_WORKERS) $(MARGIN_OPTIONS); \
	status=$$?; $(PYTHON) benches/plot_margin.py build/margin/$(CORNER)/margin_scan.json doc/plots/margin_$(CORNER).png && exit $$status

# Each block's shortest deck at the crossed corners and at the locked corners nearest them, outside CI
# (summary in build/crossed_corners.txt)
CROSSED_WORKERS ?= 2
CROSSED_OPTIONS ?= --locked
crossed-corners: venv osdi
	$(PYTHON) benches/crossed_corners.py --workers $(CROSSED_WORKERS) $(CROSSED_OPTIONS)

# Delay line carries through the tap gates and deskews with two mismatch seeds, the sign-off deck against
# the same deck run to convergence, phase skew over 20 mismatch seeds, and every code of the deskews and
# taps, outside CI, each writing under build/delayline
WORKERS ?= 3
SWEEP ?= deskews taps
delayline: venv osdi
	$(PYTHON) benches/delayline.py --corner $(CORNER) --folder build/delayline/path_$(CORNER) --deck path --seeds 1 2

delayline-accuracy: venv osdi
	$(PYTHON) benches/delayline.py --corner $(CORNER) --folder build/delayline/accuracy_$(CORNER) --check-accuracy

delayline-seeds: venv osdi
	$(PYTHON) benches/delayline.py --corner $(CORNER) --folder build/delayline/seeds_$(CORNER) --no-carries \
	  --seeds $(shell seq 1 20) --workers $(WORKERS)

delayline-sweep: venv osdi
	for kind in $(SWEEP); do \
	  $(PYTHON) benches/delayline.py --corner $(CORNER) --folder build/delayline/sweep_$(CORNER) --sweep $$kind \
	    --workers $(WORKERS) || exit 1; \
	done

# The logic through the stock OpenROAD flow on asap7 (benches/flow.py), the flow bench of sign-off
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
flow: venv
	$(PYTHON) benches/flow.py --folder build/flow
	cp build/flow/flow_routed.png doc/plots/flow_routed.png

clean:
	rm -rf build
