// Phase step at one band
#include "step.hpp"

#include <cstdio>
#include <exception>
#include <string>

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
        const double target = ratio * parameters.reference_frequency;
        std::printf("# band %d, N %d, vctrl %.4f V for %.4f GHz\n", band, ratio,
                    model::vctrl_for(parameters, band, target), target / 1e9);

        // Print div minus ref at each reference edge for 1 us
        std::printf("# time_ns error_ps\n");
        for (const model::PhaseSample& sample : model::phase_step(parameters, ratio, band, step, 1e-6))
            std::printf("%.3f %.3f\n", sample.time * 1e9, sample.error * 1e12);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "phase_step: %s\n", error.what());
        return 1;
    }
    return 0;
}
