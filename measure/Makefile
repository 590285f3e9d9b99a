# Measurement tools and tests

CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -Werror
BUILD := $(abspath $(CURDIR)/../build/measure)
CASES := $(abspath $(CURDIR)/../tests/cases/measure)

LIBRARY_SOURCES := $(wildcard src/*.cpp)
TOOL_SOURCES := $(wildcard tools/*.cpp)
TEST_SOURCES := $(wildcard tests/*.cpp)

LIBRARY_OBJECTS := $(LIBRARY_SOURCES:%.cpp=$(BUILD)/obj/%.o)
TOOL_OBJECTS := $(TOOL_SOURCES:%.cpp=$(BUILD)/obj/%.o)
TEST_OBJECTS := $(TEST_SOURCES:%.cpp=$(BUILD)/obj/%.o)

LIBRARY := $(BUILD)/lib/libmeasure.a
TOOLS := $(TOOL_SOURCES:tools/%.cpp=$(BUILD)/bin/%)
TEST_RUNNER := $(BUILD)/test/measure_tests

.PHONY: all test clean
.SECONDARY: $(TOOL_OBJECTS)

all: $(TOOLS)

# Run the tests against the installed tools
test: $(TOOLS) $(TEST_RUNNER)
	$(TEST_RUNNER) $(BUILD)/bin $(CASES) $(BUILD)/test/work

$(BUILD)/obj/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Isrc -MMD -MP -c $< -o $@

$(LIBRARY): $(LIBRARY_OBJECTS)
	@mkdir -p $(dir $@)
	rm -f $@
	ar rcs $@ $^

$(BUILD)/bin/%: $(BUILD)/obj/tools/%.o $(LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $< $(LIBRARY) -o $@

$(TEST_RUNNER): $(TEST_OBJECTS) $(LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(TEST_OBJECTS) $(LIBRARY) -o $@

clean:
	rm -rf $(BUILD)

-include $(LIBRARY_OBJECTS:.o=.d) $(TOOL_OBJECTS:.o=.d) $(TEST_OBJECTS:.o=.d)
