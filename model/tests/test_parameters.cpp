// Parameter table tests
#include "parameters.hpp"
#include "tests.hpp"

using namespace check;
using model::Parameters;

void add_parameter_tests(Suite& suite, const std::string& table, const std::string& cases)
{
    suite.add("parameters: tt table reads with the filter of the loop", [table] {
        const Parameters parameters = Parameters::read(table);
        expect_near(parameters.filter_resistance, 9.0e3, 1e-9, "filter_resistance");
        expect_near(parameters.filter_c1, 13.5e-12, 1e-20, "filter_c1");
        expect_near(parameters.filter_c2, 0.36e-12, 1e-20, "filter_c2");
        expect_near(parameters.reference_frequency, 250e6, 1e-3, "reference_frequency");
        expect(parameters.bands.size() == 128, "band count");
        for (const auto& curve : parameters.bands)
            expect(curve.vctrl.size() >= 3, "a band has fewer than 3 points");
    });

    const std::string folder = cases + "/";
    suite.add("parameters: complete table reads the names of the fitted model in their units", [folder] {
        const Parameters parameters = Parameters::read(folder + "complete.txt");
        expect_near(parameters.temperature, -40, 1e-12, "temperature");
        expect_near(parameters.filter_c2, 0.53e-12, 1e-20, "filter_c2");
        const model::PumpCurrents& pump = parameters.pump;
        expect_near(pump.up[1][0], 43.1e-6, 1e-12, "pump_up_current_trim_01_at_0.20");
        expect_near(pump.up[1][2], 40.3e-6, 1e-12, "pump_up_current_trim_01_at_0.50");
        expect_near(pump.down[1][0], 39.9e-6, 1e-12, "pump_down_current_trim_01_at_0.20");
        expect_near(pump.down[1][2], 42.9e-6, 1e-12, "pump_down_current_trim_01_at_0.50");
        expect_near(pump.up[0][1], 31.69e-6, 1e-12, "pump_up_current_trim_00_at_0.35");
        expect_near(pump.down[2][0], 50.27e-6, 1e-12, "pump_down_current_trim_10_at_0.20");
        expect_near(pump.up[3][2], 58.03e-6, 1e-12, "pump_up_current_trim_11_at_0.50");
        expect_near(pump.down[3][1], 60.71e-6, 1e-12, "pump_down_current_trim_11_at_0.35");
        for (int trim = 0; trim < model::trim_count; ++trim)
            expect(pump.measured[trim], std::string("trim ") + model::trim_names[trim] + " not marked as read");
        expect_near(parameters.pump_up_current, 41.7e-6, 1e-12, "up current at trim 01 and 0.35 V");
        expect_near(parameters.pump_mismatch_worst, -0.016, 1e-12, "pump_mismatch_worst");
        expect(parameters.pump_mismatch_seed == 7, "pump_mismatch_seed " + std::to_string(parameters.pump_mismatch_seed));
        expect_near(parameters.header_time_constant, 0.5e-6, 1e-15, "header_time_constant");
        expect_near(parameters.hold_release_charge, -0.4e-15, 1e-22, "hold_release_charge");
        expect_near(parameters.supply_pushing, 14e9, 1e-3, "supply_pushing");
        expect_near(parameters.temperature_drift, -1.5e6, 1e-6, "temperature_drift");
        expect(parameters.vco_band_for_target == 43, "vco_band_for_target " + std::to_string(parameters.vco_band_for_target));
        expect_near(parameters.bands[127].frequency[2], 3.95e9, 1, "band 127 at 0.50 V");
    });

    suite.add("parameters: complete table reads its three dies in order", [folder] {
        const Parameters parameters = Parameters::read(folder + "complete.txt", model::DieLines::required);
        expect(parameters.dies.size() == 3, "dies read: " + std::to_string(parameters.dies.size()));
        const model::Die& low = parameters.dies[0];
        const model::Die& high = parameters.dies[1];
        const model::Die& offset = parameters.dies[2];
        expect(low.name == "low_die" && high.name == "high_die" && offset.name == "offset_die", "die names");
        expect(low.seed == 3 && high.seed == 5 && offset.seed == 7, "die seeds");
        expect_near(low.pump.down[1][1], 29.5e-6, 1e-12, "low_die_down_current_trim_01_at_0.35");
        expect_near(low.pump.up[1][0], 31.5e-6, 1e-12, "low_die_up_current_trim_01_at_0.20");
        expect_near(low.pump.down[1][2], 31.0e-6, 1e-12, "low_die_down_current_trim_01_at_0.50");
        expect_near(high.pump.up[1][2], 50e-6, 1e-12, "high_die_up_current_trim_01_at_0.50");
        expect_near(high.pump.up[3][2], 72e-6, 1e-12, "high_die_up_current_trim_11_at_0.50");
        expect_near(offset.pump.down[0][0], 29.25e-6, 1e-12, "offset_die_down_current_trim_00_at_0.20");
        expect_near(high.zero_charge_phase, 3.5e-12, 1e-18, "high_die_zero_charge_phase");
        expect_near(offset.zero_charge_phase, -18e-12, 1e-18, "offset_die_zero_charge_phase");
    });

    suite.add("parameters: a table without dies reads where they are optional and fails where required", [folder] {
        expect(Parameters::read(folder + "no_dies.txt").dies.empty(), "dies read from a table without them");
        expect_error([&] { Parameters::read(folder + "no_dies.txt", model::DieLines::required); }, "no 'low_die_seed'");
    });

    suite.add("parameters: band table reads one band, with a flat pump at trim 01 alone and the rest idle", [folder] {
        const Parameters parameters = Parameters::read_band(folder + "band_table.txt");
        expect(parameters.vco_band_for_target == 14, "band");
        expect(parameters.bands[14].vctrl.size() == 3, "points of band 14");
        expect(parameters.bands[13].vctrl.empty() && parameters.bands[15].vctrl.empty(), "other bands hold points");
        expect_near(parameters.zero_charge_phase, 6.3e-12, 1e-18, "zero_charge_phase");
        expect_near(parameters.pump.up_at(model::nominal_trim, 0.20), 41.7e-6, 1e-12, "up current at 0.20 V");
        expect_near(parameters.pump.down_at(model::nominal_trim, 0.50), 41.3e-6, 1e-12, "down current at 0.50 V");
        expect_error([&] { parameters.pump.up_at(3, 0.35); }, "no pump currents at trim 11");
        expect_near(parameters.filter_resistance, 6.2e3, 1e-9, "filter_resistance");
    });

    suite.add("parameters: band table with an unused line or a second band fails", [folder] {
        expect_error([&] { Parameters::read_band(folder + "band_table_extra.txt"); },
                     "band_table_extra.txt:13: 'vmid' is not used by a phase step");
        expect_error([&] { Parameters::read_band(folder + "band_table_second.txt"); },
                     "band 15 is not the table's band 14");
    });

    suite.add("parameters: pump currents are linear between their three points and held beyond", [] {
        model::PumpCurrents pump;
        const int trim = 2;
        pump.up[trim][0] = 44e-6;
        pump.up[trim][1] = 40e-6;
        pump.up[trim][2] = 41e-6;
        pump.down[trim][0] = 38e-6;
        pump.down[trim][1] = 42e-6;
        pump.down[trim][2] = 45e-6;
        pump.measured[trim] = true;
        const struct {
            double vctrl, up, down;
        } points[] = {{0.10, 44e-6, 38e-6}, {0.20, 44e-6, 38e-6}, {0.275, 42e-6, 40e-6},
                      {0.35, 40e-6, 42e-6}, {0.425, 40.5e-6, 43.5e-6}, {0.50, 41e-6, 45e-6}, {0.60, 41e-6, 45e-6}};
        for (const auto& point : points) {
            expect_near(pump.up_at(trim, point.vctrl), point.up, 1e-15, "up at " + show(point.vctrl) + " V");
            expect_near(pump.down_at(trim, point.vctrl), point.down, 1e-15, "down at " + show(point.vctrl) + " V");
        }
        expect_error([&] { pump.down_at(1, 0.35); }, "no pump currents at trim 01");
        expect_error([&] { pump.up_at(4, 0.35); }, "trim 4 is not a trim code");
    });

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
        {"missing scalar", "missing_scalar.txt", "no 'zero_charge_phase'"},
        {"pump without trim 11", "trim_missing.txt", "no 'pump_up_current_trim_11_at_0.20'"},
        {"pump current under its name before the trims", "trim_legacy.txt", "trim_legacy.txt:16: unknown parameter 'pump_up_current'"},
        {"die without trim 00", "die_trim_missing.txt", "no 'high_die_up_current_trim_00_at_0.20'"},
        {"band with two points", "short_band.txt", "band 0 has 2 points, expected 3 or more"},
        {"empty table", "empty.txt", "no 'reference_frequency'"},
        {"temperature in kelvin", "temperature_unit.txt", "temperature_unit.txt:2: unit 'K' of 'temperature', expected C"},
        {"temperature with a prefix", "temperature_prefixed.txt", "unit 'mC' of 'temperature', expected C"},
        {"mismatch as a ratio", "mismatch_ratio.txt", "unit 'ratio' of 'pump_mismatch_worst', expected %"},
        {"band code that is not whole", "band_code_fraction.txt", "band_code_fraction.txt:2: 'vco_band_for_target' must be a band code"},
        {"band code beyond the bank", "band_code_beyond.txt", "band_code_beyond.txt:2: 'vco_band_for_target' must be a band code"},
        {"missing band for the target", "missing_band_code.txt", "no 'vco_band_for_target'"},
        {"die without its zero-charge phase", "die_missing_line.txt", "no 'offset_die_zero_charge_phase'"},
        {"die current that is not a number", "die_garbled_value.txt", "die_garbled_value.txt:44: value '29,5' of 'low_die_down_current_trim_01_at_0.35' is not a number"},
        {"die seed that is not whole", "die_seed_fraction.txt", "die_seed_fraction.txt:60: 'high_die_seed' must be a whole number"},
        {"die line of no field", "die_unknown_field.txt", "die_unknown_field.txt:85: unknown parameter 'high_die_zero_charge'"},
        {"die phase in volts", "die_wrong_unit.txt", "unit 'mV' of 'offset_die_zero_charge_phase', expected s"},
        {"negative die current", "die_negative_current.txt", "'low_die_down_current_trim_01_at_0.50' must be positive"},
    };
    for (const auto& failure : failures) {
        suite.add(std::string("parameters: ") + failure.name + " fails", [=] {
            expect_error([&] { Parameters::read(folder + failure.file); }, failure.fragment);
        });
    }
}
