// Test groups
#pragma once

#include "check.hpp"
#include "parameters.hpp"

#include <string>

void add_parameter_tests(check::Suite& suite, const std::string& table, const std::string& cases);
void add_filter_tests(check::Suite& suite);
void add_divider_tests(check::Suite& suite);
void add_switch_tests(check::Suite& suite);
void add_reference_tests(check::Suite& suite);
void add_response_tests(check::Suite& suite);
void add_compare_tests(check::Suite& suite);
void add_analysis_tests(check::Suite& suite);
void add_noise_tests(check::Suite& suite, const std::string& cases);
void add_mismatch_tests(check::Suite& suite, const std::string& cases);

// A loop with one linear gain curve in every band, for answers in closed form
model::Parameters linear_loop(double centre_frequency, double gain, double resistance, double c1, double c2,
                              double current);
