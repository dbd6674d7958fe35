# ---------------------------------------------------------------------------
# build.mk     Verilated logic for the loop run
# ---------------------------------------------------------------------------

LOGIC_MODULES := sync_bit reset_sync cdc_bundle div_count mash requant dac_word lms ssc \
                 band_search lock_detect sequencer regs bausyn_logic
LOGIC_RTL     := $(LOGIC_MODULES:%=rtl/%.sv)
LOGIC_TOP     := benches/loop_logic.sv
LOGIC_TESTS   := mash requant dac_word lms ssc band_search lock_detect sequencer regs cdc_bundle bausyn_logic reset
COSIM_DIR     := $(BUILD)/cosim
LOGIC_RUN     := $(BUILD)/tests/logic
NGSPICE_SRC   ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts/src

.PHONY: test-logic lint-logic synth-logic
test: test-logic synth-logic

# ---------------------------------------------------------------------------
# d_cosim library
# ---------------------------------------------------------------------------
# The shim that ngspice ships shifts a plain int when it packs a port into
# bits, so every bit above 31 of the 55-bit output vector comes out wrong. A
# copy with 64-bit shifts is built instead. vlnggen finds it because the
# current directory leads ngspice's source path. The libraries themselves are
# built by the Makefile's loop_library.

$(COSIM_DIR)/src/verilator_shim.cpp: $(NGSPICE_SRC)/verilator_shim.cpp
	rm -rf $(COSIM_DIR)/src
	mkdir -p $(COSIM_DIR)
	cp -r $(NGSPICE_SRC) $(COSIM_DIR)/src
	sed -i 's/(1 << /(1ULL << /g' $@
	grep -q '(1ULL << ' $@
	! grep -q '(1 << ' $@

# ---------------------------------------------------------------------------
# Short tests
# ---------------------------------------------------------------------------

lint-logic:
	for module in $(LOGIC_MODULES); do \
	    verilator --lint-only -Wall --top-module $$module $(LOGIC_RTL) || exit 1; \
	done
	verilator --lint-only -Wall --top-module loop_logic $(LOGIC_TOP) $(LOGIC_RTL)

$(LOGIC_RUN)/tb_%.vvp: tests/logic/tb_%.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_RUN)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $< $(LOGIC_RTL)

test-logic: lint-logic $(LOGIC_TESTS:%=$(LOGIC_RUN)/tb_%.vvp)
	for test in $(LOGIC_TESTS); do \
	    vvp -n $(LOGIC_RUN)/tb_$$test.vvp > $(LOGIC_RUN)/tb_$$test.log || { cat $(LOGIC_RUN)/tb_$$test.log; exit 1; }; \
	    cat $(LOGIC_RUN)/tb_$$test.log; \
	    grep -qx "tb_$$test: PASS" $(LOGIC_RUN)/tb_$$test.log || exit 1; \
	done

# ---------------------------------------------------------------------------
# Synthesis check
# ---------------------------------------------------------------------------
# Generic cells only, to show that every module maps to flip-flops and gates
# with no latch and no undriven net.

SYNTH_DIR := $(BUILD)/synth

synth-logic: $(LOGIC_RTL)
	mkdir -p $(SYNTH_DIR)
	yosys -q -l $(SYNTH_DIR)/yosys.log -p "read_slang $(LOGIC_RTL); synth -top bausyn_logic; \
	    check -assert; select -assert-none t:\$$_DLATCH_* t:\$$_SR_* t:\$$dlatch t:\$$sr; stat" \
	    > /dev/null || { tail -20 $(SYNTH_DIR)/yosys.log; exit 1; }
	grep -E '^ +[0-9]+ cells$$' $(SYNTH_DIR)/yosys.log | tail -1
