// Loop parameters
#pragma once

#include <map>
#include <string>
#include <vector>

namespace model {

// Frequency against vctrl at three or more points of one band
struct BandCurve {
    std::vector<double> vctrl;
    std::vector<double> frequency;
};

constexpr int trim_count = 4;
constexpr int nominal_trim = 1;  // 01, x1.0, the logic's value after reset
constexpr const char* trim_names[trim_count] = {"00", "01", "10", "11"};

constexpr int pump_level_count = 3;
constexpr double pump_levels[pump_level_count] = {0.20, 0.35, 0.50};
constexpr const char* pump_level_names[pump_level_count] = {"0.20", "0.35", "0.50"};

// Up and down currents of one pump at each trim, at vctrl of 0.20, 0.35 and 0.50 V
struct PumpCurrents {
    double up[trim_count][pump_level_count] = {};
    double down[trim_count][pump_level_count] = {};
    bool measured[trim_count] = {};

    // Currents at a trim and any vctrl, linear between the three levels and held beyond them.
    // A trim that was never given fails, so that no trim falls back on another's currents.
    double up_at(int trim, double vctrl) const;
    double down_at(int trim, double vctrl) const;

    // Give one trim the same currents at every level
    void set_flat(int trim, double up_current, double down_current);
};

// Pump of one mismatch seed, with its own currents at every trim and its own zero-charge phase
struct Die {
    std::string name;
    int seed = 0;
    PumpCurrents pump;
    double zero_charge_phase = 0;
};

// Dies that a table carries as "DIE_FIELD value unit" lines, in this order
constexpr const char* die_names[] = {"low_die", "high_die", "offset_die"};

enum class DieLines { optional, required };

struct Parameters {
    double reference_frequency = 0;
    double supply = 0;
    double temperature = 0;  // C
    double filter_resistance = 0;
    double filter_c1 = 0;
    double filter_c2 = 0;

    // Pump of the nominal die at every trim and level, and its up current at trim 01 and 0.35 V
    // as read, for the testbenches that scale a charge by it
    PumpCurrents pump;
    double pump_up_current = 0;
    double pump_mismatch_worst = 0;  // (up - down) / mean, signed
    int pump_mismatch_seed = 0;

    double pfd_reset_delay = 0;
    double zero_charge_phase = 0;  // div after ref at which the pump's net charge per cycle is zero
    double divider_delay = 0;
    double vmid = 0;
    double hold_time_constant = 0;
    double hold_release_charge = 0;  // per cycle, positive is up
    double lock_window_narrow = 0;
    double lock_window_wide = 0;
    double vco_ratio_at_zero = 0;
    double header_time_constant = 0;
    double supply_pushing = 0;     // Hz/V
    double temperature_drift = 0;  // Hz/K
    int vco_band_for_target = 0;
    std::vector<BandCurve> bands;

    // Mismatch seeds of lowest and highest down current and of largest (up - down) / mean, each at
    // trim 01 and 0.35 V
    std::vector<Die> dies;

    // The same loop with a die's pump and zero-charge phase in place of the nominal die's
    Parameters with_die(const Die& die) const;

    // Read a table of "name value unit  # source" lines, every name exactly once. The dies'
    // lines are all there or, where optional, all absent.
    static Parameters read(const std::string& path, DieLines dies = DieLines::optional);

    // Read a table of one band for a phase step with hold low: the reference, supply, temperature,
    // filter, pump at the lock point, PFD and divider delays, the pump's zero-charge phase, the
    // band's code and its curve, each exactly once and nothing else. The pump is flat over vctrl
    // and given at trim 01 alone, and the parts that a locked step never uses (hold, lock window,
    // header, pushing, drift, the other bands) are left idle.
    static Parameters read_band(const std::string& path);
};

constexpr int band_count = 128;

// One entry of a "name value unit  # source" table
struct TableEntry {
    std::string name;
    double value = 0;
    std::string unit;
    int line = 0;
};

// What a table's entry must carry
struct Quantity {
    enum Range { positive, not_negative, any, count, band_code };
    const char* unit;   // an SI unit takes a prefix (pF, GHz), a word such as "ratio" does not
    bool prefixed;
    double scale;       // of the bare unit, for example 0.01 for %
    Range range;
};

// Lines of a table in file order. A missing file, a line that does not parse, an entry
// without a source and a repeated name fail with the file and line.
class Table {
public:
    Table(const std::string& path, const std::string& kind);

    const std::string& path() const { return path_; }
    const std::vector<TableEntry>& entries() const { return entries_; }

    // Value in the quantity's base unit, or an error at the entry's line
    double value(const TableEntry& entry, const Quantity& quantity) const;

    // Line of a name, or an error saying that it is missing
    const TableEntry& find(const std::string& name) const;

    [[noreturn]] void fail(const TableEntry& entry, const std::string& what) const;

private:
    std::string path_;
    std::vector<TableEntry> entries_;
    std::map<std::string, std::size_t> index_;
};

}
