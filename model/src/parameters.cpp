// Loop parameter table reader
#include "parameters.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <sstream>
#include <stdexcept>

namespace model {

namespace {

bool parse_number(const std::string& text, double& value)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

// Scale of the unit as written, or zero when it is another unit
double unit_scale(const std::string& unit, const Quantity& quantity)
{
    const std::string expected = quantity.unit;
    if (unit == expected)
        return quantity.scale;
    if (!quantity.prefixed || unit.size() != expected.size() + 1 || unit.compare(1, std::string::npos, expected) != 0)
        return 0;
    switch (unit[0]) {
    case 'f': return 1e-15 * quantity.scale;
    case 'p': return 1e-12 * quantity.scale;
    case 'n': return 1e-9 * quantity.scale;
    case 'u': return 1e-6 * quantity.scale;
    case 'm': return 1e-3 * quantity.scale;
    case 'k': return 1e3 * quantity.scale;
    case 'M': return 1e6 * quantity.scale;
    case 'G': return 1e9 * quantity.scale;
    default: return 0;
    }
}

constexpr Quantity hertz{"Hz", true, 1, Quantity::positive};
constexpr Quantity volts{"V", true, 1, Quantity::positive};
constexpr Quantity ohms{"ohm", true, 1, Quantity::positive};
constexpr Quantity farads{"F", true, 1, Quantity::positive};
constexpr Quantity amperes{"A", true, 1, Quantity::positive};
constexpr Quantity seconds{"s", true, 1, Quantity::positive};
constexpr Quantity offset{"s", true, 1, Quantity::any};
constexpr Quantity ratio{"ratio", false, 1, Quantity::positive};
constexpr Quantity celsius{"C", false, 1, Quantity::any};
constexpr Quantity percent{"%", false, 0.01, Quantity::any};
constexpr Quantity coulombs{"C", true, 1, Quantity::any};
constexpr Quantity pushing{"Hz/V", true, 1, Quantity::positive};
constexpr Quantity drift{"Hz/K", true, 1, Quantity::any};
constexpr Quantity seed{"seed", false, 1, Quantity::count};
constexpr Quantity code{"code", false, 1, Quantity::band_code};

struct Scalar {
    const char* name;
    const Quantity& quantity;
    double Parameters::*field;
};

struct Count {
    const char* name;
    const Quantity& quantity;
    int Parameters::*field;
};

const Scalar scalars[] = {
    {"reference_frequency", hertz, &Parameters::reference_frequency},
    {"supply", volts, &Parameters::supply},
    {"filter_resistance", ohms, &Parameters::filter_resistance},
    {"filter_c1", farads, &Parameters::filter_c1},
    {"filter_c2", farads, &Parameters::filter_c2},
    {"pfd_reset_delay", seconds, &Parameters::pfd_reset_delay},
    {"zero_charge_phase", offset, &Parameters::zero_charge_phase},
    {"divider_delay", seconds, &Parameters::divider_delay},
    {"vmid", volts, &Parameters::vmid},
    {"hold_time_constant", seconds, &Parameters::hold_time_constant},
    {"lock_window_narrow", seconds, &Parameters::lock_window_narrow},
    {"lock_window_wide", seconds, &Parameters::lock_window_wide},
    {"vco_ratio_at_zero", ratio, &Parameters::vco_ratio_at_zero},
    {"temperature", celsius, &Parameters::temperature},
    {"pump_mismatch_worst", percent, &Parameters::pump_mismatch_worst},
    {"header_time_constant", seconds, &Parameters::header_time_constant},
    {"hold_release_charge", coulombs, &Parameters::hold_release_charge},
    {"supply_pushing", pushing, &Parameters::supply_pushing},
    {"temperature_drift", drift, &Parameters::temperature_drift},
};

const Count counts[] = {
    {"pump_mismatch_seed", seed, &Parameters::pump_mismatch_seed},
    {"vco_band_for_target", code, &Parameters::vco_band_for_target},
};

// Pump currents are named DIRECTION_current_trim_TT_at_V after "pump_" or a die's name and an
// underscore, for example up_current_trim_10_at_0.20
bool parse_pump_name(const std::string& name, bool& up, int& trim, int& level)
{
    std::string rest;
    if (name.compare(0, 11, "up_current_") == 0) {
        up = true;
        rest = name.substr(11);
    } else if (name.compare(0, 13, "down_current_") == 0) {
        up = false;
        rest = name.substr(13);
    } else {
        return false;
    }
    for (trim = 0; trim < trim_count; ++trim)
        for (level = 0; level < pump_level_count; ++level)
            if (rest == std::string("trim_") + trim_names[trim] + "_at_" + pump_level_names[level])
                return true;
    return false;
}

std::string pump_name(bool up, int trim, int level)
{
    return std::string(up ? "up" : "down") + "_current_trim_" + trim_names[trim] + "_at_" + pump_level_names[level];
}

// Store a pump current if the name after its prefix is one, and say whether it was
bool store_pump_current(const Table& table, const TableEntry& entry, const std::string& field, PumpCurrents& pump)
{
    bool up = false;
    int trim = 0, level = 0;
    if (!parse_pump_name(field, up, trim, level))
        return false;
    (up ? pump.up : pump.down)[trim][level] = table.value(entry, amperes);
    return true;
}

// Check that a pump has both currents at every trim and level, and mark its trims measured
void require_pump(const Table& table, const std::string& prefix, PumpCurrents& pump)
{
    for (int trim = 0; trim < trim_count; ++trim) {
        for (int level = 0; level < pump_level_count; ++level)
            for (bool up : {true, false})
                table.find(prefix + pump_name(up, trim, level));
        pump.measured[trim] = true;
    }
}

// Index of the die that a name belongs to and the field after its prefix, or -1
int die_of(const std::string& name, std::string& field)
{
    for (std::size_t i = 0; i < std::size(die_names); ++i) {
        const std::string prefix = std::string(die_names[i]) + "_";
        if (name.compare(0, prefix.size(), prefix) == 0) {
            field = name.substr(prefix.size());
            return static_cast<int>(i);
        }
    }
    return -1;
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

double pump_curve(const double (&points)[pump_level_count], double vctrl)
{
    const double low = pump_levels[0], centre = pump_levels[1], high = pump_levels[2];
    const double v = std::clamp(vctrl, low, high);
    if (v <= centre)
        return points[0] + (points[1] - points[0]) * (v - low) / (centre - low);
    return points[1] + (points[2] - points[1]) * (v - centre) / (high - centre);
}

void require_trim(const PumpCurrents& pump, int trim)
{
    if (trim < 0 || trim >= trim_count)
        throw std::runtime_error("trim " + std::to_string(trim) + " is not a trim code, 0 to 3");
    if (!pump.measured[trim])
        throw std::runtime_error(std::string("no pump currents at trim ") + trim_names[trim]);
}

}

Table::Table(const std::string& path, const std::string& kind) : path_(path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open " + kind + " " + path);

    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        const std::string where = path + ":" + std::to_string(line_number) + ": ";

        // Split off the source, which every entry must give
        const std::size_t hash = line.find('#');
        const std::string body = line.substr(0, hash);
        std::istringstream fields(body);
        TableEntry entry;
        entry.line = line_number;
        std::string value_text, extra;
        if (!(fields >> entry.name))
            continue;
        if (!(fields >> value_text >> entry.unit) || (fields >> extra))
            throw std::runtime_error(where + "expected 'name value unit  # source', got '" + body + "'");
        const std::string source = hash == std::string::npos ? "" : line.substr(hash + 1);
        if (source.find_first_not_of(" \t") == std::string::npos)
            throw std::runtime_error(where + "'" + entry.name + "' names no source");
        if (index_.count(entry.name))
            throw std::runtime_error(where + "'" + entry.name + "' repeats line " +
                                     std::to_string(entries_[index_[entry.name]].line));
        if (!parse_number(value_text, entry.value))
            throw std::runtime_error(where + "value '" + value_text + "' of '" + entry.name + "' is not a number");

        index_[entry.name] = entries_.size();
        entries_.push_back(entry);
    }
}

void Table::fail(const TableEntry& entry, const std::string& what) const
{
    throw std::runtime_error(path_ + ":" + std::to_string(entry.line) + ": " + what);
}

const TableEntry& Table::find(const std::string& name) const
{
    const auto found = index_.find(name);
    if (found == index_.end())
        throw std::runtime_error(path_ + ": no '" + name + "'");
    return entries_[found->second];
}

double Table::value(const TableEntry& entry, const Quantity& quantity) const
{
    const double scale = unit_scale(entry.unit, quantity);
    if (scale == 0)
        fail(entry, "unit '" + entry.unit + "' of '" + entry.name + "', expected " + quantity.unit);
    const double value = entry.value * scale;
    switch (quantity.range) {
    case Quantity::positive:
        if (!(value > 0))
            fail(entry, "'" + entry.name + "' must be positive");
        break;
    case Quantity::not_negative:
        if (!(value >= 0))
            fail(entry, "'" + entry.name + "' must not be negative");
        break;
    case Quantity::count:
        if (!(value >= 0) || value != std::floor(value) || value > 1e9)
            fail(entry, "'" + entry.name + "' must be a whole number, 0 or more");
        break;
    case Quantity::band_code:
        if (!(value >= 0) || value != std::floor(value) || value >= band_count)
            fail(entry, "'" + entry.name + "' must be a band code, 0 to " + std::to_string(band_count - 1));
        break;
    case Quantity::any:
        break;
    }
    return value;
}

double PumpCurrents::up_at(int trim, double vctrl) const
{
    require_trim(*this, trim);
    return pump_curve(up[trim], vctrl);
}

double PumpCurrents::down_at(int trim, double vctrl) const
{
    require_trim(*this, trim);
    return pump_curve(down[trim], vctrl);
}

void PumpCurrents::set_flat(int trim, double up_current, double down_current)
{
    for (int level = 0; level < pump_level_count; ++level) {
        up[trim][level] = up_current;
        down[trim][level] = down_current;
    }
    measured[trim] = true;
}

// Store a point of a band curve, or fail on a name that is not one
static void store_band_point(const Table& table, const TableEntry& entry, std::vector<BandCurve>& bands)
{
    int band = 0;
    double vctrl = 0;
    if (!parse_band_name(entry.name, band, vctrl))
        table.fail(entry, "unknown parameter '" + entry.name + "'");
    const double frequency = table.value(entry, hertz);
    BandCurve& curve = bands[band];
    if (!curve.vctrl.empty() && vctrl <= curve.vctrl.back())
        table.fail(entry, "points of band " + std::to_string(band) + " must rise in vctrl");
    curve.vctrl.push_back(vctrl);
    curve.frequency.push_back(frequency);
}

Parameters Parameters::read_band(const std::string& path)
{
    static const char* const used[] = {"reference_frequency", "supply", "temperature", "filter_resistance",
                                       "filter_c1", "filter_c2", "pump_up_current", "pump_down_current",
                                       "pfd_reset_delay", "divider_delay", "zero_charge_phase",
                                       "vco_band_for_target"};
    const Table table(path, "band table");
    Parameters parameters;
    parameters.bands.resize(band_count);
    double up = 0, down = 0;
    for (const TableEntry& entry : table.entries()) {
        // Store a scalar that a phase step uses, or the code of the band
        const auto scalar = std::find_if(std::begin(scalars), std::end(scalars),
                                         [&](const Scalar& item) { return entry.name == item.name; });
        const bool wanted = std::find_if(std::begin(used), std::end(used), [&](const char* name) {
                                return entry.name == name;
                            }) != std::end(used);
        if (scalar != std::end(scalars) && wanted) {
            parameters.*(scalar->field) = table.value(entry, scalar->quantity);
            continue;
        }
        if (entry.name == "vco_band_for_target") {
            parameters.vco_band_for_target = static_cast<int>(table.value(entry, code));
            continue;
        }
        if (entry.name == "pump_up_current" || entry.name == "pump_down_current") {
            (entry.name == "pump_up_current" ? up : down) = table.value(entry, amperes);
            continue;
        }
        if (scalar != std::end(scalars))
            table.fail(entry, "'" + entry.name + "' is not used by a phase step in one band");

        store_band_point(table, entry, parameters.bands);
    }

    // Check the names and that the curve is the one band's alone
    for (const char* name : used)
        table.find(name);
    const int target = parameters.vco_band_for_target;
    for (int band = 0; band < band_count; ++band) {
        const std::size_t points = parameters.bands[band].vctrl.size();
        if (band == target && points < 3)
            throw std::runtime_error(path + ": band " + std::to_string(band) + " has " + std::to_string(points) +
                                     " points, expected 3 or more");
        if (band != target && points > 0)
            throw std::runtime_error(path + ": band " + std::to_string(band) + " is not the table's band " +
                                     std::to_string(target));
    }

    // Leave the parts that the step never uses idle
    const BandCurve& curve = parameters.bands[target];
    parameters.pump.set_flat(nominal_trim, up, down);
    parameters.pump_up_current = up;
    parameters.vmid = curve.vctrl[curve.vctrl.size() / 2];
    parameters.hold_time_constant = 10 * parameters.filter_resistance * parameters.filter_c1;
    parameters.lock_window_narrow = parameters.lock_window_wide = 1 / parameters.reference_frequency;
    parameters.vco_ratio_at_zero = curve.frequency.front() / curve.frequency[curve.vctrl.size() / 2];
    return parameters;
}

Parameters Parameters::with_die(const Die& die) const
{
    Parameters result = *this;
    result.pump = die.pump;
    result.pump_up_current = die.pump.up[nominal_trim][1];
    result.zero_charge_phase = die.zero_charge_phase;
    result.dies.clear();
    return result;
}

Parameters Parameters::read(const std::string& path, DieLines die_lines)
{
    const Table table(path, "parameter table");
    Parameters parameters;
    parameters.bands.resize(band_count);
    std::vector<Die> dies(std::size(die_names));
    bool any_die = false;

    for (const TableEntry& entry : table.entries()) {
        // Store a field of a die
        std::string field_name;
        const int die = die_of(entry.name, field_name);
        if (die >= 0) {
            any_die = true;
            if (field_name == "seed") {
                dies[die].seed = static_cast<int>(table.value(entry, seed));
                continue;
            }
            if (field_name == "zero_charge_phase") {
                dies[die].zero_charge_phase = table.value(entry, offset);
                continue;
            }
            if (!store_pump_current(table, entry, field_name, dies[die].pump))
                table.fail(entry, "unknown parameter '" + entry.name + "'");
            continue;
        }

        // Store a scalar or a count
        const auto scalar = std::find_if(std::begin(scalars), std::end(scalars),
                                         [&](const Scalar& item) { return entry.name == item.name; });
        if (scalar != std::end(scalars)) {
            parameters.*(scalar->field) = table.value(entry, scalar->quantity);
            continue;
        }
        const auto count = std::find_if(std::begin(counts), std::end(counts),
                                        [&](const Count& item) { return entry.name == item.name; });
        if (count != std::end(counts)) {
            parameters.*(count->field) = static_cast<int>(table.value(entry, count->quantity));
            continue;
        }
        if (entry.name.compare(0, 5, "pump_") == 0 &&
            store_pump_current(table, entry, entry.name.substr(5), parameters.pump))
            continue;

        store_band_point(table, entry, parameters.bands);
    }

    // Check that nothing is missing or out of range
    for (const Scalar& scalar : scalars)
        table.find(scalar.name);
    for (const Count& count : counts)
        table.find(count.name);
    require_pump(table, "pump_", parameters.pump);
    parameters.pump_up_current = parameters.pump.up[nominal_trim][1];
    for (int band = 0; band < band_count; ++band) {
        const BandCurve& curve = parameters.bands[band];
        if (curve.vctrl.size() < 3)
            throw std::runtime_error(path + ": band " + std::to_string(band) + " has " +
                                     std::to_string(curve.vctrl.size()) + " points, expected 3 or more");
    }

    // Check that every die is whole, or that none is given where none is needed
    if (!any_die && die_lines == DieLines::optional)
        return parameters;
    for (std::size_t i = 0; i < dies.size(); ++i) {
        const std::string prefix = std::string(die_names[i]) + "_";
        table.find(prefix + "seed");
        require_pump(table, prefix, dies[i].pump);
        table.find(prefix + "zero_charge_phase");
        dies[i].name = die_names[i];
    }
    parameters.dies = dies;
    return parameters;
}

}
