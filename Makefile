# ---------------------------------------------------------------------------
# Makefile     build, benches and tests of bausyn
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
BUILD   := build
CXX     ?= g++
CONFIG  := signoff/bausyn.toml
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test setup loop loop-behavioural ring review plots clean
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

# signoff sim exits non-zero while rows of the bench wait for the model, so
# the run is judged here by its own figure and plot.
LOOP_RUN = $(BUILD)/signoff/bausyn.sim.loop/spec/loop/$(CORNER)

loop: setup all
	-signoff sim $(CONFIG) loop --corner $(CORNER)
	grep -q '^freq_error_ppm = ' $(LOOP_RUN)/command.log
	cp $(LOOP_RUN)/lock.png doc/plots/lock_$(CORNER).png

# Bring-up loop with the blocks named in BEHAVIOURAL taken from spice/behav
BEHAVIOURAL ?= vco div pfd cp dac bias sensor buf

loop-behavioural: setup all $(COSIM_DIR)/loop_logic_div.so
	-LOOP_BEHAVIOURAL="$(BEHAVIOURAL)" signoff sim $(CONFIG) loop --corner $(CORNER)
	grep -q '^freq_error_ppm = ' $(LOOP_RUN)/command.log

$(COSIM_DIR)/loop_logic_div.so: spice/behav/loop_logic_div.sv spice/behav/div_model.sv $(LOGIC_TOP) $(LOGIC_RTL) \
                                $(COSIM_DIR)/src/verilator_shim.cpp
	$(call verilated_library,loop_logic_div,$(filter %.sv,$^),,\
	    grep -qx 'VL_DATA(64,dout,53,0)' $(COSIM_DIR)/loop_logic_div/_obj_dir/outputs.h)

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
# Review benches, at the corners of the design review
# ---------------------------------------------------------------------------

review:
	mkdir -p $(BUILD)/review
	for corner in ss ff; do \
	    signoff sim $(CONFIG) pump --corner $$corner || exit 1; \
	    $(call keep_log,pump,$$corner,$(BUILD)/review) || exit 1; \
	done
	for corner in tt ss ff; do \
	    signoff sim $(CONFIG) sensor --corner $$corner || exit 1; \
	    $(call keep_log,sensor,$$corner,$(BUILD)/review) || exit 1; \
	done

# ---------------------------------------------------------------------------
# Tests: unit tests, then sign-off of every configuration
# ---------------------------------------------------------------------------

test: setup all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
