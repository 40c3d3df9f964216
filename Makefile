# Lovis modulator: simulation, tests and sign-off
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test unit signoff layout tables sizes count ideal review-r6 clean

# the whole modulator at typical, DC input at a quarter of full scale: bitstream mean, supply
# power and the run's cost
sim:
	signoff sim signoff/lovis.toml dc --corner tt --samples 0 --out build/sim/dc

test: unit signoff

unit: tables
	$(PYTHON) -m pytest -q tests

# every configuration runs, so that one that fails does not hide the others' verdicts
signoff: layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# the drawn first integrator and its picture
layout:
	$(PYTHON) layout/int1.py build/layout/lovis_int1.gds doc/int1_layout.png

tables:
	$(PYTHON) sizing/tables.py

sizes: tables
	$(PYTHON) -m sizing.size

# MOS count of every cell: each is evaluated at every Newton iteration of a run
count:
	$(PYTHON) -m sizing.count

ideal:
	$(PYTHON) -m model.ideal

# input common-mode window at the slow corner (design review R6), both runs side by side
review-r6:
	signoff sim signoff/lovis.toml dc --corner ss_cold --samples 0 --at vin_cm=0.225,0.275 -j 2 --out build/review-r6

clean:
	rm -rf build
