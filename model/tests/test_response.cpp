// Closed-loop response tests
#include "loop.hpp"
#include "step.hpp"
#include "tests.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

using namespace check;

model::Parameters linear_loop(double centre_frequency, double gain, double resistance, double c1, double c2,
                              double current)
{
    model::Parameters parameters;
    parameters.reference_frequency = 250e6;
    parameters.supply = 0.7;
    parameters.filter_resistance = resistance;
    parameters.filter_c1 = c1;
    parameters.filter_c2 = c2;
    parameters.temperature = 25;
    for (int trim = 0; trim < model::trim_count; ++trim)
        parameters.pump.set_flat(trim, current, current);
    parameters.pfd_reset_delay = 49e-12;
    parameters.divider_delay = 0;
    parameters.vmid = 0.35;
    parameters.hold_time_constant = 2 * resistance * c1;
    parameters.lock_window_narrow = 60e-12;
    parameters.lock_window_wide = 0.7e-9;
    parameters.vco_ratio_at_zero = 0.6;
    parameters.header_time_constant = 0.5e-6;
    parameters.supply_pushing = 14e9;
    model::BandCurve curve;
    for (double v : {0.20, 0.35, 0.50}) {
        curve.vctrl.push_back(v);
        curve.frequency.push_back(centre_frequency + gain * (v - 0.35));
    }
    parameters.bands.assign(model::band_count, curve);
    return parameters;
}

namespace {

constexpr int ratio = 26;
constexpr double reference = 250e6;
constexpr double gain = 6e9;
constexpr double current = 40e-6;

// Natural frequency 0.5 MHz and damping 0.7, far below the reference, so that the
// sampled loop follows the continuous second-order one.
constexpr double natural = 2 * M_PI * 0.5e6;
constexpr double damping = 0.7;
const double c1 = gain * current / (ratio * natural * natural);
const double resistance = 2 * damping * natural * ratio / (gain * current);

// Closed loop locked at N = 26 from a matched start
model::Loop locked_loop()
{
    model::Loop loop(linear_loop(ratio * reference, gain, resistance, c1, c1 / 1000, current));
    model::Controls controls;
    controls.por_n = true;
    controls.p = ratio / 4;
    controls.s = ratio % 4;
    controls.div_rstb = true;
    loop.set_filter(0.35, 0.35);
    loop.set_reference_origin(4 / (ratio * reference) + 0.1e-9);
    loop.apply(controls);
    loop.run_until(8e-6);
    return loop;
}

// div minus ref at each reference edge after the start, in time order
std::vector<std::pair<double, double>> errors_after(const model::Loop& loop, double start)
{
    std::vector<std::pair<double, double>> errors;
    for (double ref_time : loop.reference_rises) {
        if (ref_time < start)
            continue;
        auto nearest = std::min_element(loop.divider_rises.begin(), loop.divider_rises.end(),
                                         [ref_time](double a, double b) {
                                             return std::fabs(a - ref_time) < std::fabs(b - ref_time);
                                         });
        if (nearest != loop.divider_rises.end() && std::fabs(*nearest - ref_time) < 2e-9)
            errors.push_back({ref_time - start, *nearest - ref_time});
    }
    return errors;
}

}

void add_response_tests(Suite& suite)
{
    suite.add("loop: settles with div after ref by the pump's zero-charge phase", [] {
        model::Parameters parameters = linear_loop(6.5e9, 6e9, 6.2e3, 13.5e-12, 0.53e-12, 40e-6);
        parameters.zero_charge_phase = 8e-12;
        const std::vector<model::PhaseSample> samples = model::phase_step(parameters, 26, 14, 0, 1e-6);
        expect(samples.size() > 200, "too few reference edges");
        double worst = 0;
        for (std::size_t k = samples.size() - 100; k < samples.size(); ++k)
            worst = std::max(worst, std::fabs(samples[k].error - 8e-12));
        std::printf("      worst distance from 8 ps over the last 100 edges %.3f ps\n", worst * 1e12);
        expect(worst < 0.5e-12, "offset is not the zero-charge phase");
    });

    suite.add("loop: phase step of a band table starts at the step", [] {
        model::Parameters parameters = linear_loop(6.5e9, 6e9, 6.2e3, 13.5e-12, 0.53e-12, 40e-6);
        const std::vector<model::PhaseSample> samples = model::phase_step(parameters, 26, 14, -200e-12, 0.1e-6);
        expect_near(samples.front().error, -200e-12, 2e-12, "first error after the step");
        expect(samples[5].error > samples.front().error, "error does not shrink toward zero");
    });

    suite.add("loop: phase step follows the type-II closed form within 2 %", [] {
        model::Loop loop = locked_loop();
        const double step = 200e-12;
        const double start = loop.time();
        loop.record_edges(true);
        loop.shift_reference(-step);
        loop.run_until(start + 6e-6);

        // e(t) = step * exp(-a t) (cos(w t) - a/w sin(w t)) with a = zeta*wn
        const double decay = damping * natural;
        const double ringing = natural * std::sqrt(1 - damping * damping);
        const auto errors = errors_after(loop, start);
        expect(errors.size() > 1400, "only " + std::to_string(errors.size()) + " reference cycles matched");
        double worst = 0;
        for (const auto& [time, error] : errors) {
            const double expected =
                step * std::exp(-decay * time) * (std::cos(ringing * time) - decay / ringing * std::sin(ringing * time));
            worst = std::max(worst, std::fabs(error - expected));
        }
        std::printf("      worst difference %.2f ps of a %.0f ps step\n", worst * 1e12, step * 1e12);
        expect(worst <= 0.02 * step, "worst difference " + show(worst * 1e12) + " ps exceeds 2 % of the step");
    });

    suite.add("loop: frequency step follows the type-II closed form within 2 %", [] {
        model::Loop loop = locked_loop();
        const double relative = 1e-3;
        const double start = loop.time();
        loop.record_edges(true);
        loop.set_oscillator_scale(1 + relative);
        loop.run_until(start + 6e-6);

        // e(t) = -(T df / N) / w * exp(-a t) sin(w t)
        const double decay = damping * natural;
        const double ringing = natural * std::sqrt(1 - damping * damping);
        const double size = relative / ringing;
        const auto errors = errors_after(loop, start);
        expect(errors.size() > 1400, "only " + std::to_string(errors.size()) + " reference cycles matched");
        double worst = 0;
        double peak = 0;
        for (const auto& [time, error] : errors) {
            const double expected = -size * std::exp(-decay * time) * std::sin(ringing * time);
            worst = std::max(worst, std::fabs(error - expected));
            peak = std::max(peak, std::fabs(expected));
        }
        std::printf("      worst difference %.2f ps of a %.1f ps peak\n", worst * 1e12, peak * 1e12);
        expect(worst <= 0.02 * peak, "worst difference " + show(worst * 1e12) + " ps exceeds 2 % of the peak");

        // vctrl settles lower by df / K
        expect_near(loop.vctrl(), 0.35 - relative * ratio * reference / (gain * (1 + relative)), 1e-4,
                    "settled vctrl");
    });
}
