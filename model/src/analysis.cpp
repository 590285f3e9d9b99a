// Linear loop analysis
#include "analysis.hpp"

#include <cmath>
#include <stdexcept>

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;

// Frequency of a band at vctrl, linear between points and extended from the end segments
double band_frequency(const BandCurve& curve, double vctrl)
{
    std::size_t upper = 1;
    while (upper + 1 < curve.vctrl.size() && vctrl > curve.vctrl[upper])
        ++upper;
    const std::size_t lower = upper - 1;
    return curve.frequency[lower] + (curve.frequency[upper] - curve.frequency[lower]) * (vctrl - curve.vctrl[lower]) /
                                        (curve.vctrl[upper] - curve.vctrl[lower]);
}

}

LinearLoop::LinearLoop(double resistance, double c1, double c2, double current, double gain, int ratio, double reference)
    : resistance_(resistance), c1_(c1), c2_(c2), current_(current), gain_(gain), ratio_(ratio), reference_(reference)
{
    if (!(resistance > 0 && c1 > 0 && c2 >= 0 && current > 0 && gain > 0 && ratio > 0 && reference > 0))
        throw std::runtime_error("linear loop needs positive R, C1, current, gain, N and reference, and C2 of 0 or more");
}

std::complex<double> LinearLoop::impedance(double frequency) const
{
    const std::complex<double> s(0, 2 * pi * frequency);
    const double series = c1_ * c2_ / (c1_ + c2_);
    return (1.0 + s * resistance_ * c1_) / (s * (c1_ + c2_) * (1.0 + s * resistance_ * series));
}

std::complex<double> LinearLoop::open_loop(double frequency, bool delayed) const
{
    const std::complex<double> s(0, 2 * pi * frequency);
    std::complex<double> gain = current_ * gain_ * impedance(frequency) / (static_cast<double>(ratio_) * s);
    if (delayed)
        gain *= std::exp(-s / (2 * reference_));
    return gain;
}

double LinearLoop::open_loop_phase(double frequency, bool delayed) const
{
    const double omega = 2 * pi * frequency;
    const double series = c1_ * c2_ / (c1_ + c2_);
    double phase = -pi + std::atan(omega * resistance_ * c1_) - std::atan(omega * resistance_ * series);
    if (delayed)
        phase -= omega / (2 * reference_);
    return phase * 180 / pi;
}

double LinearLoop::crossover() const
{
    // Bisect in log frequency, since the gain falls monotonically
    double low = 1e3;
    double high = 1e12;
    if (!(std::abs(open_loop(low)) > 1 && std::abs(open_loop(high)) < 1))
        throw std::runtime_error("open-loop gain does not cross 1 between 1 kHz and 1 THz");
    for (int i = 0; i < 200; ++i) {
        const double middle = std::sqrt(low * high);
        if (std::abs(open_loop(middle)) > 1)
            low = middle;
        else
            high = middle;
    }
    return std::sqrt(low * high);
}

double LinearLoop::phase_margin(bool delayed) const
{
    return 180 + open_loop_phase(crossover(), delayed);
}

std::complex<double> LinearLoop::low_pass(double frequency) const
{
    const std::complex<double> gain = open_loop(frequency);
    return static_cast<double>(ratio_) * gain / (1.0 + gain);
}

std::complex<double> LinearLoop::high_pass(double frequency) const
{
    return 1.0 / (1.0 + open_loop(frequency));
}

// The resistor's noise reaches vctrl through C2 as C1 / (C1 + C2) / (1 + s R C1 C2 / (C1 + C2)),
// and the ring turns vctrl into phase at 2 pi K / s, inside the loop's 1 / (1 + G).
std::complex<double> LinearLoop::resistor_to_phase(double frequency) const
{
    const std::complex<double> s(0, 2 * pi * frequency);
    const double series = c1_ * c2_ / (c1_ + c2_);
    const std::complex<double> to_vctrl = c1_ / (c1_ + c2_) / (1.0 + s * resistance_ * series);
    return 2 * pi * gain_ / s * to_vctrl * high_pass(frequency);
}

double band_gain(const BandCurve& curve, double vctrl)
{
    const std::size_t points = curve.vctrl.size();
    if (points < 2)
        throw std::runtime_error("band curve needs two or more points for its gain");
    auto slope = [&](std::size_t i) {
        return (curve.frequency[i + 1] - curve.frequency[i]) / (curve.vctrl[i + 1] - curve.vctrl[i]);
    };
    auto middle = [&](std::size_t i) { return (curve.vctrl[i] + curve.vctrl[i + 1]) / 2; };
    if (points == 2)
        return slope(0);

    std::size_t upper = 1;
    while (upper + 2 < points && vctrl > middle(upper))
        ++upper;
    const std::size_t lower = upper - 1;
    return slope(lower) + (slope(upper) - slope(lower)) * (vctrl - middle(lower)) / (middle(upper) - middle(lower));
}

