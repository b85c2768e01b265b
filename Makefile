PYTHON := build/venv/bin/python
CORNER ?= tt
LANE_RUN := build/signoff/ermin.sim.lane/spec/lane/$(CORNER)

.PHONY: all venv test lane channel signoff clean

all: venv channel

venv: build/venv/ready

build/venv/ready: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

channel: venv
	$(PYTHON) channel/rlgc.py --write

test: venv
	$(PYTHON) -m pytest -q tests

# The eye plot is drawn even when a stretch run fails, and the target still fails then.
lane: venv
	PATH=$(CURDIR)/build/venv/bin:$$PATH signoff sim signoff/ermin.toml lane --corner $(CORNER); \
	status=$$?; $(PYTHON) benches/plot_eye.py $(LANE_RUN)/eye.npz doc/plots/eye_$(CORNER).png && exit $$status

signoff: venv
	PATH=$(CURDIR)/build/venv/bin:$$PATH signoff run signoff/ermin.toml

clean:
	rm -rf build
