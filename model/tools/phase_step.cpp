// Phase step at one band
#include "loop.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <stdexcept>
#include <string>

namespace {

// Value of vctrl that gives the frequency in the band, by bisection over 0 V to the supply
double vctrl_for(const model::Oscillator& oscillator, int band, double frequency, double supply)
{
    double low = 0;
    double high = supply;
    for (int i = 0; i < 60; ++i) {
        const double middle = (low + high) / 2;
        if (oscillator.frequency(band, middle) < frequency)
            low = middle;
        else
            high = middle;
    }
    return (low + high) / 2;
}

}

int main(int argc, char** argv)
{
    if (argc != 5) {
        std::fprintf(stderr, "usage: phase_step TABLE N BAND STEP_PS\n");
        return 2;
    }
    try {
        const model::Parameters parameters = model::Parameters::read(argv[1]);
        const int ratio = std::stoi(argv[2]);
        const int band = std::stoi(argv[3]);
        const double step = std::stod(argv[4]) * 1e-12;
        if (ratio < 13 || ratio > 26 || band < 0 || band >= model::band_count)
            throw std::runtime_error("N must be 13 to 26 and the band 0 to 127");

        // Start locked at the vctrl that gives N times the reference
        model::Loop loop(parameters);
        const double target = ratio * parameters.reference_frequency;
        const double vctrl = vctrl_for(loop.oscillator(), band, target, parameters.supply);
        std::printf("# band %d, N %d, vctrl %.4f V for %.4f GHz\n", band, ratio, vctrl, target / 1e9);
        loop.set_filter(vctrl, vctrl);
        loop.set_reference_origin(4 / target + parameters.divider_delay);
        model::Controls controls;
        controls.por_n = true;
        controls.p = ratio / 4;
        controls.s = ratio % 4;
        controls.band = band;
        controls.div_rstb = true;
        loop.apply(controls);
        loop.run_until(2e-6);

        // Step the reference and print div minus ref at each reference edge
        const double start = loop.time();
        loop.record_edges(true);
        loop.shift_reference(-step);
        loop.run_until(start + 1e-6);
        std::printf("# time_ns error_ps\n");
        std::size_t next = 0;
        for (double reference : loop.reference_rises) {
            while (next + 1 < loop.divider_rises.size() &&
                   std::fabs(loop.divider_rises[next + 1] - reference) < std::fabs(loop.divider_rises[next] - reference))
                ++next;
            if (next < loop.divider_rises.size())
                std::printf("%.3f %.3f\n", (reference - start) * 1e9, (loop.divider_rises[next] - reference) * 1e12);
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "phase_step: %s\n", error.what());
        return 1;
    }
    return 0;
}
