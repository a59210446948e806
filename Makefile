# ----------------------------------------------------------------------------
# Makefile  Lane, benches, budget and tests of etalon-slicer
# ----------------------------------------------------------------------------

CORNER  ?= tt
BLOCK   ?= eqlatch
CONFIG  := signoff/etalon.toml
VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all lane bench budget test pytest signoff pending clean logic logic-bench logic-build logic-train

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

# ---- Logic -------------------------------------------------------------------

LOGIC_BUILD := build/logic
LOGIC_RTL   := rtl/etalon_regs.sv rtl/etalon_seq.sv rtl/etalon_ofscal.sv \
               rtl/etalon_sslms.sv rtl/etalon_prbs.sv rtl/etalon_ctrl.sv
LOGIC_BENCH := $(LOGIC_BUILD)/etalon_tb
LOGIC_RESET := $(LOGIC_BUILD)/etalon_reset_tb.vvp

$(LOGIC_BENCH): $(LOGIC_RTL) tb/etalon_tb.sv $(MODEL_SOURCES)
	@test -n "$(MODEL_SOURCES)" || { echo "logic: MODEL_SOURCES is empty, the C++ model is missing" >&2; exit 1; }
	@mkdir -p $(LOGIC_BUILD)
	verilator --binary --timing --assert -O2 -Wno-fatal -Wno-lint -Wno-style \
	    --top-module etalon_tb --Mdir $(LOGIC_BUILD)/obj -o $(abspath $@) \
	    -CFLAGS "-std=c++17 -O2" tb/etalon_tb.sv $(LOGIC_RTL) $(abspath $(MODEL_SOURCES)) \
	    > $(LOGIC_BUILD)/verilator.log 2>&1 || { tail -n 40 $(LOGIC_BUILD)/verilator.log >&2; exit 1; }

$(LOGIC_RESET): $(LOGIC_RTL) tb/etalon_reset_tb.sv
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -o $@ -s etalon_reset_tb tb/etalon_reset_tb.sv $(LOGIC_RTL)

logic-build: $(LOGIC_BENCH) $(LOGIC_RESET)

logic-bench: logic-build
	@bash tb/logic.sh $(LOGIC_BENCH) $(LOGIC_RESET) $(LOGIC_BUILD)

logic: logic-bench

# CORNER's model parameters, trained codes and phase, training trace
logic-train: $(LOGIC_BENCH)
	$(LOGIC_BENCH) +case=train +params=tests/cases/model_$(CORNER).params \
	    +out=$(LOGIC_BUILD)/train_$(CORNER).txt +trace=$(LOGIC_BUILD)/trace_$(CORNER).txt
	@cat $(LOGIC_BUILD)/train_$(CORNER).txt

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
