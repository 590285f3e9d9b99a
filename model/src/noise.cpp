// Phase noise and jitter estimate
#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;
constexpr double one_megahertz = 1e6;
constexpr int points_per_decade = 1000;

constexpr Quantity hertz{"Hz", true, 1, Quantity::positive};
constexpr Quantity corner{"Hz", true, 1, Quantity::not_negative};
constexpr Quantity level{"dBc/Hz", false, 1, Quantity::any};
constexpr Quantity current_density{"A/rtHz", true, 1, Quantity::positive};
constexpr Quantity seconds{"s", true, 1, Quantity::positive};

struct Figure {
    const char* name;
    const Quantity& quantity;
    double NoiseTable::*field;
};

const Figure figures[] = {
    {"carrier", hertz, &NoiseTable::carrier},
    {"ring_thermal_at_1mhz", level, &NoiseTable::ring_thermal_at_1mhz},
    {"ring_flicker_corner", corner, &NoiseTable::ring_flicker_corner},
    {"bias_at_1mhz", level, &NoiseTable::bias_at_1mhz},
    {"bias_flicker_corner", corner, &NoiseTable::bias_flicker_corner},
    {"pump_current_noise", current_density, &NoiseTable::pump_current_noise},
    {"pump_flicker_corner", corner, &NoiseTable::pump_flicker_corner},
    {"divider_jitter", seconds, &NoiseTable::divider_jitter},
    {"reference_floor", level, &NoiseTable::reference_floor},
};

double squared_magnitude(std::complex<double> value)
{
    return std::norm(value);
}

}

NoiseTable NoiseTable::read(const std::string& path)
{
    const Table table(path, "noise table");
    NoiseTable noise;
    for (const TableEntry& entry : table.entries()) {
        bool known = false;
        for (const Figure& figure : figures) {
            if (entry.name != figure.name)
                continue;
            noise.*(figure.field) = table.value(entry, figure.quantity);
            if (&figure.quantity == &level && !(entry.value < 0))
                table.fail(entry, "'" + entry.name + "' must be below 0 dBc/Hz");
            known = true;
        }
        if (!known)
            table.fail(entry, "unknown noise figure '" + entry.name + "'");
    }
    for (const Figure& figure : figures)
        table.find(figure.name);
    return noise;
}

const char* source_name(Source source)
{
    switch (source) {
    case Source::ring: return "ring";
    case Source::bias: return "bias";
    case Source::pump: return "pump";
    case Source::divider: return "divider";
    case Source::reference: return "reference";
    case Source::resistor: return "resistor";
    }
    return "";
}

double density_from_dbc(double dbc)
{
    return 2 * std::pow(10, dbc / 10);
}

double dbc_from_density(double density)
{
    return 10 * std::log10(density / 2);
}

double jitter_from_variance(double variance, double carrier)
{
    return std::sqrt(variance) / (2 * pi * carrier);
}

double integrate_log(const std::function<double(double)>& density, double from, double to)
{
    if (!(from > 0 && to > from))
        throw std::runtime_error("integration needs 0 < from < to");
    const int steps = std::max(1, static_cast<int>(std::ceil(points_per_decade * std::log10(to / from))));
    const double step = std::log(to / from) / steps;
    double sum = 0;
    double previous = density(from) * from;
    for (int i = 1; i <= steps; ++i) {
        const double frequency = i == steps ? to : from * std::exp(step * i);
        const double present = density(frequency) * frequency;
        sum += (previous + present) / 2 * step;
        previous = present;
    }
    return sum;
}

PhaseNoise::PhaseNoise(const NoiseTable& table, const LinearLoop& loop, double temperature, double header_pole)
    : table_(table), loop_(loop), temperature_(temperature), header_pole_(header_pole)
{
    if (!(temperature > 0 && header_pole > 0))
        throw std::runtime_error("phase noise needs a temperature above 0 K and a header pole above 0 Hz");
}

double PhaseNoise::output(Source source, double offset) const
{
    const double decade = one_megahertz / offset;
    switch (source) {
    case Source::ring:
        return density_from_dbc(table_.ring_thermal_at_1mhz) * decade * decade *
               (1 + table_.ring_flicker_corner / offset) * squared_magnitude(loop_.high_pass(offset));

    // The table gives the bias part at 1 MHz after the header's RC, which takes it from
    // 1/f^2 to 1/f^4 above its pole. Any pole below 0.5 MHz moves the part above 1 MHz by
    // less than 25 %.
    case Source::bias: {
        const double filter = (1 + std::pow(one_megahertz / header_pole_, 2)) / (1 + std::pow(offset / header_pole_, 2));
        return density_from_dbc(table_.bias_at_1mhz) * decade * decade * filter *
               (1 + table_.bias_flicker_corner / offset) * squared_magnitude(loop_.high_pass(offset));
    }

    case Source::pump: {
        const double phase = 2 * pi * table_.pump_current_noise / loop_.current();
        return phase * phase * (1 + table_.pump_flicker_corner / offset) * squared_magnitude(loop_.low_pass(offset));
    }

    // White jitter of each div edge spreads its variance over 0 to half the reference
    case Source::divider: {
        const double phase = 2 * pi * loop_.reference() * table_.divider_jitter;
        return phase * phase * 2 / loop_.reference() * squared_magnitude(loop_.low_pass(offset));
    }

    case Source::reference:
        return density_from_dbc(table_.reference_floor) * squared_magnitude(loop_.low_pass(offset));

    case Source::resistor:
        return 4 * boltzmann * temperature_ * loop_.resistance() *
               squared_magnitude(loop_.resistor_to_phase(offset));
    }
    return 0;
}

