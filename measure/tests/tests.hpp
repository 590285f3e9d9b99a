// Test groups
#pragma once

#include "check.hpp"

void add_table_tests(check::Suite& suite, const check::Paths& paths);
void add_waveform_tests(check::Suite& suite);
void add_mismatch_tests(check::Suite& suite, const check::Paths& paths);
void add_tool_tests(check::Suite& suite, const check::Paths& paths);
