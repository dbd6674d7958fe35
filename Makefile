# ---------------------------------------------------------------------------
# Makefile     build, benches and tests of bausyn
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
BUILD   := build
CXX     ?= g++
CONFIG  := signoff/bausyn.toml
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test setup loop loop-behavioural loop-full ring review plots datasheet crossings clean
all:

include src/build.mk
include rtl/build.mk
-include model/build.mk
-include verif/build.mk

# ---------------------------------------------------------------------------
# Set-up of a fresh machine
# ---------------------------------------------------------------------------

setup:
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }
	@dpkg -s libfftw3-dev libeigen3-dev >/dev/null 2>&1 || { apt-get update -qq && apt-get install -y -qq libfftw3-dev libeigen3-dev; }

# ---------------------------------------------------------------------------
# Main job: the closed loop at one corner, with its figures and plot
# ---------------------------------------------------------------------------

# signoff sim exits non-zero when a row of the bench misses its limit. The
# target still copies the plots of such a run, and fails only where the run
# printed no frequency error.
LOOP_RUN = $(BUILD)/signoff/bausyn.sim.loop/spec/loop/$(CORNER)

loop: setup all
	-signoff sim $(CONFIG) loop --corner $(CORNER)
	grep -q '^freq_error_ppm = ' $(LOOP_RUN)/command.log
	cp $(LOOP_RUN)/lock.png doc/plots/lock_$(CORNER).png
	cp $(LOOP_RUN)/step.png doc/plots/step_$(CORNER).png

# Settling run alone, behavioural ring and divider
loop-behavioural: setup all
	-LOOP_PART=settle signoff sim $(CONFIG) loop --corner $(CORNER)
	grep -q '^freq_error_ppm = ' $(LOOP_RUN)/command.log

# Whole 128-cycle run with every block on transistors, under a configuration
# with longer time-outs
FULL_CONFIG := benches/loop_full.toml
FULL_RUN     = $(BUILD)/signoff/loop_full.sim.loop/spec/loop/$(CORNER)

loop-full: setup all
	-LOOP_PART=full signoff sim $(FULL_CONFIG) loop --corner $(CORNER)
	grep -q '^full_freq_error_ppm = ' $(FULL_RUN)/command.log
	mkdir -p $(BUILD)/loop-full
	cp $(FULL_RUN)/command.log $(BUILD)/loop-full/loop_$(CORNER).log
	cp $(FULL_RUN)/full_lock.png $(BUILD)/loop-full/full_lock_$(CORNER).png

# ---------------------------------------------------------------------------
# Logic libraries of the loop runs
# ---------------------------------------------------------------------------
# N.F, the MASH start state and the calibration mode are built in. The start
# state is the one 32 steps after a reset at N.F = 23 + 1/64, so the moduli
# alternate about N from the first step. Each library folder keeps the
# values in a file that the loop bench reads.

LOOP_N        := 23
LOOP_F        := 16384
LOOP_ACC1     := 524288
LOOP_ACC2     := 262144
LOOP_CAL_MODE := 2
LOOP_GENERICS := -GN=$(LOOP_N) -GF=$(LOOP_F) -GACC1=$(LOOP_ACC1) -GACC2=$(LOOP_ACC2) \
                 -GCAL_MODE=$(LOOP_CAL_MODE)

all: $(COSIM_DIR)/loop_osc.so $(COSIM_DIR)/loop_run.so

# vlnggen names its library after the first .v source and quits with status
# zero on errors, so each library is built in a folder of its own, checked
# for its port widths and renamed here.
# $(1): library, $(2): top module, $(3): sources, $(4): input container (_ where
# vlnggen writes none for a 32-bit one), top input bit and top output bit
define loop_library
	rm -rf $(COSIM_DIR)/$(1) $(COSIM_DIR)/$(1).so
	mkdir -p $(COSIM_DIR)/$(1)
	ln -s ../src $(COSIM_DIR)/$(1)/src
	cd $(COSIM_DIR)/$(1) && ngspice vlnggen -- --top-module $(2) $(LOOP_GENERICS) $(abspath $(3)) \
	    > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $(COSIM_DIR)/$(1)/.so || (cat $(COSIM_DIR)/$(1)/vlnggen.log; false)
	grep -qx 'VL_DATA($(subst _,,$(word 1,$(4))),din,$(word 2,$(4)),0)' $(COSIM_DIR)/$(1)/_obj_dir/inputs.h
	grep -qx 'VL_DATA(64,dout,$(word 3,$(4)),0)' $(COSIM_DIR)/$(1)/_obj_dir/outputs.h
	printf 'n = %s\nf = %s\nacc1 = %s\nacc2 = %s\ncal_mode = %s\n' $(LOOP_N) $(LOOP_F) \
	    $(LOOP_ACC1) $(LOOP_ACC2) $(LOOP_CAL_MODE) > $(COSIM_DIR)/$(1)/generics
	mv $(COSIM_DIR)/$(1)/.so $(COSIM_DIR)/$(1).so
endef

$(COSIM_DIR)/loop_osc.so: benches/loop_logic_osc.sv $(LOGIC_TOP) $(LOGIC_RTL) $(COSIM_DIR)/src/verilator_shim.cpp Makefile
	$(call loop_library,loop_osc,loop_logic_osc,$(filter %.sv,$^),16 15 57)

$(COSIM_DIR)/loop_run.so: $(LOGIC_TOP) $(LOGIC_RTL) $(COSIM_DIR)/src/verilator_shim.cpp Makefile
	$(call loop_library,loop_run,loop_logic,$(filter %.sv,$^),_ 16 54)

ring:
	signoff sim $(CONFIG) ring --corner $(CORNER)

