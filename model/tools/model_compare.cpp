// Model against the transistor loop on a phase step
#include "compare.hpp"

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

        const model::Agreement agreement = model::compare_step(parameters, ratio, band, transistor);
        std::printf("model_error_pct = %.3f\n", agreement.error_pct);
        std::printf("model_rms_difference_ps = %.3f\n", 1e12 * agreement.rms_difference);
        std::printf("model_worst_difference_ps = %.3f\n", 1e12 * agreement.worst_difference);
        std::printf("model_own_offset_ps = %.3f\n", 1e12 * agreement.own_offset);
        std::printf("model_first_error_ps = %.3f\n", 1e12 * agreement.model_first);
        std::printf("model_last_error_ps = %.3f\n", 1e12 * agreement.model_last);
        std::printf("compared_edges = %zu\n", agreement.edges);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model_compare: %s\n", error.what());
        return 1;
    }
    return 0;
}
