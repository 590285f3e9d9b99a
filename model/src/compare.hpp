// Model against a transistor phase step
#pragma once

#include "parameters.hpp"

#include <cstddef>
#include <vector>

namespace model {

struct Agreement {
    double error_pct = 0;
    double rms_difference = 0;
    double worst_difference = 0;
    double own_offset = 0;
    double model_first = 0;
    double model_last = 0;
    std::size_t edges = 0;
};

// Compare the model with a transistor run's errors (div less ref, one a reference edge from the
// step). The model is locked on its own and then stepped by the transistor run's first error less
// its own settled error, so that both start from the same error and the comparison scores the
// response alone. The error is the rms difference over the rms of the transistor errors.
Agreement compare_step(const Parameters& parameters, int ratio, int band, const std::vector<double>& transistor);

}
