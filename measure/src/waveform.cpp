// Clock and loop measurements
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <sstream>
#include <stdexcept>
#include <string>

namespace measure {

namespace {

std::string seconds(double time)
{
    std::ostringstream text;
    text << std::setprecision(6) << time << " s";
    return text.str();
}

void check_signal(const std::vector<double>& time, const std::vector<double>& value)
{
    if (time.empty())
        throw std::runtime_error("empty signal");
    if (time.size() != value.size())
        throw std::runtime_error("signal has " + std::to_string(value.size()) + " values for " +
                                 std::to_string(time.size()) + " time points");
}

void check_window(const std::vector<double>& time, double from, double to)
{
    if (!(from < to))
        throw std::runtime_error("window from " + seconds(from) + " to " + seconds(to) + " is empty");
    if (from < time.front() || to > time.back())
        throw std::runtime_error("window from " + seconds(from) + " to " + seconds(to) +
                                 " runs outside the table (" + seconds(time.front()) + " to " +
                                 seconds(time.back()) + ")");
}

}

std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& value,
                                double threshold)
{
    check_signal(time, value);

    // A sample exactly at the threshold counts as high, so edges always alternate
    std::vector<Crossing> result;
    bool high = value.front() >= threshold;
    for (std::size_t i = 1; i < value.size(); ++i) {
        const bool now_high = value[i] >= threshold;
        if (now_high == high)
            continue;
        const double fraction = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
        result.push_back({time[i - 1] + fraction * (time[i] - time[i - 1]),
                          now_high ? Edge::rising : Edge::falling});
        high = now_high;
    }
    return result;
}

std::vector<double> edges(const std::vector<double>& time, const std::vector<double>& value,
                          double threshold, Edge edge)
{
    std::vector<double> result;
    for (const Crossing& crossing : crossings(time, value, threshold))
        if (crossing.edge == edge)
            result.push_back(crossing.time);
    return result;
}

double median_period(const std::vector<double>& edges)
{
    if (edges.size() < 2)
        throw std::runtime_error("fewer than two edges, no period");
    std::vector<double> periods;
    for (std::size_t i = 1; i < edges.size(); ++i)
        periods.push_back(edges[i] - edges[i - 1]);
    std::sort(periods.begin(), periods.end());
    const std::size_t middle = periods.size() / 2;
    if (periods.size() % 2 == 1)
        return periods[middle];
    return 0.5 * (periods[middle - 1] + periods[middle]);
}

std::vector<PhaseSample> phase_errors(const std::vector<double>& ref_edges,
                                      const std::vector<double>& div_edges, double start, double stop)
{
    if (ref_edges.size() < 2)
        throw std::runtime_error("fewer than two reference rising edges");
    const double half = 0.5 * median_period(ref_edges);

    std::vector<PhaseSample> samples;
    for (std::size_t i = 0; i < ref_edges.size(); ++i) {
        const double ref = ref_edges[i];

        // Skip an edge near the table ends, where a missing div edge may lie outside the table
        if (ref - half < start || ref + half > stop)
            continue;

        // Pick the nearest div edge on either side
        PhaseSample sample{i, ref, std::nullopt};
        const auto after = std::lower_bound(div_edges.begin(), div_edges.end(), ref);
        double nearest = half;
        if (after != div_edges.end() && *after - ref < nearest) {
            nearest = *after - ref;
            sample.error_ps = (*after - ref) * 1e12;
        }
        if (after != div_edges.begin() && ref - *(after - 1) < nearest)
            sample.error_ps = (*(after - 1) - ref) * 1e12;
        samples.push_back(sample);
    }
    return samples;
}

std::vector<int> counts_between(const std::vector<double>& marks, const std::vector<double>& osc_edges)
{
    std::vector<int> counts;
    for (std::size_t i = 1; i < marks.size(); ++i) {
        const auto first = std::lower_bound(osc_edges.begin(), osc_edges.end(), marks[i - 1]);
        const auto last = std::lower_bound(osc_edges.begin(), osc_edges.end(), marks[i]);
        counts.push_back(static_cast<int>(last - first));
    }
    return counts;
}

