// Divider tests
#include "loop.hpp"
#include "tests.hpp"

#include <algorithm>
#include <cmath>

using namespace check;

void add_divider_tests(Suite& suite)
{
    suite.add("divider: counts N = 4P + S exactly for N = 13 to 26", [] {
        const double frequency = 5.1e9;
        model::Parameters parameters = linear_loop(frequency, 6e9, 6.2e3, 13.5e-12, 0.53e-12, 40e-6);
        parameters.divider_delay = 54.5e-12;
        for (int n = 13; n <= 26; ++n) {
            model::Loop loop(parameters);
            loop.force_vctrl(0.35);
            loop.record_edges(true);
            model::Controls controls;
            controls.por_n = true;
            controls.p = n / 4;
            controls.s = n % 4;
            controls.div_rstb = true;
            loop.apply(controls);
            loop.run_until(40e-9);

            // Skip the period that follows reset
            const auto& rises = loop.divider_rises;
            const auto& ring = loop.oscillator_rises;
            expect(rises.size() >= 4, "N = " + std::to_string(n) + ": " + std::to_string(rises.size()) + " div edges");
            for (std::size_t k = 2; k < rises.size(); ++k) {
                const long edges = std::count_if(ring.begin(), ring.end(), [&](double t) {
                    return t + parameters.divider_delay > rises[k - 1] && t + parameters.divider_delay <= rises[k];
                });
                expect(edges == n, "N = " + std::to_string(n) + ": " + std::to_string(edges) +
                                       " ring edges between div edges " + std::to_string(k - 1) + " and " +
                                       std::to_string(k));
                expect_near((rises[k] - rises[k - 1]) * frequency, n, 1e-6, "period in ring cycles");
            }

            // div rises one divider delay after a ring edge
            const double edge = *std::prev(std::upper_bound(ring.begin(), ring.end(), rises.back()));
            expect_near(rises.back() - edge, parameters.divider_delay, 1e-15, "divider delay");
        }
    });

    suite.add("divider: div stays high for one prescaler cycle of four ring cycles", [] {
        const double frequency = 6.5e9;
        model::Parameters parameters = linear_loop(frequency, 6e9, 6.2e3, 13.5e-12, 0.53e-12, 40e-6);
        model::Loop loop(parameters);
        loop.force_vctrl(0.35);
        model::Controls controls;
        controls.por_n = true;
        controls.p = 4;
        controls.s = 1;
        controls.div_rstb = true;
        loop.apply(controls);
        double rise = -1;
        double high = -1;
        loop.set_listener([&](unsigned changes) {
            if (!(changes & model::div_moved))
                return;
            if (loop.div_logic())
                rise = loop.time();
            else if (rise >= 0)
                high = loop.time() - rise;
        });
        loop.run_until(20e-9);
        expect_near(high * frequency, 4, 1e-6, "div high time in ring cycles");
    });
}
