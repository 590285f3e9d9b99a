// Ring oscillator gain
#pragma once

#include "parameters.hpp"

#include <limits>
#include <vector>

namespace model {

// Departures from the conditions under which the band curves were measured
struct Conditions {
    double supply_change = 0;       // V from the table's supply
    double temperature_change = 0;  // K from the table's temperature
    double since_power_up = std::numeric_limits<double>::infinity();
};

// Frequency of each band against vctrl, interpolated between the measured points
class Oscillator {
public:
    Oscillator(const std::vector<BandCurve>& bands, double ratio_at_zero, double supply);

    // Frequency in Hz at a band code and vctrl, times the scale
    double frequency(int band, double vctrl) const;

    // Slope in Hz/V at a band code and vctrl, times the scale
    double gain(int band, double vctrl) const;

    double scale() const { return scale_; }
    void set_scale(double scale) { scale_ = scale; }

    // Share of each band's frequency per volt of supply and per kelvin
    void set_sensitivities(double pushing, double drift);

    // Header settling from power-up, with the frequency at power-up as a share of the settled one
    void set_header_settling(double time_constant, double share_at_power_up);

    // Factor on every band's frequency under the conditions
    double factor(const Conditions& conditions) const;

private:
    std::vector<BandCurve> bands_;
    double ratio_at_zero_;
    double supply_;
    double scale_ = 1;
    double pushing_ = 0;
    double drift_ = 0;
    double header_time_constant_ = 0;
    double share_at_power_up_ = 0;

    double unscaled(int band, double vctrl) const;
};

}
