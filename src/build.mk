# ---------------------------------------------------------------------------
# build.mk     C++ measurement tools and their tests
# ---------------------------------------------------------------------------

.PHONY: cpp test-cpp
all: cpp
test: test-cpp

MEASURE_FLAGS := -O2 -std=c++17 -Wall -Wextra -MMD -MP
MEASURE_OBJ   := $(BUILD)/obj/measure
MEASURE_LIB   := $(MEASURE_OBJ)/src/wrdata.o $(MEASURE_OBJ)/src/edges.o \
                 $(MEASURE_OBJ)/src/loop_measure.o
MEASURE_TESTS := $(BUILD)/tests/edges_test $(BUILD)/tests/loopmeasure_test

# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------

cpp: $(BUILD)/bin/loopmeasure

$(BUILD)/bin/loopmeasure: $(MEASURE_OBJ)/src/loopmeasure.o $(MEASURE_LIB)
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -o $@ $^

$(MEASURE_OBJ)/src/%.o: src/%.cpp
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

-include $(wildcard $(MEASURE_OBJ)/src/*.d $(MEASURE_OBJ)/tests/*.d)
