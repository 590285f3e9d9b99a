// Model comparison tests
#include "compare.hpp"
#include "step.hpp"
#include "tests.hpp"

#include <cstdio>
#include <vector>

using namespace check;

namespace {

// A loop whose own lock sits 8 ps after the reference
model::Parameters offset_loop()
{
    model::Parameters parameters = linear_loop(6.5e9, 6e9, 6.2e3, 13.5e-12, 0.53e-12, 40e-6);
    parameters.zero_charge_phase = 8e-12;
    return parameters;
}

std::vector<double> errors_of(const std::vector<model::PhaseSample>& samples, std::size_t count)
{
    std::vector<double> errors;
    for (std::size_t k = 0; k < count && k < samples.size(); ++k)
        errors.push_back(samples[k].error);
    return errors;
}

}

void add_compare_tests(Suite& suite)
{
    suite.add("compare: the model against its own step scores near zero", [] {
        const model::Parameters parameters = offset_loop();
        const std::vector<double> own = errors_of(model::phase_step(parameters, 26, 14, -200e-12, 100 * 4e-9), 100);
        expect(own.size() == 100, "too few reference edges");
        const model::Agreement agreement = model::compare_step(parameters, 26, 14, own);
        std::printf("      error %.4f %%, own offset %.3f ps\n", agreement.error_pct, agreement.own_offset * 1e12);
        expect_near(agreement.own_offset, 8e-12, 0.5e-12, "own offset");
        expect(agreement.error_pct < 0.1, "the model scores against itself");
        expect(agreement.edges == 100, "compared edges");
    });

    suite.add("compare: the model starts from the transistor run's first error", [] {
        const model::Parameters parameters = offset_loop();
        std::vector<double> transistor;
        for (int k = 0; k < 50; ++k)
            transistor.push_back(-190e-12 * (1 - k / 60.0));
        const model::Agreement agreement = model::compare_step(parameters, 26, 14, transistor);
        expect_near(agreement.model_first, -190e-12, 0.5e-12, "model's first error");
        expect(agreement.worst_difference > 10e-12, "a different response compares as equal");
    });

    suite.add("compare: no transistor errors, or only zeros, fails", [] {
        const model::Parameters parameters = offset_loop();
        expect_error([&] { model::compare_step(parameters, 26, 14, {}); }, "no transistor errors");
        expect_error([&] { model::compare_step(parameters, 26, 14, std::vector<double>(20, 0.0)); }, "all zero");
    });
}
