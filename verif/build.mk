# ---------------------------------------------------------------------------
# build.mk     Logic bench around the loop model, and its tests
# ---------------------------------------------------------------------------

.PHONY: verif test-verif
all: verif
test: test-verif

VERIF_OBJ   := $(BUILD)/obj/verif
VERIF_CORE  := bench measure cases_start cases_registers cases_trim cases_requant
VERIF_LIB   := $(VERIF_CORE:%=$(VERIF_OBJ)/%.o)
VERIF_BENCH := $(BUILD)/bin/logicbench
VERIF_TEST  := $(BUILD)/tests/verif_test

verif: $(VERIF_BENCH) $(VERIF_TEST)

$(VERIF_BENCH): $(VERIF_OBJ)/main.o $(VERIF_LIB) $(MODEL_CORE_OBJ) $(MODEL_MEASURE) \
                $(MEASURE_OBJ)/lib/band_margin.o $(MODEL_LOGIC)/libVbausyn_logic.a
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -o $@ $(filter %.o,$^) $(MODEL_LIBS)

$(VERIF_TEST): $(VERIF_OBJ)/measure_test.o $(VERIF_OBJ)/measure.o
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -o $@ $^

$(VERIF_OBJ)/%.o: verif/%.cpp $(MODEL_LOGIC)/libVbausyn_logic.a
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) $(MODEL_INCLUDES) -Iverif -Itests -c -o $@ $<

test-verif: $(VERIF_BENCH) $(VERIF_TEST)
	$(VERIF_TEST) $(VERIF_BENCH) tests/cases

-include $(wildcard $(VERIF_OBJ)/*.d)