LockResult judge_lock(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                      const std::vector<double>& osc_edges, double start, double stop,
                      const LockSettings& settings)
{
    if (settings.cycles < 2)
        throw std::runtime_error("lock window needs at least two cycles");
    if (settings.ratio < 1)
        throw std::runtime_error("division ratio must be positive");
    if (!(settings.tolerance_ps >= 0.0))
        throw std::runtime_error("phase tolerance must not be negative");
    if (!(settings.settle_ps >= 0.0))
        throw std::runtime_error("settling tolerance must not be negative");

    LockResult result;
    result.samples = phase_errors(ref_edges, div_edges, start, stop);
    result.cycles_seen = static_cast<int>(result.samples.size());

    // Take the last K judged reference edges and the edge before them
    const std::size_t cycles = static_cast<std::size_t>(settings.cycles);
    if (result.samples.size() < cycles || result.samples[result.samples.size() - cycles].ref_index == 0)
        throw std::runtime_error("table holds " + std::to_string(result.samples.size()) +
                                 " judged reference cycles, " + std::to_string(settings.cycles) +
                                 " needed after a first reference edge");
    const std::size_t first = result.samples[result.samples.size() - cycles].ref_index;
    const std::size_t last = result.samples.back().ref_index;
    result.window_start = ref_edges[first - 1];
    result.window_stop = ref_edges[last];

    // Collect phase errors over the window, and their means over its two halves
    bool within = true;
    const std::size_t window_first = result.samples.size() - cycles;
    const std::size_t half_cycles = cycles / 2;
    double half_sum[2] = {0.0, 0.0};
    int half_found[2] = {0, 0};
    for (std::size_t i = window_first; i < result.samples.size(); ++i) {
        const std::optional<double>& error = result.samples[i].error_ps;
        if (!error) {
            ++result.missed_edges;
            continue;
        }
        if (!result.phase_error_max_ps || std::fabs(*error) > *result.phase_error_max_ps)
            result.phase_error_max_ps = std::fabs(*error);
        if (std::fabs(*error) > settings.tolerance_ps)
            within = false;

        // An odd window leaves its middle cycle out of both halves
        if (i < window_first + half_cycles) {
            half_sum[0] += *error;
            ++half_found[0];
        } else if (i >= result.samples.size() - half_cycles) {
            half_sum[1] += *error;
            ++half_found[1];
        }
    }
    if (half_found[1] > 0)
        result.phase_offset_ps = half_sum[1] / half_found[1];
    if (half_found[0] > 0 && half_found[1] > 0)
        result.settling_ps = std::fabs(*result.phase_offset_ps - half_sum[0] / half_found[0]);

    // Count division ratios from div edges inside the window, widened by half a period
    const double half = 0.5 * median_period(ref_edges);
    std::vector<double> div_marks;
    for (double edge : div_edges)
        if (edge >= result.window_start - half && edge <= result.window_stop + half)
            div_marks.push_back(edge);
    const std::vector<int> ratios = counts_between(div_marks, osc_edges);
    if (!ratios.empty()) {
        result.count_min = *std::min_element(ratios.begin(), ratios.end());
        result.count_max = *std::max_element(ratios.begin(), ratios.end());
    }

    // Count oscillator edges in each reference cycle of the window
    const std::vector<double> ref_marks(ref_edges.begin() + static_cast<long>(first - 1),
                                        ref_edges.begin() + static_cast<long>(last + 1));
    const std::vector<int> ref_counts = counts_between(ref_marks, osc_edges);
    result.ref_count_min = *std::min_element(ref_counts.begin(), ref_counts.end());
    result.ref_count_max = *std::max_element(ref_counts.begin(), ref_counts.end());

    result.locked = within && result.missed_edges == 0 && result.count_min &&
                    *result.count_min == settings.ratio && *result.count_max == settings.ratio &&
                    result.settling_ps && *result.settling_ps <= settings.settle_ps;
    return result;
}

namespace {

// Tell whether every ratio is exact, no edge is missed and the error shrinks over the run
bool settles(const CorrectionResult& result)
{
    const bool counted = result.count_min && *result.count_min == result.ratio && *result.count_max == result.ratio;
    const bool shrinks = result.error_first_ps && result.error_last_ps &&
                         std::fabs(*result.error_last_ps) < std::fabs(*result.error_first_ps);
    return result.missed_edges == 0 && counted && shrinks;
}

// Tell whether a change of the control has the sign of the first error (a late div raises it)
bool follows(const CorrectionResult& result, double change)
{
    return result.error_first_ps && *result.error_first_ps != 0.0 && change != 0.0 &&
           (change > 0.0) == (*result.error_first_ps > 0.0);
}

}

