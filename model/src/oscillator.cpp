// Ring oscillator gain
#include "oscillator.hpp"

#include <algorithm>
#include <stdexcept>

namespace model {

namespace {

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    std::size_t upper = 1;
    while (upper + 1 < x.size() && at > x[upper])
        ++upper;
    const std::size_t lower = upper - 1;
    return y[lower] + (y[upper] - y[lower]) * (at - x[lower]) / (x[upper] - x[lower]);
}

}

Oscillator::Oscillator(const std::vector<BandCurve>& bands, double ratio_at_zero, double supply)
    : bands_(bands), ratio_at_zero_(ratio_at_zero), supply_(supply)
{
    if (bands_.size() != static_cast<std::size_t>(band_count))
        throw std::runtime_error("oscillator needs " + std::to_string(band_count) + " bands");
}

// Below the first point the ring falls linearly to its measured share at 0 V. Above the last
// point the frequency is held, because nothing above the pump's window was measured and the
// header's current limit compresses the top of the range.
double Oscillator::unscaled(int band, double vctrl) const
{
    const BandCurve& curve = bands_.at(static_cast<std::size_t>(band));
    const double v = std::clamp(vctrl, 0.0, supply_);
    if (v >= curve.vctrl.back())
        return curve.frequency.back();
    if (v >= curve.vctrl.front())
        return interpolate(curve.vctrl, curve.frequency, v);
    const double centre = interpolate(curve.vctrl, curve.frequency, 0.35);
    const double at_zero = ratio_at_zero_ * centre;
    return at_zero + (curve.frequency.front() - at_zero) * v / curve.vctrl.front();
}

double Oscillator::frequency(int band, double vctrl) const
{
    return scale_ * unscaled(band, vctrl);
}

double Oscillator::gain(int band, double vctrl) const
{
    const double step = 1e-4;
    return scale_ * (unscaled(band, vctrl + step) - unscaled(band, vctrl - step)) / (2 * step);
}

}
