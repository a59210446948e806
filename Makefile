# ----------------------------------------------------------------------------
# Makefile  Lane, benches, budget and tests of etalon-slicer
# ----------------------------------------------------------------------------

CORNER  ?= tt
BLOCK   ?= eqlatch
CONFIG  := signoff/etalon.toml
VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# signoff sets OMP_NUM_THREADS=1 for its jobs, which nproc honours
NPROC   := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

CROSSED_CORNERS := ss_cold ff_hot ff_rchigh ss_rclow
CROSSED_BENCHES := term ctle tap1 eqlatch settle cmllatch clkbuf cml2cmos \
                   clkdiv capture bias startup decap

.PHONY: all lane bench budget crossed build-all test pytest signoff pending cpu-table clean powerup sweep-duty sweep-drift-eye sweep-drift-train sweep-drift-cross

all: test

# ---- Python environment ------------------------------------------------------

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# ---- Simulation --------------------------------------------------------------

# Every bench of the slice may hold the drawn pair, and the command benches
# train the logic on the model, so each command builds all of it first.
lane: build-all
	signoff sim $(CONFIG) lane --corner $(CORNER)

bench: build-all
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

budget: build-all
	$(PYTHON) -m lane.budget --corner $(CORNER)

# ---- C++ model ---------------------------------------------------------------

MODEL_DIR      := build/model
MODEL_CXX      ?= g++
MODEL_FLAGS    := -std=c++17 -O2 -Wall -Wextra
MODEL_INCLUDE  := $(CURDIR)/model
MODEL_SOURCES  := model/params.cpp model/transmitter.cpp model/channel.cpp \
                  model/latch.cpp model/statistics.cpp model/model.cpp model/dpi.cpp
