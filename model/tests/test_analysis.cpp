// Linear loop analysis tests
#include "analysis.hpp"
#include "tests.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

using namespace check;

namespace {

constexpr double reference = 250e6;
constexpr double resistance = 6.2e3;
constexpr double c1 = 13.5e-12;
constexpr double c2 = 0.53e-12;
constexpr double current = 40e-6;
constexpr double degrees = 180 / M_PI;

// Bands that reach no N, except for three bands of slope below 1.67 GHz/V, each of which
// reaches only the N at its centre
model::Parameters three_band_table(const double (&gains)[3])
{
    model::Parameters parameters = linear_loop(1e9, 0.5e9, resistance, c1, c2, current);
    const int bands[] = {10, 20, 30};
    const int ratios[] = {16, 20, 24};
    for (int i = 0; i < 3; ++i) {
        model::BandCurve& curve = parameters.bands[bands[i]];
        for (std::size_t point = 0; point < curve.vctrl.size(); ++point)
            curve.frequency[point] = ratios[i] * reference + gains[i] * (curve.vctrl[point] - 0.35);
    }
    return parameters;
}

model::LockPoint point_at(int ratio, int band)
{
    model::LockPoint point;
    point.ratio = ratio;
    point.band = band;
    return point;
}

void expect_point(const model::LockPoint& point, int ratio, int band, const std::string& what)
{
    expect(point.ratio == ratio && point.band == band,
           what + " at N " + std::to_string(point.ratio) + ", band " + std::to_string(point.band) + ", expected N " +
               std::to_string(ratio) + ", band " + std::to_string(band));
}

// Sweep of the three-band table against each lock point's own loop
void check_sweep(const double (&gains)[3])
{
    const model::Parameters parameters = three_band_table(gains);
    const model::Sweep sweep = model::sweep_lock_points(parameters);
    expect(sweep.bandwidth.count == 3, "lock points " + std::to_string(sweep.bandwidth.count) + ", expected 3");
    expect(sweep.ratios_without_band.size() == 11, "N without a band " + std::to_string(sweep.ratios_without_band.size()));

    // K I / N orders the bandwidths, so the least and greatest K / N give the extremes
    const int bands[] = {10, 20, 30};
    const int ratios[] = {16, 20, 24};
    int least = 0;
    int greatest = 0;
    double least_margin = 1e9;
    int least_margin_at = 0;
    for (int i = 0; i < 3; ++i) {
        const double gain_over_ratio = gains[i] / ratios[i];
        if (gain_over_ratio < gains[least] / ratios[least])
            least = i;
        if (gain_over_ratio > gains[greatest] / ratios[greatest])
            greatest = i;
        const model::LinearLoop loop(resistance, c1, c2, current, gains[i], ratios[i], reference);
        if (loop.phase_margin() < least_margin) {
            least_margin = loop.phase_margin();
            least_margin_at = i;
        }
    }
    const model::LinearLoop slow(resistance, c1, c2, current, gains[least], ratios[least], reference);
    const model::LinearLoop fast(resistance, c1, c2, current, gains[greatest], ratios[greatest], reference);
    expect_point(sweep.bandwidth.at_least, ratios[least], bands[least], "least bandwidth");
    expect_point(sweep.bandwidth.at_greatest, ratios[greatest], bands[greatest], "greatest bandwidth");
    expect_near(sweep.bandwidth.least, slow.crossover(), 1e-6 * slow.crossover(), "least bandwidth");
    expect_near(sweep.bandwidth.greatest, fast.crossover(), 1e-6 * fast.crossover(), "greatest bandwidth");
    expect_point(sweep.phase_margin.at_least, ratios[least_margin_at], bands[least_margin_at], "least phase margin");
    expect_near(sweep.phase_margin.least, least_margin, 1e-6, "least phase margin");
    const double spread = (gains[greatest] / ratios[greatest]) / (gains[least] / ratios[least]);
    expect_near(sweep.loop_gain_spread(), spread, 1e-9 * spread, "loop gain spread");
    std::printf("      bandwidth %.3f to %.3f MHz, least phase margin %.2f deg, spread %.3f\n", sweep.bandwidth.least / 1e6,
                sweep.bandwidth.greatest / 1e6, sweep.phase_margin.least, sweep.loop_gain_spread());
}

}

