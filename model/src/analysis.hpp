// Linear loop analysis
#pragma once

#include "parameters.hpp"

#include <complex>
#include <limits>
#include <string>
#include <vector>

namespace model {

constexpr double window_low = 0.20;
constexpr double window_high = 0.50;
constexpr int ratio_low = 13;
constexpr int ratio_high = 26;

// Charge pump, filter, ring and divider of one lock point, with the PFD's sampling delay
class LinearLoop {
public:
    LinearLoop(double resistance, double c1, double c2, double current, double gain, int ratio, double reference);

    // Open-loop gain at an offset in Hz, with or without the delay of half a reference period
    std::complex<double> open_loop(double frequency, bool delayed = true) const;

    // Phase of the open-loop gain in degrees, unwrapped, from -180 at low offsets
    double open_loop_phase(double frequency, bool delayed = true) const;

    // Offset in Hz where the open-loop gain falls through 1
    double crossover() const;

    // 180 degrees plus the phase at the crossover
    double phase_margin(bool delayed = true) const;

    // Reference phase to output phase, N G / (1 + G)
    std::complex<double> low_pass(double frequency) const;

    // Ring phase to output phase, 1 / (1 + G)
    std::complex<double> high_pass(double frequency) const;

    // Volts of noise in series with the filter resistor to output phase in radians
    std::complex<double> resistor_to_phase(double frequency) const;

    // K_VCO I_cp / N in Hz A / V
    double loop_gain() const { return gain_ * current_ / ratio_; }

    double resistance() const { return resistance_; }
    double current() const { return current_; }
    double gain() const { return gain_; }
    int ratio() const { return ratio_; }
    double reference() const { return reference_; }

private:
    double resistance_;
    double c1_;
    double c2_;
    double current_;
    double gain_;
    int ratio_;
    double reference_;

    std::complex<double> impedance(double frequency) const;
};

// Slope of a band's curve in Hz/V. Each segment's slope belongs to its midpoint, and the
// slopes are interpolated linearly between midpoints and extended beyond the outer ones,
// which for three points is the derivative of the parabola through them.
double band_gain(const BandCurve& curve, double vctrl);

// vctrl within the window at which the band's curve reaches the frequency, or NaN
double lock_vctrl(const BandCurve& curve, double frequency);

// Where the loop locks and the loop it has there
struct LockPoint {
    int ratio = 0;
    int band = 0;
    double vctrl = 0;
    double current = 0;
    double gain = 0;
};

// Lock point of N in a band, or an error when the band does not reach N times the reference
LockPoint lock_point(const Parameters& parameters, int ratio, int band);

LinearLoop linear_loop_at(const Parameters& parameters, const LockPoint& point);

// Least and greatest of a figure over lock points, with the first point that gave each
struct Extremes {
    double least = std::numeric_limits<double>::infinity();
    double greatest = -std::numeric_limits<double>::infinity();
    LockPoint at_least;
    LockPoint at_greatest;
    int count = 0;

    void add(double value, const LockPoint& point);
};

// Every N from 13 to 26 in every band whose curve reaches N times the reference within the window
struct Sweep {
    Extremes bandwidth;
    Extremes phase_margin;
    Extremes loop_gain;
    std::vector<int> ratios_without_band;

    double loop_gain_spread() const { return loop_gain.greatest / loop_gain.least; }
};

Sweep sweep_lock_points(const Parameters& parameters);

// Sweep of one die, seed 0 for the nominal die
struct DieSweep {
    std::string name;
    int seed = 0;
    Sweep sweep;
};

// Sweeps of the nominal die and then of each die of the table
std::vector<DieSweep> sweep_dies(const Parameters& parameters);

// Dies of the least and greatest bandwidth and of the least phase margin, the first on a tie
struct WorstDies {
    const DieSweep* lowest_bandwidth = nullptr;
    const DieSweep* highest_bandwidth = nullptr;
    const DieSweep* least_margin = nullptr;
};

WorstDies worst_dies(const std::vector<DieSweep>& dies);

}