MODEL_HEADERS  := $(wildcard model/*.h)
MODEL_OBJECTS  := $(patsubst model/%.cpp,$(MODEL_DIR)/%.o,$(MODEL_SOURCES))
MODEL_LIBRARY  := $(MODEL_DIR)/libslicemodel.a

.PHONY: model model-test

model: $(MODEL_LIBRARY)

$(MODEL_DIR)/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(MODEL_DIR)
	$(MODEL_CXX) $(MODEL_FLAGS) -fPIC -c $< -o $@

$(MODEL_LIBRARY): $(MODEL_OBJECTS)
	ar rcs $@ $^

$(MODEL_DIR)/model_test: model/test_model.cpp $(MODEL_LIBRARY)
	$(MODEL_CXX) $(MODEL_FLAGS) -I$(MODEL_INCLUDE) $< $(MODEL_LIBRARY) -o $@

model-test: $(MODEL_DIR)/model_test
	$(MODEL_DIR)/model_test --params tests/cases/model_unit.params --scratch $(MODEL_DIR)

# ---- IBIS-AMI object ---------------------------------------------------------

.PHONY: ami ami-objects ami-check

AMI_DIR      := build/ami
AMI_CORNERS  := tests/cases/model_tt.params tests/cases/model_ss.params tests/cases/model_ff.params
AMI_FLAT     := tests/cases/ami_flat.params
AMI_SOURCES  := model/ami.cpp model/params.cpp model/channel.cpp model/latch.cpp \
                model/model.cpp model/statistics.cpp model/transmitter.cpp
AMI_FLAGS    := $(MODEL_FLAGS) -fPIC -shared -fvisibility=hidden -static-libstdc++ -static-libgcc
AMI_IBIS     := ibis/etalon_rx.ibs

$(AMI_DIR)/ami_corners.cpp: model/ami_corners.py $(AMI_CORNERS)
	@mkdir -p $(AMI_DIR)
	python3 model/ami_corners.py $(AMI_CORNERS) --output $@

$(AMI_DIR)/etalon_rx.so: $(AMI_SOURCES) $(AMI_DIR)/ami_corners.cpp $(MODEL_HEADERS)
	$(MODEL_CXX) $(AMI_FLAGS) -I$(MODEL_INCLUDE) $(AMI_SOURCES) $(AMI_DIR)/ami_corners.cpp -o $@

# test object on a hand-written flat corner, never shipped
$(AMI_DIR)/flat/ami_corners.cpp: model/ami_corners.py $(AMI_FLAT)
	@mkdir -p $(AMI_DIR)/flat
	python3 model/ami_corners.py $(AMI_FLAT) --output $@

$(AMI_DIR)/flat/etalon_rx.so: $(AMI_SOURCES) $(AMI_DIR)/flat/ami_corners.cpp $(MODEL_HEADERS)
	$(MODEL_CXX) $(AMI_FLAGS) -I$(MODEL_INCLUDE) $(AMI_SOURCES) $(AMI_DIR)/flat/ami_corners.cpp -o $@

ami-objects: $(AMI_DIR)/etalon_rx.so $(AMI_DIR)/flat/etalon_rx.so

# the shipped view: object, parameter file and the IBIS file that names both
ami: $(AMI_DIR)/etalon_rx.so ami/etalon_rx.ami
	@test -f $(AMI_IBIS) || { echo "make ami: $(AMI_IBIS) is missing, so the AMI view can't be shipped" >&2; exit 1; }
	cp ami/etalon_rx.ami $(AMI_IBIS) $(AMI_DIR)/

# The lane runs first when no lane run at CORNER under build/ printed an eye.
# Its exit status is not used, because a pending row of the lane is not the
# eye's failure, and ami_eye fails by itself when no eye was printed.
AMI_LANE_OUT := build/signoff/ami-check.$(CORNER)

ami-check: build-all
	@newest=$$(ls -t build/signoff/*/spec/lane/$(CORNER)/command.log 2>/dev/null | head -n 1); \
	if [ -z "$$newest" ] || ! grep -q '^eye_mv = ' "$$newest"; then \
	    echo "ami-check: no lane eye at $(CORNER) under build/, so the lane runs first into $(AMI_LANE_OUT)"; \
	    signoff sim $(CONFIG) lane --corner $(CORNER) --out $(AMI_LANE_OUT) > $(AMI_LANE_OUT).log 2>&1; \
	    tail -n 3 $(AMI_LANE_OUT).log; \
	fi
	$(PYTHON) -m lane.ami_eye --corner $(CORNER)

$(MODEL_DIR)/bathtub: model/bathtub.cpp $(MODEL_LIBRARY)
	$(MODEL_CXX) $(MODEL_FLAGS) -I$(MODEL_INCLUDE) $< $(MODEL_LIBRARY) -o $@

# ---- Logic -------------------------------------------------------------------

.PHONY: logic logic-bench logic-build logic-train logic-trace flow flow-route

LOGIC_BUILD := build/logic
LOGIC_RTL   := rtl/etalon_regs.sv rtl/etalon_seq.sv rtl/etalon_ofscal.sv \
               rtl/etalon_sslms.sv rtl/etalon_prbs.sv rtl/etalon_ctrl.sv
LOGIC_BENCH := $(LOGIC_BUILD)/etalon_tb
LOGIC_RESET := $(LOGIC_BUILD)/etalon_reset_tb.vvp
LOGIC_TRIM  := $(LOGIC_BUILD)/etalon_ofscal_tb.vvp

$(LOGIC_BENCH): $(LOGIC_RTL) tb/etalon_tb.sv $(MODEL_SOURCES) $(MODEL_HEADERS)
	@mkdir -p $(LOGIC_BUILD)
	verilator --binary --timing --assert -O2 -Wno-fatal -Wno-lint -Wno-style \
	    --top-module etalon_tb --Mdir $(LOGIC_BUILD)/obj -o $(abspath $@) \
	    -CFLAGS "-std=c++17 -O2 -I$(abspath model)" tb/etalon_tb.sv $(LOGIC_RTL) $(abspath $(MODEL_SOURCES)) \
	    > $(LOGIC_BUILD)/verilator.log 2>&1 || { tail -n 40 $(LOGIC_BUILD)/verilator.log >&2; exit 1; }

