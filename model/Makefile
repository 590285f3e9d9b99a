# Loop model and tests

MAKEFLAGS += --no-print-directory
CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -Werror
BUILD := $(abspath $(CURDIR)/../build/model)
CASES := $(abspath $(CURDIR)/../tests/cases/model)
TABLE := $(CURDIR)/params/tt.txt

LIBRARY_SOURCES := $(wildcard src/*.cpp)
TOOL_SOURCES := $(wildcard tools/*.cpp)
TEST_SOURCES := $(wildcard tests/*.cpp)

LIBRARY_OBJECTS := $(LIBRARY_SOURCES:%.cpp=$(BUILD)/obj/%.o)
TOOL_OBJECTS := $(TOOL_SOURCES:%.cpp=$(BUILD)/obj/%.o)
TEST_OBJECTS := $(TEST_SOURCES:%.cpp=$(BUILD)/obj/%.o)

LIBRARY := $(BUILD)/lib/libloopmodel.a
TOOLS := $(TOOL_SOURCES:tools/%.cpp=$(BUILD)/bin/%)
TEST_RUNNER := $(BUILD)/test/model_tests

.PHONY: all test clean
.SECONDARY: $(TOOL_OBJECTS)

all: $(LIBRARY) $(TOOLS)

test: $(TEST_RUNNER)
	$(TEST_RUNNER) $(TABLE) $(CASES)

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
