// Threshold mismatch for a netlist
#pragma once

#include <cstdint>
#include <random>
#include <string>

namespace measure {

// Normal values by Box-Muller on mt19937_64, since std::normal_distribution differs between libraries
class NormalSource {
public:
    explicit NormalSource(std::uint64_t seed) : engine_(seed) {}
    double uniform();
    double next();

private:
    std::mt19937_64 engine_;
};

struct MismatchResult {
    std::string netlist;
    int devices = 0;
};

// Append delvtrand to every N device inside a .subckt, sigma vt_sigma/sqrt(nfin)
MismatchResult apply_mismatch(const std::string& netlist, std::uint64_t seed, double vt_sigma);

}
