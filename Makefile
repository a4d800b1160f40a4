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

# runs outside CI; each leaves its logs under build/runs and its results go to doc/
CROSSINGS := slow_cold,fast_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
.PHONY: crossings tone-phase-run drift-run
crossings:
	-$(SIGNOFF) sim runs/crossings.toml startup stability thd noise master --corner $(CROSSINGS) -j 4 --out build/runs/crossings

# whole circuit at tt, tone at 0, 18 and 36 degrees, then at 18 degrees started 2.6 us late
tone-phase-run: cosim
	-$(SIGNOFF) sim $(CONFIG) calibration --corner tt --at tone_deg=0,18,36 -j 3 --out build/runs/tone_phase
	-$(SIGNOFF) sim $(CONFIG) calibration --corner tt --at tone_delay_us=2.6 --out build/runs/tone_late

# calibrate at -40 and 125 degC at tt, ss and ff, then hold each run's codes at the other temperature
drift-run: cosim
	$(PYTHON) runs/drift.py

# thd one and two trim steps below the rule at every corner, towards the top of the rho band
.PHONY: thd-band-top
thd-band-top:
	-$(SIGNOFF) sim $(CONFIG) thd --at trim_offset=1,2 -j 4 --out build/runs/thd_band_top

# slave_core layout, its picture and its own sign-off configuration
.PHONY: layout layout-plot signoff-layout
layout:
	$(PYTHON) layout/slave_core.py

layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/slave_core.gds doc/slave_core_layout.png

signoff-layout: layout
	$(SIGNOFF) run signoff/slave_core.toml

# every run of the main configuration simulates the extracted core
all calibration-tt crossings tone-phase-run drift-run thd-band-top: layout
check: signoff-layout

# lag of the aux comparator's tone decision behind its latch clock, every corner
.PHONY: aux-lag
aux-lag:
	$(PYTHON) benches/aux_lag.py

# detector hold gain and comparator preamp gain at the strobe's hold level, every corner
.PHONY: detection-gains
detection-gains:
	$(PYTHON) benches/detection_gains.py

# offset mismatch run at fast_hot, 30 fixed seeds, outside CI
.PHONY: offset-fast-hot
offset-fast-hot:
	$(SIGNOFF) sim $(CONFIG) offset --corner fast_hot --samples 30 -j 2 --out build/offset_fast_hot

# master alone: coarse decisions at the trims around the rule, every corner
.PHONY: coarse-decisions master-mismatch
coarse-decisions:
	$(SIGNOFF) sim runs/master.toml coarse --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 2 --out build/runs/coarse

# master alone at tt, ten fixed seeds: coarse decision and lock error
master-mismatch:
	$(SIGNOFF) sim runs/master.toml master_mismatch --corner tt -j 1 --out build/runs/master_mismatch

# master and slave strings held at one code, tt at -40, 27 and 125 degC
.PHONY: tracking
tracking:
	$(PYTHON) runs/tracking.py

# master alone through the calibration sequence at tt, each simulator setting against the tight
# reference; SEQUENCE_SETTINGS picks the settings (about 70 CPU minutes for the default four)
.PHONY: master-sequence
master-sequence: cosim
	$(SIGNOFF) sim runs/master.toml master_sequence --corner tt -j 1 --out build/runs/master_sequence

# master alone in lock at codes 4, 16 and 27: replica current against C (vtop - vref) f, every corner
.PHONY: sc-accuracy
sc-accuracy:
	$(SIGNOFF) sim runs/master.toml sc_accuracy --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 2 --out build/runs/sc_accuracy
