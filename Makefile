# leewaytune build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/leewaytune.toml

.PHONY: all gmid test check signoff calibration-tt pending clean

all: cosim

include rtl/rtl.mk

gmid:
	$(PYTHON) gmid/sweep.py

test:
	$(PYTHON) -m pytest -q tests

# whole circuit at typical, one run
calibration-tt: cosim
	$(SIGNOFF) sim $(CONFIG) calibration --corner tt

signoff: all
	$(SIGNOFF) lock
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

check: test pending signoff

clean:
	rm -rf build

# detectors and comparator over one tone period of release delay, nominal devices
.PHONY: detection-sweep
detection-sweep:
	$(PYTHON) benches/detection_sweep.py

# slave_core layout, its picture and its own sign-off configuration
.PHONY: layout layout-plot signoff-layout
layout:
	$(PYTHON) layout/slave_core.py

layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/slave_core.gds doc/slave_core_layout.png

signoff-layout: layout
	$(SIGNOFF) run signoff/slave_core.toml

all: layout
check: signoff-layout
