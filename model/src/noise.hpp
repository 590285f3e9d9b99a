// Phase noise and jitter estimate
#pragma once

#include "analysis.hpp"
#include "parameters.hpp"

#include <array>
#include <functional>
#include <string>

namespace model {

// Noise sources at tt, all estimates, in base units
struct NoiseTable {
    double carrier = 0;                // Hz
    double ring_thermal_at_1mhz = 0;   // dBc/Hz
    double ring_flicker_corner = 0;    // Hz
    double bias_at_1mhz = 0;           // dBc/Hz
    double bias_flicker_corner = 0;    // Hz
    double pump_current_noise = 0;     // A/rtHz
    double pump_flicker_corner = 0;    // Hz
    double divider_jitter = 0;         // s rms
    double reference_floor = 0;        // dBc/Hz

    static NoiseTable read(const std::string& path);
};

enum class Source { ring, bias, pump, divider, reference, resistor };
constexpr int source_count = 6;
constexpr std::array<Source, source_count> sources = {Source::ring,      Source::bias,      Source::pump,
                                                       Source::divider,   Source::reference, Source::resistor};

// Name of a source in the printed rows
const char* source_name(Source source);

// One-sided phase noise density in rad^2/Hz from single-sideband dBc/Hz, and back
double density_from_dbc(double dbc);
double dbc_from_density(double density);

// Rms time jitter at the carrier of a phase variance in rad^2
double jitter_from_variance(double variance, double carrier);

// Integral of a density over log-spaced points, trapezoidal in the logarithm of frequency
double integrate_log(const std::function<double(double)>& density, double from, double to);

// Phase noise at the output of the locked loop, by source
class PhaseNoise {
public:
    PhaseNoise(const NoiseTable& table, const LinearLoop& loop, double temperature, double header_pole);

    // One-sided density at the output in rad^2/Hz
    double output(Source source, double offset) const;
    double total(double offset) const;

    double carrier() const { return table_.carrier; }
    const LinearLoop& loop() const { return loop_; }

private:
    NoiseTable table_;
    LinearLoop loop_;
    double temperature_;  // K
    double header_pole_;  // Hz
};

// Loop at the carrier (N = carrier / reference, the band for the target) with the table's sources
PhaseNoise phase_noise_at_target(const Parameters& parameters, const NoiseTable& table);

constexpr double integration_low = 10e3;

// Rms jitter over 10 kHz to half the reference, in total and of each source alone
struct JitterEstimate {
    double total = 0;
    std::array<double, source_count> each{};

    double of(Source source) const { return each[static_cast<int>(source)]; }

    // Share of the total variance
    double share(Source source) const { return of(source) * of(source) / (total * total); }
};

JitterEstimate estimate_jitter(const PhaseNoise& noise);

// The same table with every flicker part scaled in power, so each flicker corner scales by the factor
NoiseTable scale_flicker(const NoiseTable& table, double factor);

// White noise on the PLL's supply over a band, in V/rtHz
struct SupplyNoise {
    double density = 0;  // V/rtHz
    double low = 0;      // Hz
    double high = 0;     // Hz
};

// Supply noise that the datasheet states the jitter under
constexpr SupplyNoise stated_supply_noise{100e-9, 10e3, 1e9};

// Output phase noise in rad^2/Hz of supply noise pushing the ring by a flat pushing in Hz/V,
// (k/f)^2 S_v through 1/(1 + G), and zero outside the supply noise's band
double supply_output(const LinearLoop& loop, double pushing, const SupplyNoise& supply, double offset);

// Rms jitter of the supply noise integrated from one offset to another
double supply_jitter(const PhaseNoise& noise, double pushing, const SupplyNoise& supply, double from, double to);

// The estimate beside the figures that bracket it, all rms in seconds
struct JitterBrackets {
    JitterEstimate estimate;
    JitterEstimate flicker_x10;      // every device's flicker ten times larger in power
    double supply_share = 0;         // stated supply noise, 10 kHz to half the reference
    double supply_share_wide = 0;    // stated supply noise over its whole band
    double with_supply = 0;          // estimate and supply share in rss
};

JitterBrackets bracket_jitter(const Parameters& parameters, const NoiseTable& table);

}