$(LOGIC_RESET): $(LOGIC_RTL) tb/etalon_reset_tb.sv
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -o $@ -s etalon_reset_tb tb/etalon_reset_tb.sv $(LOGIC_RTL)

$(LOGIC_TRIM): rtl/etalon_ofscal.sv tb/etalon_ofscal_tb.sv
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -o $@ -s etalon_ofscal_tb tb/etalon_ofscal_tb.sv rtl/etalon_ofscal.sv

logic-build: $(LOGIC_BENCH) $(LOGIC_RESET) $(LOGIC_TRIM)

logic-bench: logic-build
	@bash tb/logic.sh $(LOGIC_BENCH) $(LOGIC_RESET) $(LOGIC_TRIM) $(LOGIC_BUILD)

# the flow runs after the bench, never beside it
logic: logic-bench
	@$(MAKE) --no-print-directory flow

# The routed logic is rebuilt only when the RTL or a flow setting is newer, so
# the flow bench reads the figures of the run that make test builds first.
FLOW_INPUTS := $(LOGIC_RTL) $(wildcard flow/*.mk flow/*.sdc flow/*.tcl) flow/run.sh
FLOW_DONE   := build/flow/finished

$(FLOW_DONE): $(FLOW_INPUTS)
	@bash flow/run.sh route

flow-route: $(FLOW_DONE)

flow: $(FLOW_DONE)
	@bash flow/run.sh report

# CORNER's model parameters, trained codes and phase, training trace
logic-train: $(LOGIC_BENCH)
	$(LOGIC_BENCH) +case=train +params=tests/cases/model_$(CORNER).params \
	    +out=$(LOGIC_BUILD)/train_$(CORNER).txt +trace=$(LOGIC_BUILD)/trace_$(CORNER).txt
	@cat $(LOGIC_BUILD)/train_$(CORNER).txt

# training trace figure of the tt corner
logic-trace: $(VENV)/ready
	$(MAKE) --no-print-directory logic-train CORNER=tt
	$(PYTHON) tb/plot_training.py $(LOGIC_BUILD)/trace_tt.txt doc/training_trace.png \
	    --command "make logic-trace, tt model parameters"

# ---- Sweeps ------------------------------------------------------------------

SWEEP        := build/sweep
COLLECT      := $(PYTHON) -m sweep.collect
LANE_SOURCE  := transistor level, eqlatch_pair extracted (C only), other blocks schematic
MODEL_SOURCE := C++ model from the corner's characterisation (eqlatch_pair extracted)
LANE_BITS    := 320

.PHONY: sweep sweep-phase sweep-channel sweep-bathtub sweep-pvt

# Every part runs even after another fails, and the status is kept. The
# channel run's two decks leave a core, so the model benches take it.
MODEL_JOBS ?= 3

sweep: $(VENV)/ready build-all $(MODEL_DIR)/bathtub
	@mkdir -p $(SWEEP)
	@status=0; started=$$(date +%s); \
	$(MAKE) --no-print-directory sweep-phase || { echo "FAILED sweep-phase"; status=1; }; \
	$(MAKE) --no-print-directory sweep-channel > $(SWEEP)/sweep-channel.out 2>&1 & channel=$$!; \
	$(MAKE) --no-print-directory sweep-bathtub MODEL_JOBS=1 || { echo "FAILED sweep-bathtub"; status=1; }; \
	wait $$channel || { echo "FAILED sweep-channel"; status=1; }; \
	cat $(SWEEP)/sweep-channel.out; \
	$(MAKE) --no-print-directory sweep-offset-drift || { echo "FAILED sweep-offset-drift"; status=1; }; \
	$(MAKE) --no-print-directory sweep-drift-eye || { echo "FAILED sweep-drift-eye"; status=1; }; \
	$(MAKE) --no-print-directory powerup || { echo "FAILED powerup"; status=1; }; \
	$(MAKE) --no-print-directory sweep-duty || { echo "FAILED sweep-duty"; status=1; }; \
	echo "make sweep took $$(( ($$(date +%s) - started) / 60 )) min"; \
	exit $$status

# R9: one training a corner, the decks at the trained phase and 1/16 UI either side
sweep-phase: build-all
	@mkdir -p $(SWEEP)
	@status=0; \
	for corner in tt ss ff; do \
	    command="signoff sim $(CONFIG) lane --corner $$corner --at phase_sixteenths=1"; \
	    $$command --out $(SWEEP)/phase-$$corner > $(SWEEP)/phase-$$corner.log 2>&1; \
	    $(COLLECT) --log $(SWEEP)/phase-$$corner.log --runs $(SWEEP)/phase-$$corner/spec/lane \
	        --bench lane --command "$$command" --corner $$corner --source "$(LANE_SOURCE)" \
	        --bits $(LANE_BITS) --phase-peak --out $(SWEEP)/phase-$$corner.txt || status=1; \
	done; \
	exit $$status

# the 19 dB channel at tt, trained on its own pulse, with the taps as trained and at zero
sweep-channel: build-all
	@mkdir -p $(SWEEP)
	@command="signoff sim $(CONFIG) lane --corner tt --at channel_db=19 --at dfe_off=1"; \
	$$command --out $(SWEEP)/channel-tt > $(SWEEP)/channel-tt.log 2>&1; \
	$(COLLECT) --log $(SWEEP)/channel-tt.log --runs $(SWEEP)/channel-tt/spec/lane \
	    --bench lane --command "$$command" --corner tt --source "$(LANE_SOURCE)" \
	    --bits $(LANE_BITS) --out $(SWEEP)/channel-tt.txt

# statistical eye at 1e-12 and the bathtub of each corner, from the model bench's training
sweep-bathtub: build-all $(MODEL_DIR)/bathtub
	@mkdir -p $(SWEEP)
	@command="signoff sim $(CONFIG) model --corner tt,ss,ff -j $(MODEL_JOBS)"; \
	status=0; \
	$$command --out $(SWEEP)/model > $(SWEEP)/model.log 2>&1; \
	$(COLLECT) --log $(SWEEP)/model.log --runs $(SWEEP)/model/spec/model --bench model \
	    --command "$$command" --corner tt,ss,ff --source "$(MODEL_SOURCE)" \
	    --out $(SWEEP)/model.txt || status=1; \
	$(PYTHON) -m sweep.bathtub tt=$(SWEEP)/model/spec/model/tt ss=$(SWEEP)/model/spec/model/ss \
	    ff=$(SWEEP)/model/spec/model/ff --curves $(SWEEP) --out doc/bathtub.png \
	    --command "make sweep-bathtub: $$command, model" > $(SWEEP)/bathtub.txt || status=1; \
	cat $(SWEEP)/bathtub.txt; \
	exit $$status

# The transistor lane, trained at each point, over process, supply and
# temperature. ss points keep the corner's high resistors and capacitors and ff
# points the low ones. 27 runs of about 20 CPU minutes each.
PVT_JOBS ?= $(NPROC)

sweep-pvt: build-all
	@mkdir -p $(SWEEP)
	@command="signoff sim $(CONFIG) lane --corner tt,ss,ff --at vdd=1.71,1.8,1.89 --at temp=-40,27,105 -j $(PVT_JOBS)"; \
	status=0; \
	$$command --out $(SWEEP)/pvt > $(SWEEP)/pvt.log 2>&1 || status=1; \
	$(COLLECT) --log $(SWEEP)/pvt.log --runs $(SWEEP)/pvt/spec/lane --bench lane --command "$$command" \
	    --corner tt,ss,ff --source "$(LANE_SOURCE)" --bits $(LANE_BITS) --out $(SWEEP)/pvt.txt || status=1; \
	tail -n 3 $(SWEEP)/pvt.log; \
	$(PYTHON) -m sweep.pvt $(SWEEP)/pvt.txt --table doc/pvt_table.rst --png doc/pvt_eye.png || status=1; \
	exit $$status

# Trim found at one end of the temperature range and read at the other, on a
# few mismatch samples. The wider triangle keeps a drifted threshold in range.
# It reruns only when a circuit or the bench is newer than its last good run.
DRIFT_SAMPLES ?= 4
DRIFT_RAMP    := --at span=0.064 --at steps=40
DRIFT_INPUTS  := $(wildcard blocks/*.spice slice/*.spice layout/eqlatch_pair.tcl) benches/offset.sp \
                 signoff/etalon.toml

.PHONY: sweep-offset-drift

sweep-offset-drift: $(SWEEP)/offset-drift.done

$(SWEEP)/offset-drift.done: $(DRIFT_INPUTS)
	@$(MAKE) --no-print-directory build-all
	@mkdir -p $(SWEEP)
	@rm -f $@
	@status=0; \
	for side in cold hot; do \
	    if [ $$side = cold ]; then ends="--at temp=-40 --at temp_step=145"; \
	    else ends="--at temp=105 --at temp_step=-145"; fi; \
	    command="signoff sim $(CONFIG) offset --corner tt --samples $(DRIFT_SAMPLES) -j 2 $$ends $(DRIFT_RAMP)"; \
	    $$command --out $(SWEEP)/offset-$$side > $(SWEEP)/offset-$$side.log 2>&1; \
	    $(COLLECT) --log $(SWEEP)/offset-$$side.log --runs $(SWEEP)/offset-$$side/spec/offset \
	        --bench offset --command "$$command" --corner tt --source "$(LANE_SOURCE)" \
	        --out $(SWEEP)/offset-$$side.txt || status=1; \
	    tail -n 3 $(SWEEP)/offset-$$side.log; \
	done; \
	[ $$status = 0 ] && touch $@; \
	exit $$status

# Design review S2: the lane at tt with its temperature at one end of the range
# and the codes and phase trained at the other end. Each end first trains and
# runs on its own; the cross runs then take the other end's codes.
drift_codes = $$(sed -n 's/^code_\([a-z0-9_]*\) = \(-\{0,1\}[0-9]*\)$$/--at code_\1=\2/p; s/^phase_ps = \([0-9.]*\)$$/--at given_phase_ps=\1/p' $(1))

sweep-drift-eye: sweep-drift-train
	@$(MAKE) --no-print-directory sweep-drift-cross

sweep-drift-train: build-all
	@mkdir -p $(SWEEP)
	@for end in cold hot; do \
	    temp=$$([ $$end = cold ] && echo -40 || echo 105); \
	    signoff sim $(CONFIG) lane --corner tt --at temp=$$temp --out $(SWEEP)/drift-$$end \
	        > $(SWEEP)/drift-$$end.log 2>&1 & \
	done; \
	wait

# signoff names each run's folder after its corner and --at values
sweep-drift-cross: build-all
	@status=0; \
	for end in cold hot; do \
	    other=$$([ $$end = cold ] && echo hot || echo cold); \
	    temp=$$([ $$end = cold ] && echo -40 || echo 105); \
	    codes="$(call drift_codes,$(SWEEP)/drift-$$other/spec/lane/tt*/command.log)"; \
	    [ -n "$$codes" ] || { echo "FAILED drift-$$other gave no codes"; status=1; continue; }; \
	    signoff sim $(CONFIG) lane --corner tt --at temp=$$temp $$codes --out $(SWEEP)/drift-$$end-with-$$other \
	        > $(SWEEP)/drift-$$end-with-$$other.log 2>&1 & \
	done; \
	wait; \
	for run in cold hot cold-with-hot hot-with-cold; do \
	    grep -h -E '^(errors|bits|eye_mv|phase_ps|code_[a-z0-9_]+) = ' $(SWEEP)/drift-$$run/spec/lane/tt*/command.log \
	        > $(SWEEP)/drift-$$run.txt 2>/dev/null && grep -q '^eye_mv = ' $(SWEEP)/drift-$$run.txt \
	        || { echo "FAILED drift-$$run"; status=1; }; \
	    echo "drift-$$run: $$(tr '\n' ' ' < $(SWEEP)/drift-$$run.txt)"; \
	done; \
	exit $$status

