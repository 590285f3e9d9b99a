// Model against the transistor loop on a phase step
#include "step.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

// Read "time phase_error_ps" lines after a title line, every edge paired
std::vector<double> read_errors(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    std::string line;
    if (!std::getline(file, line) || line.rfind("time", 0) != 0)
        throw std::runtime_error(path + ": no title line");
    std::vector<double> errors;
    int number = 1;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream fields(line);
        double time = 0;
        std::string error;
        std::string rest;
        if (!(fields >> time >> error) || (fields >> rest))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected a time and an error");
        if (error == "missed")
            throw std::runtime_error(path + ":" + std::to_string(number) + ": a reference edge has no div edge");
        std::size_t used = 0;
        const double value = std::stod(error, &used);
        if (used != error.size() || !std::isfinite(value))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": error is not a number");
        errors.push_back(value * 1e-12);
    }
    if (errors.size() < 10)
        throw std::runtime_error(path + ": fewer than ten reference edges");
    return errors;
}

}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: model_compare BAND_TABLE N TRANSISTOR_PHASE_FILE\n");
        return 2;
    }
    try {
        const model::Parameters parameters = model::Parameters::read_band(argv[1]);
        const int ratio = std::stoi(argv[2]);
        const int band = parameters.vco_band_for_target;
        const std::vector<double> transistor = read_errors(argv[3]);

        // Step the model by the transistor run's first error, over as many reference edges
        const double period = 1 / parameters.reference_frequency;
        const std::vector<model::PhaseSample> model =
            model::phase_step(parameters, ratio, band, transistor.front(), (transistor.size() + 1) * period);
        if (model.size() < transistor.size())
            throw std::runtime_error("the model gave " + std::to_string(model.size()) + " reference edges, " +
                                     std::to_string(transistor.size()) + " needed");

        // Compare edge by edge from the step
        double difference = 0;
        double reference = 0;
        double worst = 0;
        for (std::size_t k = 0; k < transistor.size(); ++k) {
            const double delta = model[k].error - transistor[k];
            difference += delta * delta;
            reference += transistor[k] * transistor[k];
            worst = std::max(worst, std::fabs(delta));
        }
        std::printf("model_error_pct = %.3f\n", 100 * std::sqrt(difference / reference));
        std::printf("model_rms_difference_ps = %.3f\n", 1e12 * std::sqrt(difference / transistor.size()));
        std::printf("model_worst_difference_ps = %.3f\n", 1e12 * worst);
        std::printf("model_first_error_ps = %.3f\n", 1e12 * model.front().error);
        std::printf("model_last_error_ps = %.3f\n", 1e12 * model[transistor.size() - 1].error);
        std::printf("compared_edges = %zu\n", transistor.size());
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model_compare: %s\n", error.what());
        return 1;
    }
    return 0;
}
