// Clock and loop measurements
#pragma once

#include <cstddef>
#include <optional>
#include <vector>

namespace measure {

enum class Edge { rising, falling };

struct Crossing {
    double time;
    Edge edge;
};

// Every crossing of the threshold, in time order, rising and falling alternate
std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& value,
                                double threshold);

std::vector<double> edges(const std::vector<double>& time, const std::vector<double>& value,
                          double threshold, Edge edge);

double median_period(const std::vector<double>& edges);

struct PhaseSample {
    std::size_t ref_index;
    double ref_time;
    std::optional<double> error_ps;
};

// One sample for each reference edge whose half-period window lies inside [start, stop]
std::vector<PhaseSample> phase_errors(const std::vector<double>& ref_edges,
                                      const std::vector<double>& div_edges, double start,
                                      double stop);

// Oscillator edges in each interval [marks[i], marks[i+1])
std::vector<int> counts_between(const std::vector<double>& marks, const std::vector<double>& osc_edges);

struct LockSettings {
    int cycles = 20;
    double tolerance_ps = 10.0;
    double settle_ps = 1.0;
    int ratio = 0;
};

struct LockResult {
    bool locked = false;
    std::optional<double> phase_offset_ps;
    std::optional<double> settling_ps;
    std::optional<double> phase_error_max_ps;
    int missed_edges = 0;
    std::optional<int> count_min;
    std::optional<int> count_max;
    std::optional<int> ref_count_min;
    std::optional<int> ref_count_max;
    int cycles_seen = 0;
    double window_start = 0.0;
    double window_stop = 0.0;
    std::vector<PhaseSample> samples;
};

// Locked when, over the last K reference cycles, every error is within the tolerance, no edge is
// missed, every ratio is exact, and the mean errors of the first and last halves agree within
// settle_ps. The offset is the mean of the last half.
LockResult judge_lock(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                      const std::vector<double>& osc_edges, double start, double stop,
                      const LockSettings& settings);

struct CorrectionResult {
    int cycles = 0;
    int missed_edges = 0;
    std::optional<int> count_min;
    std::optional<int> count_max;
    std::optional<double> error_first_ps;
    std::optional<double> error_last_ps;
    double control_change = 0.0;
    double pulse_change = 0.0;
    std::optional<double> common_change;
    int ratio = 0;
    bool corrects = false;
    double window_start = 0.0;
    double window_stop = 0.0;

    // Pulse change net of the common part, once judged against a twin
    std::optional<double> net_change() const
    {
        if (!common_change)
            return std::nullopt;
        return pulse_change - *common_change;
    }
};

// Judge a run started near lock over its first K judged reference cycles. It corrects when every
// division ratio is exact, no edge is missed, the phase error shrinks from the first cycle to the
// last, and the first correction moves the control with the sign of the first error (a late div
// raises the control). That sign is read across the first pulse alone: the pulse change is the
// control's mean over an eighth of a reference period that starts an eighth of a period after the
// later edge of the first judged pair, where the PFD and pump have turned off, less its mean over the
// eighth of a period that ends at the pair's earlier edge, where they have not yet acted. A control
// that still drifts from the run's start moves it by a quarter period's drift alone. The control
// change, its value at the earlier edge of the second judged pair less its value at the earlier edge
// of the first, is the step over the whole first cycle, and is given beside it.
CorrectionResult judge_correction(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                                  const std::vector<double>& osc_edges, const std::vector<double>& time,
                                  const std::vector<double>& control, int cycles, int ratio);

// Judge a run against its twin from the other side of lock, started from the same preset with a
// first error of the other sign. What the control does on its own, the pump's switching kick and the
// drift from the run's start, is the same in both, so their mean pulse change is the common part and
// the run corrects only when its pulse change net of it follows its first error.
CorrectionResult judge_against(const CorrectionResult& run, const CorrectionResult& twin);

double time_average(const std::vector<double>& time, const std::vector<double>& value, double from,
                    double to);

double average_power_mw(const std::vector<double>& time, const std::vector<double>& supply_current,
                        double vdd, double from, double to);

struct PulseWidths {
    double min_high;
    double min_low;
    int high_pulses;
    int low_pulses;
};

// Only pulses that start and end inside [from, to] count
PulseWidths pulse_widths(const std::vector<double>& time, const std::vector<double>& value,
                         double threshold, double from, double to);

// The signal interpolated at a time inside the table
double value_at(const std::vector<double>& time, const std::vector<double>& value, double at);

// Number of the given times at which the signal, interpolated, lies above the threshold
int count_high_at(const std::vector<double>& time, const std::vector<double>& value, double threshold,
                  const std::vector<double>& sample_times);

double worst_minimum(const std::vector<double>& values);

// Halfway between the lowest and highest sample inside [from, to]
double mid_level(const std::vector<double>& time, const std::vector<double>& value, double from,
                 double to);

double mean_frequency_ghz(const std::vector<double>& time, const std::vector<double>& value,
                          double threshold, double from, double to);

}