# Input common mode from power-up with discharged coupling, to the start of
# offset calibration, at each corner and on mismatch samples at tt
POWERUP_SAMPLES ?= 12

powerup: build-all
	@mkdir -p build/sweep
	@status=0; \
	for corner in tt ss ff; do \
	    signoff sim $(CONFIG) powerup --corner $$corner --out build/sweep/powerup-$$corner \
	        > build/sweep/powerup-$$corner.log 2>&1 || status=1; \
	    tail -n 2 build/sweep/powerup-$$corner.log; \
	done; \
	signoff sim $(CONFIG) powerup --corner tt --samples $(POWERUP_SAMPLES) -j 2 \
	    --out build/sweep/powerup-mismatch > build/sweep/powerup-mismatch.log 2>&1 || status=1; \
	tail -n 2 build/sweep/powerup-mismatch.log; \
	exit $$status

# Clock duty-cycle error at the latches, on mismatch samples at tt and with a
# 10 ps duty error of the source at each corner
DUTY_SAMPLES ?= 30

sweep-duty: build-all
	@mkdir -p build/sweep
	@status=0; \
	signoff sim $(CONFIG) clkbuf --corner tt --samples $(DUTY_SAMPLES) -j 2 \
	    --out build/sweep/duty-mismatch > build/sweep/duty-mismatch.log 2>&1 || status=1; \
	tail -n 2 build/sweep/duty-mismatch.log; \
	for corner in tt ss ff; do \
	    signoff sim $(CONFIG) clkbuf --corner $$corner --at in_skew=-10p,0,10p \
	        --out build/sweep/duty-$$corner > build/sweep/duty-$$corner.log 2>&1 || status=1; \
	    tail -n 4 build/sweep/duty-$$corner.log; \
	done; \
	exit $$status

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

