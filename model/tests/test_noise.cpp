// Phase noise and jitter tests
#include "noise.hpp"
#include "tests.hpp"

#include <cmath>
#include <complex>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>
#include <unistd.h>

using namespace check;
using model::Source;

namespace {

constexpr double reference = 250e6;
constexpr double carrier = 6.5e9;
constexpr double resistance = 6.2e3;
constexpr double c1 = 13.5e-12;
constexpr double c2 = 0.53e-12;
constexpr double current = 40e-6;
constexpr double low = 10e3;
constexpr double high = 125e6;
constexpr double boltzmann = 1.380649e-23;

model::NoiseTable quiet_table()
{
    model::NoiseTable table;
    table.carrier = carrier;
    table.ring_thermal_at_1mhz = -300;
    table.bias_at_1mhz = -300;
    table.pump_current_noise = 1e-30;
    table.divider_jitter = 1e-30;
    table.reference_floor = -300;
    return table;
}

double picoseconds(double variance)
{
    return model::jitter_from_variance(variance, carrier) * 1e12;
}

}

void add_noise_tests(Suite& suite, const std::string& cases)
{
    suite.add("noise: a flat floor integrates to its closed form", [] {
        // L = -120 dBc/Hz is S = 2e-12 rad^2/Hz over 10 kHz to 125 MHz
        const double variance =
            model::integrate_log([](double) { return model::density_from_dbc(-120); }, low, high);
        const double expected = 2e-12 * (high - low);
        expect_near(variance, expected, 1e-6 * expected, "variance");
        expect_near(picoseconds(variance), std::sqrt(expected) / (2 * M_PI * carrier) * 1e12, 1e-6, "jitter in ps");
        expect_near(picoseconds(variance), 0.38717, 1e-4, "jitter in ps");
    });

    suite.add("noise: a 1/f^2 slope integrates to its closed form", [] {
        // L = -90 dBc/Hz at 1 MHz falling 20 dB a decade gives 2e-9 * 1e12 * (1/f1 - 1/f2)
        const auto density = [](double offset) { return model::density_from_dbc(-90) * std::pow(1e6 / offset, 2); };
        const double variance = model::integrate_log(density, low, high);
        const double expected = 2e-9 * 1e12 * (1 / low - 1 / high);
        expect_near(variance, expected, 1e-6 * expected, "variance");
        expect_near(picoseconds(variance), 10.9501, 1e-3, "jitter in ps");
    });

    suite.add("noise: ring and bias pass a slow loop unfiltered, with their closed forms", [] {
        // A loop with its crossover far below 10 kHz leaves 1/(1+G) at 1
        const model::LinearLoop loop(resistance, c1, c2, 1e-12, 1e9, 26, reference);
        expect(std::abs(loop.open_loop(low)) < 1e-3, "|G| at 10 kHz is " + show(std::abs(loop.open_loop(low))));

        // Ring: 2 L1 1e12 ((1/f1 - 1/f2) + corner (1/f1^2 - 1/f2^2) / 2)
        model::NoiseTable table = quiet_table();
        table.ring_thermal_at_1mhz = -95;
        table.ring_flicker_corner = 2e6;
        const model::PhaseNoise ring(table, loop, 300, 0.3e6);
        const double level = model::density_from_dbc(-95) * 1e12;
        const double ring_variance =
            level * ((1 / low - 1 / high) + table.ring_flicker_corner * (1 / (low * low) - 1 / (high * high)) / 2);
        const model::JitterEstimate ring_jitter = model::estimate_jitter(ring);
        expect_near(ring_jitter.of(Source::ring), picoseconds(ring_variance) * 1e-12, 1e-3 * picoseconds(ring_variance) * 1e-12,
                    "ring jitter");

        // Bias: A / (f^2 (1 + f^2/p^2)) = A (1/f^2 - 1/(p^2 + f^2)), scaled to its level at 1 MHz
        table = quiet_table();
        table.bias_at_1mhz = -85;
        const double pole = 0.3e6;
        const model::PhaseNoise bias(table, loop, 300, pole);
        const double scale = model::density_from_dbc(-85) * 1e12 * (1 + std::pow(1e6 / pole, 2));
        const auto primitive = [pole](double f) { return -1 / f - std::atan(f / pole) / pole; };
        const double bias_variance = scale * (primitive(high) - primitive(low));
        const model::JitterEstimate bias_jitter = model::estimate_jitter(bias);
        expect_near(bias_jitter.of(Source::bias), picoseconds(bias_variance) * 1e-12, 1e-3 * picoseconds(bias_variance) * 1e-12,
                    "bias jitter");
        std::printf("      ring %.3f ps, bias %.4f ps unfiltered\n", ring_jitter.of(Source::ring) * 1e12,
                    bias_jitter.of(Source::bias) * 1e12);
    });

    suite.add("noise: pump, divider and reference reach the output times N^2 inside the loop", [] {
        const int ratio = 26;
        const model::LinearLoop loop(resistance, c1, c2, current, 6e9, ratio, reference);
        model::NoiseTable table = quiet_table();
        table.pump_current_noise = 3e-12;
        table.pump_flicker_corner = 0.5e6;
        table.divider_jitter = 200e-15;
        table.reference_floor = -150;
        const model::PhaseNoise noise(table, loop, 300, 0.3e6);

        // At 10 kHz the loop's gain is above 10^4, so N G / (1 + G) is N within 0.01 %
        const double offset = 10e3;
        const double square = ratio * ratio;
        const double pump = std::pow(2 * M_PI * 3e-12 / current, 2) * (1 + 0.5e6 / offset) * square;
        const double divider = std::pow(2 * M_PI * reference * 200e-15, 2) / (reference / 2) * square;
        const double floor = 2e-15 * square;
        expect_near(noise.output(Source::pump, offset), pump, 1e-3 * pump, "pump at 10 kHz");
        expect_near(noise.output(Source::divider, offset), divider, 1e-3 * divider, "divider at 10 kHz");
        expect_near(noise.output(Source::reference, offset), floor, 1e-3 * floor, "reference at 10 kHz");

        // Far above the crossover the loop passes little of them
        expect(noise.output(Source::reference, 120e6) < 0.01 * floor, "reference at 120 MHz is not filtered");
    });

    suite.add("noise: the filter resistor's 4kTR matches a nodal solution of the loop", [] {
        const int ratio = 26;
        const double gain = 6e9;
        const double temperature = 25 + 273.15;
        const model::LinearLoop loop(resistance, c1, c2, current, gain, ratio, reference);
        const model::PhaseNoise noise(quiet_table(), loop, temperature, 0.3e6);

        // KCL at vctrl: pump current -A vctrl = s C2 vctrl + (vctrl - vn) / (R + 1/(s C1))
        for (double offset : {30e3, 3e6, 30e6}) {
            const std::complex<double> s(0, 2 * M_PI * offset);
            const std::complex<double> pump = current * gain * std::exp(-s / (2 * reference)) / (double(ratio) * s);
            const std::complex<double> series = resistance + 1.0 / (s * c1);
            const std::complex<double> vctrl = 1.0 / (series * (pump + s * c2) + 1.0);
            const std::complex<double> phase = 2 * M_PI * gain / s * vctrl;
            expect_near(std::abs(loop.resistor_to_phase(offset)), std::abs(phase), 1e-9 * std::abs(phase),
                        "phase per volt at " + show(offset) + " Hz");
            const double expected = 4 * boltzmann * temperature * resistance * std::norm(phase);
            expect_near(noise.output(Source::resistor, offset), expected, 1e-9 * expected,
                        "resistor noise at " + show(offset) + " Hz");
        }
    });

    suite.add("noise: ten times the flicker gives the closed forms of ring, bias and pump", [] {
        // Ring in a slow loop: 2 L1 1e12 ((1/f1 - 1/f2) + 10 corner (1/f1^2 - 1/f2^2) / 2)
        const model::LinearLoop slow(resistance, c1, c2, 1e-12, 1e9, 26, reference);
        model::NoiseTable table = quiet_table();
        table.ring_thermal_at_1mhz = -95;
        table.ring_flicker_corner = 2e6;
        const model::NoiseTable louder = model::scale_flicker(table, 10);
        expect_near(louder.ring_flicker_corner, 20e6, 1e-6, "ring corner");
        expect_near(louder.ring_thermal_at_1mhz, -95, 1e-12, "ring white part");
        const double level = model::density_from_dbc(-95) * 1e12;
        const double white = level * (1 / low - 1 / high);
        const double flicker = level * 10 * 2e6 * (1 / (low * low) - 1 / (high * high)) / 2;
        const double ring = model::estimate_jitter(model::PhaseNoise(louder, slow, 300, 0.3e6)).of(Source::ring);
        expect_near(ring, picoseconds(white + flicker) * 1e-12, 1e-3 * picoseconds(white + flicker) * 1e-12, "ring jitter");
        std::printf("      ring %.3f ps with ten times the flicker, %.3f ps with it as given\n", ring * 1e12,
                    model::estimate_jitter(model::PhaseNoise(table, slow, 300, 0.3e6)).of(Source::ring) * 1e12);

        // Pump inside a fast loop at 10 kHz: (2 pi i / I)^2 (1 + 10 corner / f) N^2
        const int ratio = 26;
        const model::LinearLoop fast(resistance, c1, c2, current, 6e9, ratio, reference);
        table = quiet_table();
        table.pump_current_noise = 3e-12;
        table.pump_flicker_corner = 0.5e6;
        table.bias_at_1mhz = -85;
        table.bias_flicker_corner = 0.1e6;
        table.divider_jitter = 200e-15;
        const model::PhaseNoise given(table, fast, 300, 0.3e6);
        const model::PhaseNoise scaled(model::scale_flicker(table, 10), fast, 300, 0.3e6);
        const double pump = std::pow(2 * M_PI * 3e-12 / current, 2) * (1 + 10 * 0.5e6 / 10e3) * ratio * ratio;
        expect_near(scaled.output(Source::pump, 10e3), pump, 1e-3 * pump, "pump at 10 kHz");

        // Bias: the flicker term alone grows tenfold
        for (double offset : {30e3, 3e6}) {
            const double before = given.output(Source::bias, offset);
            const double after = scaled.output(Source::bias, offset);
            const double white_part = before / (1 + 0.1e6 / offset);
            expect_near(after, white_part * (1 + 1e6 / offset), 1e-9 * after, "bias at " + show(offset) + " Hz");
        }

        // White sources are left as they were
        for (Source source : {Source::divider, Source::reference, Source::resistor})
            expect_near(scaled.output(source, 1e6), given.output(source, 1e6), 1e-12 * given.output(source, 1e6),
                        std::string(model::source_name(source)) + " at 1 MHz");
    });

    suite.add("noise: flat supply noise through a slow loop gives k^2 S (1/f1 - 1/f2)", [] {
        // 15 GHz/V and 100 nV/rtHz give 2.25e6 rad^2 Hz, so 224.98 rad^2 over 10 kHz to 125 MHz
        const model::LinearLoop slow(resistance, c1, c2, 1e-12, 1e9, 26, reference);
        const model::PhaseNoise noise(quiet_table(), slow, 300, 0.3e6);
        const double pushing = 15e9;
        const model::SupplyNoise supply{100e-9, 10e3, 1e9};
        const double variance = pushing * pushing * 1e-14 * (1 / low - 1 / high);
        const double jitter = model::supply_jitter(noise, pushing, supply, low, high);
        expect_near(jitter, picoseconds(variance) * 1e-12, 1e-3 * picoseconds(variance) * 1e-12, "supply jitter");
        expect_near(jitter * 1e12, 367.26, 0.4, "supply jitter in ps");

        // A supply band inside the integration ends the integral at its edge
        const model::SupplyNoise narrow{100e-9, 10e3, 1e6};
        const double narrow_variance = pushing * pushing * 1e-14 * (1 / low - 1 / 1e6);
        expect_near(model::supply_jitter(noise, pushing, narrow, low, high), picoseconds(narrow_variance) * 1e-12,
                    1e-3 * picoseconds(narrow_variance) * 1e-12, "supply jitter to 1 MHz");
        expect_near(model::supply_output(slow, pushing, narrow, 2e6), 0, 0, "supply noise above its band");
        std::printf("      %.2f ps over 10 kHz to 125 MHz, %.2f ps with the noise ending at 1 MHz\n", jitter * 1e12,
                    model::supply_jitter(noise, pushing, narrow, low, high) * 1e12);
    });

    suite.add("noise: supply noise passes the loop as the ring's own 1/f^2 part", [] {
        // The ring's white level L1 = 10 log10((k S / 1 MHz)^2 / 2) gives the same density
        const model::LinearLoop loop(resistance, c1, c2, current, 6e9, 26, reference);
        const double pushing = 15e9;
        const model::SupplyNoise supply{100e-9, 10e3, 1e9};
        model::NoiseTable table = quiet_table();
        table.ring_thermal_at_1mhz = model::dbc_from_density(std::pow(pushing * 100e-9 / 1e6, 2));
        const model::PhaseNoise ring(table, loop, 300, 0.3e6);
        for (double offset : {30e3, 3e6, 30e6, 120e6}) {
            const double expected = ring.output(Source::ring, offset);
            expect_near(model::supply_output(loop, pushing, supply, offset), expected, 1e-9 * expected,
                        "supply at " + show(offset) + " Hz");
        }

        // The loop suppresses it at 30 kHz and passes it at 120 MHz
        const double unfiltered = std::pow(pushing * 100e-9, 2);
        expect(model::supply_output(loop, pushing, supply, 30e3) < 0.01 * unfiltered / (30e3 * 30e3), "not high-passed");
        expect_near(model::supply_output(loop, pushing, supply, 120e6), unfiltered / (120e6 * 120e6),
                    0.05 * unfiltered / (120e6 * 120e6), "supply at 120 MHz");
    });

    const std::string folder = cases + "/";
    suite.add("noise: the brackets of the complete tables add up", [folder] {
        const model::Parameters parameters = model::Parameters::read(folder + "complete.txt");
        const model::NoiseTable table = model::NoiseTable::read(folder + "noise_complete.txt");
        const model::JitterBrackets brackets = model::bracket_jitter(parameters, table);
        const model::PhaseNoise noise = model::phase_noise_at_target(parameters, table);
        expect_near(brackets.estimate.total, model::estimate_jitter(noise).total, 1e-18, "estimate");
        expect(brackets.flicker_x10.total > brackets.estimate.total, "ten times the flicker did not raise the jitter");
        expect_near(brackets.flicker_x10.of(Source::divider), brackets.estimate.of(Source::divider), 1e-18,
                    "divider with more flicker");
        const double share = model::supply_jitter(noise, 14e9, model::SupplyNoise{100e-9, 10e3, 1e9}, 10e3, 125e6);
        expect_near(brackets.supply_share, share, 1e-9 * share, "supply share at 14 GHz/V");
        expect(brackets.supply_share_wide > brackets.supply_share, "the supply noise above 125 MHz added nothing");
        expect_near(brackets.with_supply, std::hypot(brackets.estimate.total, share), 1e-9 * brackets.with_supply,
                    "total with the supply");
        std::printf("      %.3f ps, %.3f ps with ten times the flicker, supply %.2f ps, %.2f ps in all (test values)\n",
                    brackets.estimate.total * 1e12, brackets.flicker_x10.total * 1e12, brackets.supply_share * 1e12,
                    brackets.with_supply * 1e12);
    });

    suite.add("noise: a bad flicker scale or supply noise fails", [] {
        const model::LinearLoop loop(resistance, c1, c2, current, 6e9, 26, reference);
        const model::PhaseNoise noise(quiet_table(), loop, 300, 0.3e6);
        const model::SupplyNoise supply{100e-9, 10e3, 1e9};
        for (double factor : {0.0, -10.0, std::nan("")})
            expect_error([&] { model::scale_flicker(quiet_table(), factor); }, "flicker scale must be");
        for (double pushing : {0.0, -15e9, std::nan("")})
            expect_error([&] { model::supply_jitter(noise, pushing, supply, low, high); }, "supply pushing must be");
        expect_error([&] { model::supply_jitter(noise, 15e9, {-1e-9, 10e3, 1e9}, low, high); }, "density must be");
        expect_error([&] { model::supply_jitter(noise, 15e9, {std::nan(""), 10e3, 1e9}, low, high); }, "density must be");
        expect_error([&] { model::supply_jitter(noise, 15e9, {100e-9, 1e9, 10e3}, low, high); }, "band needs");
        expect_error([&] { model::supply_output(loop, 15e9, {100e-9, 0, 1e9}, 1e6); }, "band needs");
    });

    suite.add("noise: complete table reads in its units and the parts add up to the total", [folder] {
        const model::NoiseTable table = model::NoiseTable::read(folder + "noise_complete.txt");
        expect_near(table.carrier, 6.5e9, 1e-3, "carrier");
        expect_near(table.ring_thermal_at_1mhz, -88, 1e-12, "ring_thermal_at_1mhz");
        expect_near(table.ring_flicker_corner, 0.8e6, 1e-6, "ring_flicker_corner");
        expect_near(table.pump_current_noise, 2e-12, 1e-24, "pump_current_noise");
        expect_near(table.divider_jitter, 100e-15, 1e-27, "divider_jitter");
        expect_near(table.reference_floor, -150, 1e-12, "reference_floor");

        const model::Parameters parameters = model::Parameters::read(folder + "complete.txt");
        const model::PhaseNoise noise = model::phase_noise_at_target(parameters, table);
        expect(noise.loop().ratio() == 26, "N " + std::to_string(noise.loop().ratio()));
        expect_near(noise.loop().gain(), 5e9, 1e-3, "gain at the target");

        // The table's -40 C gives the resistor 233.15 K
        const double resistor = 4 * boltzmann * 233.15 * 6.2e3 * std::norm(noise.loop().resistor_to_phase(1e6));
        expect_near(noise.output(Source::resistor, 1e6), resistor, 1e-9 * resistor, "resistor noise at 1 MHz");
        const model::JitterEstimate jitter = model::estimate_jitter(noise);
        double squares = 0;
        double shares = 0;
        for (Source source : model::sources) {
            squares += jitter.of(source) * jitter.of(source);
            shares += jitter.share(source);
        }
        expect_near(std::sqrt(squares), jitter.total, 1e-9 * jitter.total, "rss of the parts");
        expect_near(shares, 1, 1e-9, "sum of the shares");
        std::printf("      %.3f ps (estimate from test values)\n", jitter.total * 1e12);
    });

    const struct {
        const char* name;
        const char* file;
        const char* fragment;
    } failures[] = {
        {"missing noise table", "no_such_noise.txt", "cannot open noise table"},
        {"garbled noise level", "noise_garbled.txt", "noise_garbled.txt:3: value '-88dB' of 'ring_thermal_at_1mhz' is not a number"},
        {"unknown noise figure", "noise_unknown.txt", "noise_unknown.txt:2: unknown noise figure 'ring_thermal_at_10mhz'"},
        {"noise level above the carrier", "noise_positive_level.txt", "'bias_at_1mhz' must be below 0 dBc/Hz"},
        {"current noise per hertz", "noise_wrong_unit.txt", "unit 'pA/Hz' of 'pump_current_noise', expected A/rtHz"},
        {"missing reference floor", "noise_missing_floor.txt", "no 'reference_floor'"},
    };
    for (const auto& failure : failures) {
        suite.add(std::string("noise: ") + failure.name + " fails", [=] {
            expect_error([&] { model::NoiseTable::read(folder + failure.file); }, failure.fragment);
        });
    }

    // Break the pushing line of the complete table, so that every other line stays as that table has it
    const struct {
        const char* name;
        const char* line;
        const char* fragment;
    } pushing_failures[] = {
        {"garbled supply pushing", "supply_pushing 14GHz GHz/V  # test value\n", "value '14GHz' of 'supply_pushing' is not a number"},
        {"missing supply pushing", "", "no 'supply_pushing'"},
    };
    for (const auto& failure : pushing_failures) {
        suite.add(std::string("noise: ") + failure.name + " fails", [=] {
            std::ifstream complete(folder + "complete.txt");
            expect(bool(complete), "cannot read " + folder + "complete.txt");
            std::string text;
            int replaced = 0;
            for (std::string line; std::getline(complete, line);) {
                if (line.rfind("supply_pushing ", 0) == 0) {
                    text += failure.line;
                    ++replaced;
                } else {
                    text += line + "\n";
                }
            }
            expect(replaced == 1, "complete.txt holds " + std::to_string(replaced) + " supply_pushing lines");
            const std::string path = (std::filesystem::temp_directory_path() /
                                      ("model_tests_" + std::to_string(::getpid()) + "_pushing.txt")).string();
            std::ofstream(path) << text;
            try {
                expect_error(
                    [&] {
                        const model::Parameters parameters = model::Parameters::read(path);
                        model::bracket_jitter(parameters, model::NoiseTable::read(folder + "noise_complete.txt"));
                    },
                    failure.fragment);
            } catch (...) {
                std::filesystem::remove(path);
                throw;
            }
            std::filesystem::remove(path);
        });
    }
}
