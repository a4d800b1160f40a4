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

# master alone: coarse decisions at the trims around the rule, every corner
.PHONY: coarse-decisions master-mismatch
coarse-decisions:
	$(SIGNOFF) sim $(CONFIG) coarse --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 2 --out build/runs/coarse

# master alone at tt, ten fixed seeds: coarse decision and lock error
master-mismatch:
	$(SIGNOFF) sim $(CONFIG) master_mismatch --corner tt -j 1 --out build/runs/master_mismatch