# ---- Model check --------------------------------------------------------------

# The model bench at one corner, its exit status that of its rows there. As a
# fault it runs twice, on a clean copy and on the faulty one, after every row
# and beside at most two one-thread faults, so it takes three decks side by
# side where six cores or more are free to it.
MODEL_CHECK_JOBS := $(shell [ $(NPROC) -ge 6 ] && echo 3 || echo 1)

model-check: build-all
	ETALON_DECK_JOBS=$(MODEL_CHECK_JOBS) signoff sim $(CONFIG) model --corner $(CORNER) --out build/model-check

# ---- Model parameters --------------------------------------------------------

.PHONY: model-params model-check

# the model bench at each corner, keeping its parameter file for the logic bench
model-params: build-all
	@for corner in tt ss ff; do \
	    ETALON_MODEL_RUN="signoff sim $(CONFIG) model --corner $$corner, make model-params" \
	        signoff sim $(CONFIG) model --corner $$corner || exit 1; \
	    cp build/signoff/etalon.sim.model/spec/model/$$corner/model_$$corner.params tests/cases/ || exit 1; \
	done

# ---- IBIS --------------------------------------------------------------------

.PHONY: ibis

# ibis/etalon_rx.ibs and its stored runs, from rx_term at tt, ss and ff
ibis: $(VENV)/ready
	$(PYTHON) -m ibis.generate

