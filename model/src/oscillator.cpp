// Ring oscillator gain
#include "oscillator.hpp"

#include <algorithm>
#include <cmath>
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

void Oscillator::set_sensitivities(double pushing, double drift)
{
    pushing_ = pushing;
    drift_ = drift;
}

void Oscillator::set_header_settling(double time_constant, double share_at_power_up)
{
    if (!(time_constant >= 0) || !(share_at_power_up >= 0 && share_at_power_up <= 1))
        throw std::runtime_error("header settling needs a time constant of zero or more and a share of 0 to 1");
    header_time_constant_ = time_constant;
    share_at_power_up_ = share_at_power_up;
}

// The supply and the temperature move every band by the same share, measured at the band
// that holds 6.5 GHz. Before power-up the ring is stopped.
double Oscillator::factor(const Conditions& conditions) const
{
    if (conditions.since_power_up < 0)
        return 0;
    double value = 1 + pushing_ * conditions.supply_change + drift_ * conditions.temperature_change;
    if (header_time_constant_ > 0 && std::isfinite(conditions.since_power_up))
        value *= 1 - (1 - share_at_power_up_) * std::exp(-conditions.since_power_up / header_time_constant_);
    return std::max(value, 0.0);
}

}
