// Ring oscillator gain
#pragma once

#include "parameters.hpp"

#include <vector>

namespace model {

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

private:
    std::vector<BandCurve> bands_;
    double ratio_at_zero_;
    double supply_;
    double scale_ = 1;

    double unscaled(int band, double vctrl) const;
};

}