# ---- Layout ------------------------------------------------------------------

.PHONY: layout layout-draw layout-extract layout-png

LAYOUT_DIR   := build/layout
MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout-draw:
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $(LAYOUT_DIR)/eqlatch_pair.gds
	LAYOUT_OUT=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/eqlatch_pair.tcl \
	    > $(LAYOUT_DIR)/magic.log 2>&1 || { tail -n 20 $(LAYOUT_DIR)/magic.log >&2; exit 1; }
	@test -s $(LAYOUT_DIR)/eqlatch_pair.gds || { tail -n 20 $(LAYOUT_DIR)/magic.log >&2; exit 1; }
	@grep '^eqlatch_pair:' $(LAYOUT_DIR)/magic.log

# Magic writes each finger as a device; the merged netlist is the one simulated
layout-extract: layout-draw
	signoff extract layout/extract.toml eqlatch_pair
	python3 layout/merge_fingers.py build/extracted/eqlatch_pair.spice $(LAYOUT_DIR)/eqlatch_pair.spice

layout: layout-extract
	signoff run signoff/eqlatch_pair.toml

layout-png: layout-draw
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_DIR)/eqlatch_pair.gds doc/eqlatch_pair_layout.png

# ---- Datasheet ---------------------------------------------------------------

.PHONY: datasheet datasheet-power