CorrectionResult judge_correction(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                                  const std::vector<double>& osc_edges, const std::vector<double>& time,
                                  const std::vector<double>& control, int cycles, int ratio)
{
    if (cycles < 2)
        throw std::runtime_error("correction needs at least two cycles");
    if (ratio < 1)
        throw std::runtime_error("division ratio must be positive");
    check_signal(time, control);

    // Take the first K judged reference edges
    const std::vector<PhaseSample> samples = phase_errors(ref_edges, div_edges, time.front(), time.back());
    const std::size_t count = static_cast<std::size_t>(cycles);
    if (samples.size() < count)
        throw std::runtime_error("table holds " + std::to_string(samples.size()) + " judged reference cycles, " +
                                 std::to_string(cycles) + " needed");
    CorrectionResult result;
    result.cycles = cycles;
    result.window_start = samples.front().ref_time;
    result.window_stop = samples[count - 1].ref_time;
    for (std::size_t i = 0; i < count; ++i)
        if (!samples[i].error_ps)
            ++result.missed_edges;
    result.error_first_ps = samples.front().error_ps;
    result.error_last_ps = samples[count - 1].error_ps;

    // Count division ratios from div edges inside the window, widened by half a period
    const double half = 0.5 * median_period(ref_edges);
    std::vector<double> div_marks;
    for (double edge : div_edges)
        if (edge >= result.window_start - half && edge <= result.window_stop + half)
            div_marks.push_back(edge);
    const std::vector<int> ratios = counts_between(div_marks, osc_edges);
    if (!ratios.empty()) {
        result.count_min = *std::min_element(ratios.begin(), ratios.end());
        result.count_max = *std::max_element(ratios.begin(), ratios.end());
    }

    // Compare the control just before the first judged correction with the control just before the
    // second, each taken at the earlier of the pair's two edges, where the PFD has not yet acted
    const auto earlier = [](const PhaseSample& sample) {
        return sample.error_ps ? std::min(sample.ref_time, sample.ref_time + *sample.error_ps * 1e-12) : sample.ref_time;
    };
    result.control_change = value_at(time, control, earlier(samples[1])) - value_at(time, control, earlier(samples[0]));

    // Read the first correction across its pulse alone, between an eighth of a period before the
    // pair's earlier edge and an eighth to a quarter of a period after its later edge. Judged edges
    // lie half a period inside the table, and time_average fails on a window outside it.
    const auto later = [](const PhaseSample& sample) {
        return sample.error_ps ? std::max(sample.ref_time, sample.ref_time + *sample.error_ps * 1e-12) : sample.ref_time;
    };
    const double eighth = 0.25 * half;
    const double start = earlier(samples[0]);
    const double stop = later(samples[0]);
    result.pulse_change = time_average(time, control, stop + eighth, stop + 2 * eighth) -
                          time_average(time, control, start - eighth, start);

    result.ratio = ratio;
    result.corrects = settles(result) && follows(result, result.pulse_change);
    return result;
}

CorrectionResult judge_against(const CorrectionResult& run, const CorrectionResult& twin)
{
    if (!run.error_first_ps || !twin.error_first_ps || *run.error_first_ps == 0.0 || *twin.error_first_ps == 0.0 ||
        (*run.error_first_ps > 0.0) == (*twin.error_first_ps > 0.0))
        throw std::runtime_error("the twin run must start from the other side of lock");
    if (run.cycles != twin.cycles || run.ratio != twin.ratio)
        throw std::runtime_error("the twin run was judged over other cycles or another ratio");

    CorrectionResult result = run;
    result.common_change = 0.5 * (run.pulse_change + twin.pulse_change);
    result.corrects = settles(result) && follows(result, *result.net_change());
    return result;
}

