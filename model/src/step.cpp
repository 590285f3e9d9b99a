// Phase step response
#include "step.hpp"

#include "loop.hpp"

#include <cmath>
#include <stdexcept>

namespace model {

double vctrl_for(const Parameters& parameters, int band, double frequency)
{
    const Oscillator oscillator(parameters.bands, parameters.vco_ratio_at_zero, parameters.supply);
    double low = 0;
    double high = parameters.supply;
    for (int i = 0; i < 60; ++i) {
        const double middle = (low + high) / 2;
        if (oscillator.frequency(band, middle) < frequency)
            low = middle;
        else
            high = middle;
    }
    return (low + high) / 2;
}

std::vector<PhaseSample> phase_step(const Parameters& parameters, int ratio, int band, double step,
                                    double duration)
{
    if (ratio < 13 || ratio > 26 || band < 0 || band >= band_count)
        throw std::runtime_error("N must be 13 to 26 and the band 0 to 127");

    // Start locked at the vctrl that gives N times the reference
    Loop loop(parameters);
    const double target = ratio * parameters.reference_frequency;
    const double vctrl = vctrl_for(parameters, band, target);
    loop.set_filter(vctrl, vctrl);
    loop.set_reference_origin(4 / target + parameters.divider_delay);
    Controls controls;
    controls.por_n = true;
    controls.p = ratio / 4;
    controls.s = ratio % 4;
    controls.band = band;
    controls.div_rstb = true;
    loop.apply(controls);
    loop.run_until(2e-6);

    // Move the reference so that div less the reference jumps by the step, and pair each of its
    // edges with the nearest div edge
    const double start = loop.time();
    loop.record_edges(true);
    loop.shift_reference(-step);
    loop.run_until(start + duration);
    std::vector<PhaseSample> samples;
    std::size_t next = 0;
    for (double reference : loop.reference_rises) {
        while (next + 1 < loop.divider_rises.size() &&
               std::fabs(loop.divider_rises[next + 1] - reference) < std::fabs(loop.divider_rises[next] - reference))
            ++next;
        if (next < loop.divider_rises.size())
            samples.push_back({reference - start, loop.divider_rises[next] - reference});
    }
    return samples;
}

}