double PhaseNoise::total(double offset) const
{
    double sum = 0;
    for (Source source : sources)
        sum += output(source, offset);
    return sum;
}

PhaseNoise phase_noise_at_target(const Parameters& parameters, const NoiseTable& table)
{
    const double ratio = table.carrier / parameters.reference_frequency;
    const int whole = static_cast<int>(std::lround(ratio));
    if (std::fabs(ratio - whole) > 1e-6 || whole < ratio_low || whole > ratio_high)
        throw std::runtime_error("carrier of the noise table is not N times the reference for N of 13 to 26");
    const LockPoint point = lock_point(parameters, whole, parameters.vco_band_for_target);
    return PhaseNoise(table, linear_loop_at(parameters, point), parameters.temperature + 273.15,
                      1 / (2 * pi * parameters.header_time_constant));
}

JitterEstimate estimate_jitter(const PhaseNoise& noise)
{
    const double from = integration_low;
    const double to = noise.loop().reference() / 2;
    JitterEstimate estimate;
    double variance = 0;
    for (Source source : sources) {
        const double part = integrate_log([&](double offset) { return noise.output(source, offset); }, from, to);
        estimate.each[static_cast<int>(source)] = jitter_from_variance(part, noise.carrier());
        variance += part;
    }
    estimate.total = jitter_from_variance(variance, noise.carrier());
    return estimate;
}

NoiseTable scale_flicker(const NoiseTable& table, double factor)
{
    if (!(factor > 0 && std::isfinite(factor)))
        throw std::runtime_error("flicker scale must be a finite number above 0, not " + std::to_string(factor));
    NoiseTable scaled = table;
    scaled.ring_flicker_corner *= factor;
    scaled.bias_flicker_corner *= factor;
    scaled.pump_flicker_corner *= factor;
    return scaled;
}

namespace {

void check_supply(double pushing, const SupplyNoise& supply)
{
    if (!(pushing > 0 && std::isfinite(pushing)))
        throw std::runtime_error("supply pushing must be a finite number above 0 Hz/V");
    if (!(supply.density >= 0 && std::isfinite(supply.density)))
        throw std::runtime_error("supply noise density must be a finite number of at least 0 V/rtHz");
    if (!(supply.low > 0 && supply.high > supply.low && std::isfinite(supply.high)))
        throw std::runtime_error("supply noise band needs 0 < low < high");
}

}

double supply_output(const LinearLoop& loop, double pushing, const SupplyNoise& supply, double offset)
{
    check_supply(pushing, supply);
    if (offset < supply.low || offset > supply.high)
        return 0;
    const double frequency = pushing * supply.density / offset;
    return frequency * frequency * squared_magnitude(loop.high_pass(offset));
}

double supply_jitter(const PhaseNoise& noise, double pushing, const SupplyNoise& supply, double from, double to)
{
    check_supply(pushing, supply);

    // Integrate only where the supply noise lies, so that its band's edges fall on the end points
    const double low = std::max(from, supply.low);
    const double high = std::min(to, supply.high);
    if (!(high > low))
        return 0;
    const double variance = integrate_log(
        [&](double offset) { return supply_output(noise.loop(), pushing, supply, offset); }, low, high);
    return jitter_from_variance(variance, noise.carrier());
}

JitterBrackets bracket_jitter(const Parameters& parameters, const NoiseTable& table)
{
    const PhaseNoise noise = phase_noise_at_target(parameters, table);
    const SupplyNoise& supply = stated_supply_noise;
    JitterBrackets brackets;
    brackets.estimate = estimate_jitter(noise);
    brackets.flicker_x10 = estimate_jitter(phase_noise_at_target(parameters, scale_flicker(table, 10)));
    brackets.supply_share =
        supply_jitter(noise, parameters.supply_pushing, supply, integration_low, noise.loop().reference() / 2);
    brackets.supply_share_wide = supply_jitter(noise, parameters.supply_pushing, supply, supply.low, supply.high);
    brackets.with_supply = std::hypot(brackets.estimate.total, brackets.supply_share);
    return brackets;
}

}