# $(call keep_log,BENCH,CORNER,FOLDER) copies the log of a bench's run at one
# corner to FOLDER/BENCH_CORNER.log, since a new run of the bench empties its
# folder.
keep_log = cp $(BUILD)/signoff/bausyn.sim.$(1)/spec/$(1)/$(2)/run.log $(3)/$(1)_$(2).log

# Plots for the datasheet: tuning curves from the ring bench at every corner,
# and the lock transient copied by the loop target
plots: setup
	mkdir -p $(BUILD)/plots
	for corner in tt ss ff; do \
	    signoff sim $(CONFIG) ring --corner $$corner; \
	    $(call keep_log,ring,$$corner,$(BUILD)/plots) || exit 1; \
	done
	bash scripts/plot_tuning.sh $(BUILD)/plots doc/plots/tuning.png

# ---------------------------------------------------------------------------
# Datasheet tables and plots from a signoff run
# ---------------------------------------------------------------------------
# RUN is the folder build/signoff/bausyn of a whole signoff run. The phase
# noise and spur plots are the model bench's at ss, where the random-jitter
# rows are, and every plot names the commit of the run.

DATASHEET_LOGS := $(BUILD)/datasheet

datasheet: setup
	@test -n "$(RUN)" || { echo "make datasheet needs RUN=path/to/build/signoff/bausyn" >&2; exit 1; }
	python3 scripts/datasheet.py $(RUN) doc/datasheet_tables.rst
	commit=$$(git -C $(RUN)/../../.. rev-parse --short HEAD) && \
	bash scripts/plot_phase_noise.sh $(RUN)/spec/model/ss doc/plots/phase_noise_ss.png "model bench, commit $$commit" && \
	bash scripts/plot_spur.sh $(RUN)/spec/model/ss doc/plots/spur_ss.png "model bench, commit $$commit" && \
	rm -rf $(DATASHEET_LOGS) && mkdir -p $(DATASHEET_LOGS) && \
	for corner in tt ss ff; do \
	    cp $(RUN)/spec/ring/$$corner/run.log $(DATASHEET_LOGS)/ring_$$corner.log || exit 1; \
	done && \
	bash scripts/plot_tuning.sh $(DATASHEET_LOGS) doc/plots/tuning.png "ring bench, commit $$commit"
	cp $(RUN)/spec/loop/tt/lock.png doc/plots/lock_tt.png
	for corner in tt ss ff; do cp $(RUN)/spec/loop/$$corner/step.png doc/plots/step_$$corner.png || exit 1; done

# ---------------------------------------------------------------------------
# Review benches, at the corners of the design review
# ---------------------------------------------------------------------------

review: $(COSIM_DIR)/sensor_chop_logic.so
	mkdir -p $(BUILD)/review
	for corner in ss ff; do \
	    signoff sim $(CONFIG) pump --corner $$corner || exit 1; \
	    $(call keep_log,pump,$$corner,$(BUILD)/review) || exit 1; \
	done
	for bench in sensor sensor_hold sensor_chop; do \
	    for corner in tt ss ff; do \
	        signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	        $(call keep_log,$$bench,$$corner,$(BUILD)/review) || exit 1; \
	    done; \
	done
	for corner in tt ss ff; do \
	    signoff sim $(CONFIG) pump_spread --corner $$corner || exit 1; \
	    cp $(BUILD)/signoff/bausyn.sim.pump_spread/spec/pump_spread/$$corner/command.log \
	       $(BUILD)/review/pump_spread_$$corner.log || exit 1; \
	done

# Logic and behavioural divider of the sensor chop bench, built with the
# loop runs' settings
$(COSIM_DIR)/sensor_chop_logic.so: benches/sensor_chop_logic.sv benches/loop_logic_osc.sv $(LOGIC_TOP) \
                                   $(LOGIC_RTL) $(COSIM_DIR)/src/verilator_shim.cpp Makefile
	$(call loop_library,sensor_chop_logic,sensor_chop_logic,$(filter %.sv,$^),16 15 46)

# ---------------------------------------------------------------------------
# Block benches at the corner crossings
# ---------------------------------------------------------------------------
# Slow and cold, fast and hot at the low supply, and passives spread against
# the transistors, under benches/crossings.toml. The logs, signoff's output
# and a summary go to build/crossings. A missed row is recorded there, and
# the target fails only where a run failed.

crossings: setup all
	bash scripts/crossings.sh

# Sensor fit deck against a sensor of known keys
.PHONY: test-fit-sensor
test: test-fit-sensor

test-fit-sensor:
	bash tests/fit_sensor_test.sh

# Preset bench and fit deck against an ideal preset of known keys
.PHONY: test-preset
test: test-preset

test-preset:
	bash tests/preset_test.sh

# Noise bench's pump deck on diodes of known noise, and inputs that must fail
.PHONY: test-noise
test: test-noise

test-noise:
	bash tests/noise_test.sh

# Pump spread deviations and worst seed on tables of known values, and tables
# that must fail
.PHONY: test-pump-spread
test: test-pump-spread

test-pump-spread:
	bash tests/pump_spread_test.sh

# Gain steps of the model bench on laws of known steps, and inputs that must fail
.PHONY: test-gain-steps
test: test-gain-steps

test-gain-steps:
	bash tests/gain_steps_test.sh

# Flow figures from a finished flow of known values, and reports that must fail
.PHONY: test-flow-figures
test: test-flow-figures

test-flow-figures:
	bash tests/flow_figures_test.sh

# Stock ORFS flow of the logic, outside sign-off
.PHONY: flow
flow:
	bash flow/run.sh $(BUILD)/flow

# ---------------------------------------------------------------------------
# Tests: unit tests, then sign-off of every configuration
# ---------------------------------------------------------------------------

test: setup all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
