// Phase step response
#pragma once

#include "parameters.hpp"

#include <vector>

namespace model {

// Error of div less the reference at one reference edge, time from the step
struct PhaseSample {
    double time;
    double error;
};

// Lock the loop at N in a band for 2 us at the vctrl that gives N times the reference, then move
// the reference so that div less the reference jumps by the step, and give the error at each
// reference edge
std::vector<PhaseSample> phase_step(const Parameters& parameters, int ratio, int band, double step,
                                    double duration);

// Value of vctrl that gives the frequency in the band, by bisection over 0 V to the supply
double vctrl_for(const Parameters& parameters, int band, double frequency);

}
