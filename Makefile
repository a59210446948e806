# ----------------------------------------------------------------------------
# Makefile  Lane, benches, budget and tests of etalon-slicer
# ----------------------------------------------------------------------------

CORNER  ?= tt
BLOCK   ?= eqlatch
CONFIG  := signoff/etalon.toml
VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CROSSED_CORNERS := ss_cold ff_hot ff_rchigh ss_rclow
CROSSED_BENCHES := term ctle tap1 eqlatch settle cmllatch clkbuf cml2cmos \
                   clkdiv capture bias startup decap

.PHONY: all lane bench budget crossed test pytest signoff pending clean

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

# ---- Crossed corners ---------------------------------------------------------

# One run at a time, and every bench and corner is run even after a failure.
crossed:
	@mkdir -p build/crossed
	@status=0; \
	for corner in $(CROSSED_CORNERS); do \
	    for bench in $(CROSSED_BENCHES); do \
	        log=build/crossed/$$bench.$$corner.log; \
	        signoff sim sweep/crossed.toml $$bench --corner $$corner > $$log 2>&1 \
	            || { echo "FAILED $$bench $$corner"; status=1; }; \
	        head -n 1 $$log; \
	    done; \
	done; \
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
