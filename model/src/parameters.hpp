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

struct Parameters {
    double reference_frequency = 0;
    double supply = 0;
    double filter_resistance = 0;
    double filter_c1 = 0;
    double filter_c2 = 0;
    double pump_up_current = 0;
    double pump_down_current = 0;
    double pfd_reset_delay = 0;
    double divider_delay = 0;
    double vmid = 0;
    double hold_time_constant = 0;
    double lock_window_narrow = 0;
    double lock_window_wide = 0;
    double vco_ratio_at_zero = 0;
    std::vector<BandCurve> bands;

    // Read a table of "name value unit  # source" lines, every name exactly once
    static Parameters read(const std::string& path);
};

constexpr int band_count = 128;

}
