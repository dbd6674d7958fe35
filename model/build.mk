# ---------------------------------------------------------------------------
# build.mk     Loop model, its command-line tool and tests
# ---------------------------------------------------------------------------

.PHONY: model test-model
all: model
test: test-model

MODEL_FLAGS     := -O2 -std=c++17 -Wall -Wextra -MMD -MP
MODEL_OBJ       := $(BUILD)/obj/model
MODEL_LOGIC     := $(BUILD)/model/logic
MODEL_RTL       ?= $(wildcard rtl/*.sv)
VERILATOR_ROOT  ?= $(shell verilator --getenv VERILATOR_ROOT)
MODEL_INCLUDES  := -Imodel -Ilib -isystem /usr/include/eigen3 -isystem $(MODEL_LOGIC) \
                   -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
MODEL_LIBS      := $(MODEL_LOGIC)/libVbausyn_logic.a $(MODEL_LOGIC)/libverilated.a -lfftw3 -pthread

MODEL_CORE      := params blocks filter sensor logic loop margin spur jitter scenarios
MODEL_CORE_OBJ  := $(MODEL_CORE:%=$(MODEL_OBJ)/model/%.o)
MODEL_MEASURE   := $(MEASURE_OBJ)/lib/loop_measure.o $(MEASURE_OBJ)/lib/edges.o
MODEL_TESTS     := $(BUILD)/tests/model_test $(BUILD)/tests/spur_test

# ---------------------------------------------------------------------------
# Verilated logic
# ---------------------------------------------------------------------------
# The library is built single-threaded, with the C++ optimisation raised from
# Verilator's default -Os, since the model spends most of its time in it.

$(MODEL_LOGIC)/libVbausyn_logic.a: model/logic.vlt $(MODEL_RTL)
	rm -rf $(MODEL_LOGIC)
	mkdir -p $(MODEL_LOGIC)
	verilator --cc --build -j 1 --top-module bausyn_logic -Mdir $(MODEL_LOGIC) \
	    -MAKEFLAGS OPT_FAST=-O2 -MAKEFLAGS OPT_GLOBAL=-O2 $^ > $(MODEL_LOGIC)/verilator.log 2>&1 \
	    || { cat $(MODEL_LOGIC)/verilator.log; false; }
	test -f $(MODEL_LOGIC)/libverilated.a

$(MODEL_LOGIC)/libverilated.a: $(MODEL_LOGIC)/libVbausyn_logic.a

# ---------------------------------------------------------------------------
# Tool
# ---------------------------------------------------------------------------

model: $(BUILD)/bin/bausynmodel $(BUILD)/bin/jitter

$(BUILD)/bin/bausynmodel: $(MODEL_OBJ)/model/bausynmodel.o $(MODEL_CORE_OBJ) $(MODEL_MEASURE) \
                          $(MODEL_LOGIC)/libVbausyn_logic.a
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -o $@ $(filter %.o,$^) $(MODEL_LIBS)

# The jitter budget needs the fitted blocks and not the logic
JITTER_OBJ := $(MODEL_OBJ)/model/jitter.o $(MODEL_OBJ)/model/params.o $(MODEL_OBJ)/model/blocks.o

$(BUILD)/bin/jitter: $(MODEL_OBJ)/model/jitter_tool.o $(JITTER_OBJ)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -o $@ $^ -lfftw3

$(MODEL_OBJ)/model/%.o: model/%.cpp $(MODEL_LOGIC)/libVbausyn_logic.a
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) $(MODEL_INCLUDES) -c -o $@ $<

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

test-model: $(BUILD)/bin/bausynmodel $(MODEL_TESTS) $(BUILD)/bin/jitter $(BUILD)/tests/jitter_test
	$(BUILD)/tests/model_test $(BUILD)/bin/bausynmodel tests/cases $(BUILD)/tests/model
	$(BUILD)/tests/spur_test $(BUILD)/bin/bausynmodel tests/cases $(BUILD)/tests/spur
	$(BUILD)/tests/jitter_test $(BUILD)/bin/jitter $(BUILD)/bin/bausynmodel tests/cases $(BUILD)/tests/jitter

$(MODEL_TESTS): $(BUILD)/tests/%: $(MODEL_OBJ)/tests/%.o $(MODEL_CORE_OBJ) $(MODEL_MEASURE) \
                                  $(MODEL_LOGIC)/libVbausyn_logic.a
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -o $@ $(filter %.o,$^) $(MODEL_LIBS)

$(BUILD)/tests/jitter_test: $(MODEL_OBJ)/tests/jitter_test.o $(JITTER_OBJ)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -o $@ $^ -lfftw3

$(MODEL_OBJ)/tests/%_test.o: tests/%_test.cpp $(MODEL_LOGIC)/libVbausyn_logic.a
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) $(MODEL_INCLUDES) -Itests -c -o $@ $<

-include $(wildcard $(MODEL_OBJ)/model/*.d $(MODEL_OBJ)/tests/*.d)
