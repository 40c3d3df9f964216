# Lovis modulator: simulation, tests and sign-off
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test unit signoff tables sizes ideal review-r6 clean

# the whole modulator at typical, DC input at a quarter of full scale. signoff's budget stops
# the bench (its 172 us take 15 to 20 minutes), so the deck it leaves is then run to the end
SIM_DIR := build/sim/dc
sim:
	-signoff sim signoff/lovis.toml dc --corner tt --samples 0 --out $(SIM_DIR)
	cp $(SIM_DIR)/spice/.spiceinit $(SIM_DIR)/spec/dc/tt/
	cd $(SIM_DIR)/spec/dc/tt && ngspice -b run.sp > full.log
	$(PYTHON) -m measure.bitstream $(SIM_DIR)/spec/dc/tt/dc.dat

test: unit signoff

unit: tables
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

tables:
	$(PYTHON) sizing/tables.py

sizes: tables
	$(PYTHON) -m sizing.size

ideal:
	$(PYTHON) -m model.ideal

# input common-mode window at the slow corner (design review R6); signoff's budget stops the dc
# bench, so the two decks it leaves are run to the end side by side
R6_DIR := build/review-r6
review-r6:
	-signoff sim signoff/lovis.toml dc --corner ss_cold --samples 0 --at vin_cm=0.225,0.275 -j 2 --out $(R6_DIR)
	for run in $(R6_DIR)/spec/dc/ss_cold_vin_cm_*; do \
	  cp $(R6_DIR)/spice/.spiceinit $$run/; \
	  (cd $$run && ngspice -b run.sp > full.log) & \
	done; wait
	for run in $(R6_DIR)/spec/dc/ss_cold_vin_cm_*; do \
	  echo $$run; $(PYTHON) -m measure.bitstream $$run/dc.dat || exit 1; \
	done

clean:
	rm -rf build