double lock_vctrl(const BandCurve& curve, double frequency)
{
    double low = window_low;
    double high = window_high;
    if (band_frequency(curve, low) > frequency || band_frequency(curve, high) < frequency)
        return std::nan("");
    for (int i = 0; i < 100; ++i) {
        const double middle = (low + high) / 2;
        if (band_frequency(curve, middle) < frequency)
            low = middle;
        else
            high = middle;
    }
    return (low + high) / 2;
}

LockPoint lock_point(const Parameters& parameters, int ratio, int band)
{
    if (band < 0 || band >= static_cast<int>(parameters.bands.size()))
        throw std::runtime_error("band " + std::to_string(band) + " is not a band code");
    const BandCurve& curve = parameters.bands[band];
    const double target = ratio * parameters.reference_frequency;

    LockPoint point;
    point.ratio = ratio;
    point.band = band;
    point.vctrl = lock_vctrl(curve, target);
    if (std::isnan(point.vctrl))
        throw std::runtime_error("band " + std::to_string(band) + " does not reach " + std::to_string(target / 1e9) +
                                 " GHz within 0.20 to 0.50 V");
    const PumpCurrents& pump = parameters.pump;
    point.current = (pump.up_at(nominal_trim, point.vctrl) + pump.down_at(nominal_trim, point.vctrl)) / 2;
    point.gain = band_gain(curve, point.vctrl);
    if (!(point.gain > 0))
        throw std::runtime_error("band " + std::to_string(band) + " has a gain of zero or less at " +
                                 std::to_string(point.vctrl) + " V");
    return point;
}

LinearLoop linear_loop_at(const Parameters& parameters, const LockPoint& point)
{
    return LinearLoop(parameters.filter_resistance, parameters.filter_c1, parameters.filter_c2, point.current,
                      point.gain, point.ratio, parameters.reference_frequency);
}

void Extremes::add(double value, const LockPoint& point)
{
    if (value < least) {
        least = value;
        at_least = point;
    }
    if (value > greatest) {
        greatest = value;
        at_greatest = point;
    }
    ++count;
}

Sweep sweep_lock_points(const Parameters& parameters)
{
    Sweep sweep;
    for (int ratio = ratio_low; ratio <= ratio_high; ++ratio) {
        const int before = sweep.bandwidth.count;
        for (int band = 0; band < static_cast<int>(parameters.bands.size()); ++band) {
            if (std::isnan(lock_vctrl(parameters.bands[band], ratio * parameters.reference_frequency)))
                continue;
            const LockPoint point = lock_point(parameters, ratio, band);
            const LinearLoop loop = linear_loop_at(parameters, point);
            sweep.bandwidth.add(loop.crossover(), point);
            sweep.phase_margin.add(loop.phase_margin(), point);
            sweep.loop_gain.add(loop.loop_gain(), point);
        }
        if (sweep.bandwidth.count == before)
            sweep.ratios_without_band.push_back(ratio);
    }
    if (sweep.bandwidth.count == 0)
        throw std::runtime_error("no band reaches any N from 13 to 26 within 0.20 to 0.50 V");
    return sweep;
}

std::vector<DieSweep> sweep_dies(const Parameters& parameters)
{
    std::vector<DieSweep> dies = {{"nominal", 0, sweep_lock_points(parameters)}};
    for (const Die& die : parameters.dies)
        dies.push_back({die.name, die.seed, sweep_lock_points(parameters.with_die(die))});
    return dies;
}

WorstDies worst_dies(const std::vector<DieSweep>& dies)
{
    if (dies.empty())
        throw std::runtime_error("no die to take the worst of");
    WorstDies worst{&dies.front(), &dies.front(), &dies.front()};
    for (const DieSweep& die : dies) {
        if (die.sweep.bandwidth.least < worst.lowest_bandwidth->sweep.bandwidth.least)
            worst.lowest_bandwidth = &die;
        if (die.sweep.bandwidth.greatest > worst.highest_bandwidth->sweep.bandwidth.greatest)
            worst.highest_bandwidth = &die;
        if (die.sweep.phase_margin.least < worst.least_margin->sweep.phase_margin.least)
            worst.least_margin = &die;
    }
    return worst;
}

}
