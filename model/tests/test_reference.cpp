// Reference waveform tests
#include "loop.hpp"
#include "tests.hpp"

#include <cmath>
#include <utility>
#include <vector>

using namespace check;

namespace {

constexpr double ns = 1e-9;

// Levels of the reference and their times over 39 ns, with the ring held still
std::vector<std::pair<double, bool>> reference_edges(double duty, double stop, double end)
{
    model::Loop loop(linear_loop(6.5e9, 6e9, 6.2e3, 13.5e-12, 0.53e-12, 40e-6));
    model::Controls controls;
    controls.pd = true;
    loop.apply(controls);
    loop.set_reference_duty(duty);
    if (end > stop)
        loop.stop_reference(stop, end);
    std::vector<std::pair<double, bool>> edges;
    loop.set_listener([&](unsigned changes) {
        if (changes & model::ref_moved)
            edges.push_back({loop.time(), loop.reference()});
    });
    loop.run_until(39 * ns);
    return edges;
}

void expect_edges(const std::vector<std::pair<double, bool>>& edges, const std::vector<std::pair<double, bool>>& expected,
                  const std::string& what)
{
    expect(edges.size() == expected.size(),
           what + ": " + std::to_string(edges.size()) + " edges, expected " + std::to_string(expected.size()));
    for (std::size_t i = 0; i < edges.size(); ++i) {
        expect(edges[i].second == expected[i].second, what + ": edge " + std::to_string(i) + " has the wrong level");
        expect_near(edges[i].first, expected[i].first, 1e-15, what + ": time of edge " + std::to_string(i));
    }
}

// Edges of a free-running reference from 0 to 39 ns with falls at the duty, less those in the skip list
std::vector<std::pair<double, bool>> free_running(double duty, const std::vector<double>& skipped = {})
{
    std::vector<std::pair<double, bool>> edges;
    for (int cycle = 0; cycle < 10; ++cycle) {
        for (bool rising : {true, false}) {
            const double time = (cycle + (rising ? 0 : duty)) * 4 * ns;
            bool skip = false;
            for (double gone : skipped)
                skip = skip || std::fabs(gone - time) < 1e-15;
            if (!skip)
                edges.push_back({time, rising});
        }
    }
    return edges;
}

}

void add_reference_tests(Suite& suite)
{
    suite.add("reference: falls at the set duty", [] {
        for (double duty : {0.4, 0.5, 0.6})
            expect_edges(reference_edges(duty, 0, 0), free_running(duty), "duty " + show(duty));
    });

    suite.add("reference: a stop in the high half holds the level high", [] {
        // Stopped at 9 ns for two periods, so every edge from 10 to 16 ns is gone
        expect_edges(reference_edges(0.5, 9 * ns, 17 * ns), free_running(0.5, {10 * ns, 12 * ns, 14 * ns, 16 * ns}),
                     "50 %");
        expect_edges(reference_edges(0.4, 8.5 * ns, 16.5 * ns),
                     free_running(0.4, {9.6 * ns, 12 * ns, 13.6 * ns, 16 * ns}), "40 %");
    });

    suite.add("reference: a stop in the low half holds the level low", [] {
        // Stopped at 11 ns for two periods, so every edge from 12 to 18 ns is gone
        expect_edges(reference_edges(0.5, 11 * ns, 19 * ns), free_running(0.5, {12 * ns, 14 * ns, 16 * ns, 18 * ns}),
                     "50 %");
        expect_edges(reference_edges(0.6, 10.5 * ns, 18.5 * ns),
                     free_running(0.6, {12 * ns, 14.4 * ns, 16 * ns, 18.4 * ns}), "60 %");
    });

    suite.add("reference: a phase between 40 and 60 % stops high or low with the duty", [] {
        const double stop = 9.8 * ns;
        const auto low = reference_edges(0.4, stop, stop + 8 * ns);
        const auto high = reference_edges(0.6, stop, stop + 8 * ns);
        expect_edges(low, free_running(0.4, {12 * ns, 13.6 * ns, 16 * ns, 17.6 * ns}), "40 %");
        expect_edges(high, free_running(0.6, {10.4 * ns, 12 * ns, 14.4 * ns, 16 * ns}), "60 %");
    });

    suite.add("reference: a duty outside 0 to 1 is refused", [] {
        model::Loop loop(linear_loop(6.5e9, 6e9, 6.2e3, 13.5e-12, 0.53e-12, 40e-6));
        expect_error([&] { loop.set_reference_duty(1.0); }, "duty");
        expect_error([&] { loop.set_reference_duty(0.0); }, "duty");
    });
}
