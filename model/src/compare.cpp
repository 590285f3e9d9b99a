// Model against a transistor phase step
#include "compare.hpp"

#include "step.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace model {

Agreement compare_step(const Parameters& parameters, int ratio, int band, const std::vector<double>& transistor)
{
    if (transistor.empty())
        throw std::runtime_error("no transistor errors to compare");
    const double period = 1 / parameters.reference_frequency;

    // Find the model's own settled error at the first edge
    const std::vector<PhaseSample> settled = phase_step(parameters, ratio, band, 0, 1.5 * period);
    if (settled.empty())
        throw std::runtime_error("the model gave no reference edge at lock");
    Agreement agreement;
    agreement.own_offset = settled.front().error;

    // Step it from there to the transistor run's first error
    const std::vector<PhaseSample> model = phase_step(parameters, ratio, band, transistor.front() - agreement.own_offset,
                                                      (transistor.size() + 1) * period);
    if (model.size() < transistor.size())
        throw std::runtime_error("the model gave " + std::to_string(model.size()) + " reference edges, " +
                                 std::to_string(transistor.size()) + " needed");

    // Compare edge by edge
    double difference = 0;
    double reference = 0;
    for (std::size_t k = 0; k < transistor.size(); ++k) {
        const double delta = model[k].error - transistor[k];
        difference += delta * delta;
        reference += transistor[k] * transistor[k];
        agreement.worst_difference = std::max(agreement.worst_difference, std::fabs(delta));
    }
    if (!(reference > 0))
        throw std::runtime_error("the transistor errors are all zero");
    agreement.edges = transistor.size();
    agreement.error_pct = 100 * std::sqrt(difference / reference);
    agreement.rms_difference = std::sqrt(difference / transistor.size());
    agreement.model_first = model.front().error;
    agreement.model_last = model[transistor.size() - 1].error;
    return agreement;
}

}