void add_analysis_tests(Suite& suite)
{
    suite.add("analysis: crossover and phase margin with C2 = 0 match the closed form", [] {
        // |G| = I K R sqrt(1 + 1/x^2) / (N w) with x = w R C1, set to 1 at 10 MHz
        const int ratio = 26;
        const double crossover = 10e6;
        const double omega = 2 * M_PI * crossover;
        const double x = omega * resistance * c1;
        const double gain = ratio * omega / (current * resistance * std::sqrt(1 + 1 / (x * x)));
        const model::LinearLoop loop(resistance, c1, 0, current, gain, ratio, reference);

        expect_near(loop.crossover(), crossover, 1e-6 * crossover, "crossover");
        expect_near(std::abs(loop.open_loop(crossover)), 1, 1e-9, "|G| at the crossover");

        // Phase atan(w R C1) - 180 - w T / 2, so the margin is atan(x) less the delay
        const double undelayed = std::atan(x) * degrees;
        const double delay = omega / (2 * reference) * degrees;
        expect_near(loop.phase_margin(false), undelayed, 1e-6, "phase margin before the delay");
        expect_near(loop.phase_margin(), undelayed - delay, 1e-6, "phase margin after the delay");
        expect_near(std::arg(loop.open_loop(crossover)) * degrees + 180, undelayed - delay, 1e-6,
                    "phase of the complex gain");
        std::printf("      crossover %.4f MHz, phase margin %.3f deg before and %.3f deg after the delay\n",
                    loop.crossover() / 1e6, loop.phase_margin(false), loop.phase_margin());
    });

    suite.add("analysis: crossover with C2 meets the closed form of its magnitude and phase", [] {
        // |Z| = sqrt(1 + x^2) / (w (C1 + C2) sqrt(1 + y^2)) with x = w R C1 and y = w R C1 C2 / (C1 + C2)
        const model::LinearLoop loop(resistance, c1, c2, current, 6e9, 26, reference);
        const double crossover = loop.crossover();
        const double omega = 2 * M_PI * crossover;
        const double x = omega * resistance * c1;
        const double y = omega * resistance * c1 * c2 / (c1 + c2);
        const double magnitude =
            current * 6e9 / (26 * omega) * std::sqrt(1 + x * x) / (omega * (c1 + c2) * std::sqrt(1 + y * y));
        expect_near(magnitude, 1, 1e-9, "|G| at the crossover");
        expect_near(loop.phase_margin(false), (std::atan(x) - std::atan(y)) * degrees, 1e-9,
                    "phase margin before the delay");
        expect_near(loop.phase_margin(), (std::atan(x) - std::atan(y) - omega / (2 * reference)) * degrees, 1e-9,
                    "phase margin after the delay");
        std::printf("      6 GHz/V, 40 uA, N = 26: crossover %.3f MHz, phase margin %.2f deg before and %.2f deg after the delay\n",
                    crossover / 1e6, loop.phase_margin(false), loop.phase_margin());
    });

    suite.add("analysis: band gain is the slope of the parabola through three points", [] {
        // f = a + b v + c v^2 has the slope b + 2 c v
        const double a = 4e9, b = 3e9, c = 4e9;
        model::BandCurve curve;
        for (double v : {0.20, 0.35, 0.50}) {
            curve.vctrl.push_back(v);
            curve.frequency.push_back(a + b * v + c * v * v);
        }
        for (double v : {0.20, 0.25, 0.30, 0.35, 0.42, 0.50})
            expect_near(model::band_gain(curve, v), b + 2 * c * v, 1e-6 * b, "slope at " + show(v) + " V");
    });

    suite.add("analysis: lock point of a straight band with a sloping pump", [] {
        // Centre 10 mV of frequency above the target, so the loop locks at 0.34 V
        const double gain = 5e9;
        model::Parameters parameters = linear_loop(26 * reference + gain * 0.01, gain, resistance, c1, c2, current);
        const int trim = model::nominal_trim;
        parameters.pump.up[trim][0] = 44e-6;
        parameters.pump.up[trim][1] = 40e-6;
        parameters.pump.down[trim][0] = 38e-6;
        parameters.pump.down[trim][1] = 42e-6;
        const model::LockPoint point = model::lock_point(parameters, 26, 5);
        expect_near(point.vctrl, 0.34, 1e-9, "lock vctrl");
        expect_near(point.gain, gain, 1e-6 * gain, "gain");
        const double up = 40e-6 + 4e-6 * 0.01 / 0.15;
        const double down = 42e-6 - 4e-6 * 0.01 / 0.15;
        expect_near(point.current, (up + down) / 2, 1e-15, "mean pump current");
        expect_error([&] { model::lock_point(parameters, 13, 5); }, "band 5 does not reach 3.25");
    });

    suite.add("analysis: extremes keep the first least and greatest in both orders", [] {
        const double values[] = {2, 1, 3};
        const int orders[][3] = {{0, 1, 2}, {2, 1, 0}, {1, 0, 2}, {2, 0, 1}};
        for (const auto& order : orders) {
            model::Extremes extremes;
            for (int i : order)
                extremes.add(values[i], point_at(13 + i, 100 + i));
            expect_near(extremes.least, 1, 0, "least");
            expect_near(extremes.greatest, 3, 0, "greatest");
            expect_point(extremes.at_least, 14, 101, "least");
            expect_point(extremes.at_greatest, 15, 102, "greatest");
        }
        model::Extremes ties;
        ties.add(1, point_at(13, 1));
        ties.add(1, point_at(14, 2));
        expect_point(ties.at_least, 13, 1, "least of a tie");
        expect_point(ties.at_greatest, 13, 1, "greatest of a tie");
    });

    suite.add("analysis: sweep picks its extremes with the gain rising with the band code", [] {
        const double gains[] = {0.5e9, 1.0e9, 1.5e9};
        check_sweep(gains);
    });

    suite.add("analysis: sweep picks its extremes with the gain falling with the band code", [] {
        const double gains[] = {1.5e9, 1.0e9, 0.5e9};
        check_sweep(gains);
    });

    suite.add("analysis: sweep of the complete test table covers every N", [] {
        model::Parameters parameters = linear_loop(1e9, 5e9, resistance, c1, c2, current);
        for (int band = 0; band < model::band_count; ++band)
            for (std::size_t point = 0; point < 3; ++point)
                parameters.bands[band].frequency[point] =
                    9.3e9 * std::pow(3.2 / 9.3, band / 127.0) + 5e9 * (parameters.bands[band].vctrl[point] - 0.35);
        const model::Sweep sweep = model::sweep_lock_points(parameters);
        expect(sweep.ratios_without_band.empty(), "some N has no band");

        // One gain and one current leave K I / N, so N = 13 is the greatest and N = 26 the least
        expect(sweep.bandwidth.at_greatest.ratio == 13, "greatest bandwidth at N " + std::to_string(sweep.bandwidth.at_greatest.ratio));
        expect(sweep.bandwidth.at_least.ratio == 26, "least bandwidth at N " + std::to_string(sweep.bandwidth.at_least.ratio));
        expect_near(sweep.loop_gain_spread(), 2, 1e-9, "loop gain spread");
    });
}