double time_average(const std::vector<double>& time, const std::vector<double>& value, double from,
                    double to)
{
    check_signal(time, value);
    check_window(time, from, to);

    // Integrate by trapezoids, cutting the end segments at the window
    double area = 0.0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double begin = std::max(time[i - 1], from);
        const double end = std::min(time[i], to);
        if (!(end > begin))
            continue;
        const double slope = (value[i] - value[i - 1]) / (time[i] - time[i - 1]);
        const double value_begin = value[i - 1] + slope * (begin - time[i - 1]);
        const double value_end = value[i - 1] + slope * (end - time[i - 1]);
        area += 0.5 * (value_begin + value_end) * (end - begin);
    }
    return area / (to - from);
}

double average_power_mw(const std::vector<double>& time, const std::vector<double>& supply_current,
                        double vdd, double from, double to)
{
    // Note that ngspice gives a negative current for a source that delivers power
    return -vdd * time_average(time, supply_current, from, to) * 1e3;
}

PulseWidths pulse_widths(const std::vector<double>& time, const std::vector<double>& value,
                         double threshold, double from, double to)
{
    check_signal(time, value);
    check_window(time, from, to);

    // Measure each pulse between successive crossings inside the window
    std::vector<Crossing> inside;
    for (const Crossing& crossing : crossings(time, value, threshold))
        if (crossing.time >= from && crossing.time <= to)
            inside.push_back(crossing);

    PulseWidths widths{0.0, 0.0, 0, 0};
    for (std::size_t i = 1; i < inside.size(); ++i) {
        const double width = (inside[i].time - inside[i - 1].time) * 1e12;
        if (inside[i - 1].edge == Edge::rising) {
            widths.min_high = widths.high_pulses == 0 ? width : std::min(widths.min_high, width);
            ++widths.high_pulses;
        } else {
            widths.min_low = widths.low_pulses == 0 ? width : std::min(widths.min_low, width);
            ++widths.low_pulses;
        }
    }
    if (widths.high_pulses == 0 || widths.low_pulses == 0)
        throw std::runtime_error("no complete " + std::string(widths.high_pulses == 0 ? "high" : "low") +
                                 " pulse between " + seconds(from) + " and " + seconds(to));
    return widths;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    check_signal(time, value);
    if (at < time.front() || at > time.back())
        throw std::runtime_error("sample at " + seconds(at) + " lies outside the table (" +
                                 seconds(time.front()) + " to " + seconds(time.back()) + ")");
    const auto after = std::upper_bound(time.begin(), time.end(), at);
    const std::size_t i = after == time.end() ? time.size() - 1 : static_cast<std::size_t>(after - time.begin());
    if (i > 0 && time[i] > at) {
        const double share = (at - time[i - 1]) / (time[i] - time[i - 1]);
        return value[i - 1] + share * (value[i] - value[i - 1]);
    }
    return value[i];
}

int count_high_at(const std::vector<double>& time, const std::vector<double>& value, double threshold,
                  const std::vector<double>& sample_times)
{
    int high = 0;
    for (double at : sample_times)
        if (value_at(time, value, at) > threshold)
            ++high;
    return high;
}

double worst_minimum(const std::vector<double>& values)
{
    if (values.empty())
        throw std::runtime_error("no values to pick the worst from");
    return *std::min_element(values.begin(), values.end());
}

double mid_level(const std::vector<double>& time, const std::vector<double>& value, double from,
                 double to)
{
    check_signal(time, value);
    check_window(time, from, to);

    double low = 0.0;
    double high = 0.0;
    bool any = false;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < from || time[i] > to)
            continue;
        low = any ? std::min(low, value[i]) : value[i];
        high = any ? std::max(high, value[i]) : value[i];
        any = true;
    }
    if (!any)
        throw std::runtime_error("no sample between " + seconds(from) + " and " + seconds(to));
    return 0.5 * (low + high);
}

double mean_frequency_ghz(const std::vector<double>& time, const std::vector<double>& value,
                          double threshold, double from, double to)
{
    check_signal(time, value);
    check_window(time, from, to);

    std::vector<double> inside;
    for (double edge : edges(time, value, threshold, Edge::rising))
        if (edge >= from && edge <= to)
            inside.push_back(edge);
    if (inside.size() < 2)
        throw std::runtime_error("fewer than two rising edges between " + seconds(from) + " and " +
                                 seconds(to));
    return (inside.size() - 1) / (inside.back() - inside.front()) * 1e-9;
}

}
