# ----------------------------------------------------------------------------
# Makefile  Lane, benches, budget and tests of etalon-slicer
# ----------------------------------------------------------------------------

CORNER  ?= tt
BLOCK   ?= eqlatch
CONFIG  := signoff/etalon.toml
VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all lane bench budget test pytest signoff pending clean sweep-offset-drift

all: test

# ---- Python environment ------------------------------------------------------

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# ---- Simulation --------------------------------------------------------------

lane: $(VENV)/ready
	signoff sim $(CONFIG) lane --corner $(CORNER)

bench: $(VENV)/ready
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

budget: $(VENV)/ready
	$(PYTHON) -m lane.budget --corner $(CORNER) --write

# ---- Sweeps ------------------------------------------------------------------

# Trim found at one end of the temperature range and read at the other, on a
# few mismatch samples. The wider triangle keeps a drifted threshold in range.
DRIFT_SAMPLES ?= 4
DRIFT_RAMP    := --at span=0.064 --at steps=40

sweep-offset-drift:
	@mkdir -p build/sweep
	@status=0; \
	signoff sim $(CONFIG) offset --corner tt --samples $(DRIFT_SAMPLES) -j 2 \
	    --at temp=-40 --at temp_step=145 $(DRIFT_RAMP) --out build/sweep/offset-cold \
	    > build/sweep/offset-cold.log 2>&1 || status=1; \
	signoff sim $(CONFIG) offset --corner tt --samples $(DRIFT_SAMPLES) -j 2 \
	    --at temp=105 --at temp_step=-145 $(DRIFT_RAMP) --out build/sweep/offset-hot \
	    > build/sweep/offset-hot.log 2>&1 || status=1; \
	tail -n 3 build/sweep/offset-cold.log build/sweep/offset-hot.log; \
	exit $$status

# ---- Tests -------------------------------------------------------------------

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 || status=1; \
	    cat build/signoff-$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: pytest
	@mkdir -p build
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build spec
