// Loop parameter table reader
#include "parameters.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace model {

namespace {

struct Scalar {
    const char* name;
    const char* unit;
    double Parameters::*field;
};

const Scalar scalars[] = {
    {"reference_frequency", "Hz", &Parameters::reference_frequency},
    {"supply", "V", &Parameters::supply},
    {"filter_resistance", "ohm", &Parameters::filter_resistance},
    {"filter_c1", "F", &Parameters::filter_c1},
    {"filter_c2", "F", &Parameters::filter_c2},
    {"pump_up_current", "A", &Parameters::pump_up_current},
    {"pump_down_current", "A", &Parameters::pump_down_current},
    {"pfd_reset_delay", "s", &Parameters::pfd_reset_delay},
    {"divider_delay", "s", &Parameters::divider_delay},
    {"vmid", "V", &Parameters::vmid},
    {"hold_time_constant", "s", &Parameters::hold_time_constant},
    {"lock_window_narrow", "s", &Parameters::lock_window_narrow},
    {"lock_window_wide", "s", &Parameters::lock_window_wide},
    {"vco_ratio_at_zero", "ratio", &Parameters::vco_ratio_at_zero},
};

bool parse_number(const std::string& text, double& value)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

// Scale of an SI prefix in front of the expected unit, or zero when the unit is another one
double unit_scale(const std::string& unit, const std::string& expected)
{
    if (unit == expected)
        return 1;
    if (expected == "ratio" || unit.size() != expected.size() + 1 || unit.compare(1, std::string::npos, expected) != 0)
        return 0;
    switch (unit[0]) {
    case 'f': return 1e-15;
    case 'p': return 1e-12;
    case 'n': return 1e-9;
    case 'u': return 1e-6;
    case 'm': return 1e-3;
    case 'k': return 1e3;
    case 'M': return 1e6;
    case 'G': return 1e9;
    default: return 0;
    }
}

// Band curve points are named band_NNN_at_V, for example band_014_at_0.35
bool parse_band_name(const std::string& name, int& band, double& vctrl)
{
    if (name.size() < 12 || name.compare(0, 5, "band_") != 0 || name.compare(8, 4, "_at_") != 0)
        return false;
    for (int i = 5; i < 8; ++i)
        if (name[i] < '0' || name[i] > '9')
            return false;
    band = std::stoi(name.substr(5, 3));
    return band < band_count && parse_number(name.substr(12), vctrl);
}

}

Parameters Parameters::read(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open parameter table " + path);

    Parameters parameters;
    parameters.bands.resize(band_count);
    std::map<std::string, int> seen;
    std::string line;
    int line_number = 0;
    auto where = [&]() { return path + ":" + std::to_string(line_number) + ": "; };

    while (std::getline(file, line)) {
        ++line_number;

        // Split off the source, which every entry must give
        const std::size_t hash = line.find('#');
        const std::string body = line.substr(0, hash);
        std::istringstream fields(body);
        std::string name, value_text, unit, extra;
        if (!(fields >> name))
            continue;
        if (!(fields >> value_text >> unit) || (fields >> extra))
            throw std::runtime_error(where() + "expected 'name value unit  # source', got '" + body + "'");
        std::string source = hash == std::string::npos ? "" : line.substr(hash + 1);
        if (source.find_first_not_of(" \t") == std::string::npos)
            throw std::runtime_error(where() + "'" + name + "' names no source");
        if (seen.count(name))
            throw std::runtime_error(where() + "'" + name + "' repeats line " + std::to_string(seen[name]));
        seen[name] = line_number;

        double value = 0;
        if (!parse_number(value_text, value))
            throw std::runtime_error(where() + "value '" + value_text + "' of '" + name + "' is not a number");

        // Store a scalar
        bool known = false;
        for (const Scalar& scalar : scalars) {
            if (name != scalar.name)
                continue;
            const double scale = unit_scale(unit, scalar.unit);
            if (scale == 0)
                throw std::runtime_error(where() + "unit '" + unit + "' of '" + name + "', expected " + scalar.unit);
            parameters.*scalar.field = value * scale;
            known = true;
        }
        if (known)
            continue;

        // Store a point of a band curve
        int band = 0;
        double vctrl = 0;
        if (!parse_band_name(name, band, vctrl))
            throw std::runtime_error(where() + "unknown parameter '" + name + "'");
        const double scale = unit_scale(unit, "Hz");
        if (scale == 0)
            throw std::runtime_error(where() + "unit '" + unit + "' of '" + name + "', expected Hz");
        BandCurve& curve = parameters.bands[band];
        if (!curve.vctrl.empty() && vctrl <= curve.vctrl.back())
            throw std::runtime_error(where() + "points of band " + std::to_string(band) + " must rise in vctrl");
        curve.vctrl.push_back(vctrl);
        curve.frequency.push_back(value * scale);
    }

    // Check that nothing is missing or out of range
    for (const Scalar& scalar : scalars) {
        if (!seen.count(scalar.name))
            throw std::runtime_error(path + ": no '" + scalar.name + "'");
        const double value = parameters.*scalar.field;
        if (!(value > 0))
            throw std::runtime_error(path + ":" + std::to_string(seen[scalar.name]) + ": '" + scalar.name +
                                     "' must be positive");
    }
    for (int band = 0; band < band_count; ++band) {
        const BandCurve& curve = parameters.bands[band];
        if (curve.vctrl.size() < 3)
            throw std::runtime_error(path + ": band " + std::to_string(band) + " has " +
                                     std::to_string(curve.vctrl.size()) + " points, expected 3 or more");
        for (double frequency : curve.frequency)
            if (!(frequency > 0))
                throw std::runtime_error(path + ": band " + std::to_string(band) + " has a frequency of zero or less");
    }
    return parameters;
}

}
