// Parameter table tests
#include "parameters.hpp"
#include "tests.hpp"

using namespace check;
using model::Parameters;

void add_parameter_tests(Suite& suite, const std::string& table, const std::string& cases)
{
    suite.add("parameters: tt table reads with the filter of the loop", [table] {
        const Parameters parameters = Parameters::read(table);
        expect_near(parameters.filter_resistance, 6.2e3, 1e-9, "filter_resistance");
        expect_near(parameters.filter_c1, 13.5e-12, 1e-20, "filter_c1");
        expect_near(parameters.filter_c2, 0.53e-12, 1e-20, "filter_c2");
        expect_near(parameters.reference_frequency, 250e6, 1e-3, "reference_frequency");
        expect(parameters.bands.size() == 128, "band count");
        for (const auto& curve : parameters.bands)
            expect(curve.vctrl.size() >= 3, "a band has fewer than 3 points");
    });

    const std::string folder = cases + "/";
    const struct {
        const char* name;
        const char* file;
        const char* fragment;
    } failures[] = {
        {"missing table", "no_such_table.txt", "cannot open parameter table"},
        {"value that is not a number", "garbled_value.txt", "garbled_value.txt:3: value '6.2kk' of 'filter_resistance' is not a number"},
        {"line without a unit", "missing_unit.txt", "missing_unit.txt:2: expected 'name value unit  # source'"},
        {"entry without a source", "missing_source.txt", "missing_source.txt:4: 'filter_c1' names no source"},
        {"wrong unit", "wrong_unit.txt", "unit 'pH' of 'filter_c2', expected F"},
        {"repeated entry", "repeated.txt", "'supply' repeats line 2"},
        {"unknown name", "unknown_name.txt", "unknown parameter 'filter_c3'"},
        {"missing scalar", "missing_scalar.txt", "no 'pump_down_current'"},
        {"band with two points", "short_band.txt", "band 0 has 2 points, expected 3 or more"},
        {"empty table", "empty.txt", "no 'reference_frequency'"},
    };
    for (const auto& failure : failures) {
        suite.add(std::string("parameters: ") + failure.name + " fails", [=] {
            expect_error([&] { Parameters::read(folder + failure.file); }, failure.fragment);
        });
    }
}
