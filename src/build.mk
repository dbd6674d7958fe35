# ---------------------------------------------------------------------------
# build.mk     C++ measurement tools and their tests
# ---------------------------------------------------------------------------

.PHONY: cpp test-cpp
all: cpp
test: test-cpp

MEASURE_FLAGS := -O2 -std=c++17 -Wall -Wextra -MMD -MP -Ilib
MEASURE_OBJ   := $(BUILD)/obj/measure
MEASURE_LIB   := $(MEASURE_OBJ)/src/wrdata.o $(MEASURE_OBJ)/lib/edges.o $(MEASURE_OBJ)/src/vcd.o \
                 $(MEASURE_OBJ)/src/loop_checks.o \
                 $(MEASURE_OBJ)/lib/loop_measure.o
MEASURE_TESTS := $(BUILD)/tests/edges_test $(BUILD)/tests/loopmeasure_test

# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------

cpp: $(BUILD)/bin/loopmeasure

$(BUILD)/bin/loopmeasure: $(MEASURE_OBJ)/src/loop_measure_tool.o $(MEASURE_LIB)
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -o $@ $^

$(MEASURE_OBJ)/src/%.o: src/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -c -o $@ $<

$(MEASURE_OBJ)/lib/%.o: lib/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -c -o $@ $<

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------
# The tests write their synthetic wrdata cases into tests/cases and their
# tool output into build/tests.

test-cpp: $(BUILD)/bin/loopmeasure $(MEASURE_TESTS)
	$(BUILD)/tests/edges_test
	$(BUILD)/tests/loopmeasure_test $(BUILD)/bin/loopmeasure tests/cases $(BUILD)/tests

$(BUILD)/tests/edges_test: $(MEASURE_OBJ)/tests/edges_test.o $(MEASURE_OBJ)/tests/synthetic_clock.o \
                            $(MEASURE_LIB)
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -o $@ $^

$(BUILD)/tests/loopmeasure_test: $(MEASURE_OBJ)/tests/loopmeasure_test.o \
                                 $(MEASURE_OBJ)/tests/synthetic_clock.o
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -o $@ $^

$(MEASURE_OBJ)/tests/%.o: tests/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -Isrc -c -o $@ $<

-include $(wildcard $(MEASURE_OBJ)/src/*.d $(MEASURE_OBJ)/lib/*.d $(MEASURE_OBJ)/tests/*.d)

# ---------------------------------------------------------------------------
# Mismatch and residual tools of the model bench
# ---------------------------------------------------------------------------

.PHONY: test-fit-tools
cpp: $(BUILD)/bin/mismatch $(BUILD)/bin/residual
test: test-fit-tools

$(BUILD)/bin/mismatch: $(MEASURE_OBJ)/src/device_mismatch_tool.o $(MEASURE_OBJ)/src/device_mismatch.o
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -o $@ $^

# The lock point reads the parameter file through the model's own blocks
$(BUILD)/bin/residual: $(MEASURE_OBJ)/src/charge_residual_tool.o $(MEASURE_OBJ)/src/charge_residual.o \
                       $(MEASURE_OBJ)/src/lock_point.o $(BUILD)/obj/model/model/params.o \
                       $(BUILD)/obj/model/model/blocks.o
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -o $@ $^

$(MEASURE_OBJ)/src/charge_residual_tool.o $(MEASURE_OBJ)/src/lock_point.o: MEASURE_FLAGS += -Imodel

$(BUILD)/tests/mismatch_test: $(MEASURE_OBJ)/tests/mismatch_test.o $(MEASURE_OBJ)/src/device_mismatch.o
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -o $@ $^

$(BUILD)/tests/residual_test: $(MEASURE_OBJ)/tests/residual_test.o $(MEASURE_OBJ)/src/charge_residual.o
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -o $@ $^

test-fit-tools: $(BUILD)/bin/mismatch $(BUILD)/bin/residual $(BUILD)/tests/mismatch_test \
                $(BUILD)/tests/residual_test
	$(BUILD)/tests/mismatch_test $(BUILD)/bin/mismatch $(BUILD)/tests
	$(BUILD)/tests/residual_test $(BUILD)/bin/residual tests/cases $(BUILD)/tests

# ---------------------------------------------------------------------------
# Time-interval error tool of the ripple bench
# ---------------------------------------------------------------------------

.PHONY: test-tie
cpp: $(BUILD)/bin/tiemeasure
test: test-tie

TIE_OBJ := $(MEASURE_OBJ)/src/tie.o $(MEASURE_OBJ)/lib/edges.o $(MEASURE_OBJ)/src/wrdata.o

$(BUILD)/bin/tiemeasure: $(MEASURE_OBJ)/src/tie_tool.o $(TIE_OBJ)
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -o $@ $^

$(BUILD)/tests/tie_test: $(MEASURE_OBJ)/tests/tie_test.o $(MEASURE_OBJ)/tests/synthetic_clock.o $(TIE_OBJ)
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -o $@ $^

test-tie: $(BUILD)/bin/tiemeasure $(BUILD)/tests/tie_test
	$(BUILD)/tests/tie_test $(BUILD)/bin/tiemeasure tests/cases $(BUILD)/tests

# ---------------------------------------------------------------------------
# Band temperature margin tool of the temperature bench
# ---------------------------------------------------------------------------

.PHONY: test-band-margin
cpp: $(BUILD)/bin/bandmargin
test: test-band-margin

$(BUILD)/bin/bandmargin: $(MEASURE_OBJ)/src/band_margin_tool.o $(MEASURE_OBJ)/lib/band_margin.o
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -o $@ $^

$(BUILD)/tests/band_margin_test: $(MEASURE_OBJ)/tests/band_margin_test.o $(MEASURE_OBJ)/lib/band_margin.o
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -o $@ $^

test-band-margin: $(BUILD)/bin/bandmargin $(BUILD)/tests/band_margin_test
	$(BUILD)/tests/band_margin_test $(BUILD)/bin/bandmargin tests/cases $(BUILD)/tests