# RUN names the runs under build/signoff, such as "make test, commit 42b7dc8, 2026-12-20".
# POWER_RUN adds the power bench's run in build/signoff-power as a run of its own.
DATASHEET_VALUES := $(wildcard build/signoff/*/spec/values.csv)
DATASHEET_POWER  := build/signoff-power/spec/values.csv

datasheet: $(VENV)/ready
	@test -n "$(RUN)" || { echo 'make datasheet needs RUN="command, commit, date"' >&2; exit 1; }
	@test -n "$(DATASHEET_VALUES)" || { echo "make datasheet: no build/signoff/*/spec/values.csv; make test writes them" >&2; exit 1; }
	$(PYTHON) doc/datasheet.py --run "$(RUN)" --out doc/datasheet_figures.rst \
	    $(if $(POWER_RUN),--also $(DATASHEET_POWER) "$(POWER_RUN)") $(DATASHEET_VALUES)

datasheet-power: $(VENV)/ready
	signoff sim $(CONFIG) power --corner tt --out build/signoff-power

# ---- Tests -------------------------------------------------------------------

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# No more runs than cores are live at once. Every bench is one thread at a
# time (ETALON_DECK_JOBS=1 keeps a command bench's decks in turn), the routed
# logic is built first on every core, and the configurations run one after
# the other, each with as many jobs as cores.
SIGNOFF_JOBS ?= $(NPROC)
FLOW_CORES   ?= $(shell n=$(NPROC); echo $$(( n > 8 ? 8 : n )))

signoff: $(VENV)/ready
	@mkdir -p build
	@FLOW_CORES=$(FLOW_CORES) $(MAKE) --no-print-directory flow-route \
	    || echo "make signoff: the routed logic did not build, so the flow bench runs it again"
	@status=0; \
	for config in $(CONFIGS); do \
	    log=build/signoff-$$(basename $$config .toml).log; \
	    ETALON_DECK_JOBS=1 signoff run -j $(SIGNOFF_JOBS) $$config > $$log 2>&1; \
	    cat $$log; \
	    tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# every model and bench binary before the runs, so no corner builds them
build-all: $(VENV)/ready model logic-build layout-extract ami

test: pytest build-all
	@mkdir -p build
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory cpu-table || status=1; \
	exit $$status

# CPU minutes by bench of the last signoff run of each configuration
cpu-table: $(VENV)/ready
	@echo "---- CPU time by bench ----"
	@$(PYTHON) doc/cpu_table.py $(foreach config,$(CONFIGS),$(basename $(notdir $(config)))=build/signoff/$(basename $(notdir $(config)))) \
	    --cores 2 --cores $(NPROC)

clean:
	rm -rf build spec
