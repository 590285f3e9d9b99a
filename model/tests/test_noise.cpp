// Phase noise and jitter tests
#include "noise.hpp"
#include "tests.hpp"

#include <cmath>
#include <complex>
#include <cstdio>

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

    const std::string folder = cases + "/";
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
}
