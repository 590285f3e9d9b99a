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
    int ratio = 0;
};

struct LockResult {
    bool locked = false;
    std::optional<double> phase_offset_ps;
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

LockResult judge_lock(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                      const std::vector<double>& osc_edges, double start, double stop,
                      const LockSettings& settings);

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

double worst_minimum(const std::vector<double>& values);

// Halfway between the lowest and highest sample inside [from, to]
double mid_level(const std::vector<double>& time, const std::vector<double>& value, double from,
                 double to);

double mean_frequency_ghz(const std::vector<double>& time, const std::vector<double>& value,
                          double threshold, double from, double to);

}
