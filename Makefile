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

# detector hold gain and comparator preamp gain at the strobe's hold level, every corner
.PHONY: detection-gains
detection-gains:
	$(PYTHON) benches/detection_gains.py

# offset mismatch run at fast_hot, 30 fixed seeds, outside CI
.PHONY: offset-fast-hot
offset-fast-hot:
	$(SIGNOFF) sim $(CONFIG) offset --corner fast_hot --samples 30 -j 2 --out build/offset_fast_hot
