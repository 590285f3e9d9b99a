// Closed-loop lock measurement
#include "command_line.hpp"
#include "table.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>

using namespace measure;

namespace {

const char* usage =
    "loop_measure --table FILE --ref COL --div COL (--osc COL | --phase COL) --supply-current COL --vdd V --n N "
    "[--cycles K] [--tolerance-ps T] [--settle-ps S] [--threshold V] [--flag COL] [--power-from S --power-to S] "
    "[--phase-out FILE]";

void write_phase(const std::string& path, const std::vector<PhaseSample>& samples)
{
    std::ofstream file(path);
    if (!file)
        throw std::runtime_error("cannot write " + path);
    file << "time phase_error_ps\n";
    char line[80];
    for (const PhaseSample& sample : samples) {
        if (sample.error_ps)
            std::snprintf(line, sizeof line, "%.9e %.4f\n", sample.ref_time, *sample.error_ps);
        else
            std::snprintf(line, sizeof line, "%.9e nan\n", sample.ref_time);
        file << line;
    }
    if (!file.flush())
        throw std::runtime_error("cannot write " + path);
}

// Give the times at which a phase in cycles rises through each whole number. A behavioural
// oscillator's phase is smooth between time points, so a step far longer than its edges still
// places them to well under a picosecond.
std::vector<double> cycle_starts(const std::vector<double>& time, const std::vector<double>& phase)
{
    std::vector<double> starts;
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (!(phase[i] > phase[i - 1]))
            continue;
        for (double whole = std::floor(phase[i - 1]) + 1; whole <= phase[i]; ++whole)
            starts.push_back(time[i - 1] + (whole - phase[i - 1]) / (phase[i] - phase[i - 1]) * (time[i] - time[i - 1]));
    }
    return starts;
}

void measure_loop(int argc, char** argv)
{
    const Options options(argc, argv,
                          {"table", "ref", "div", "osc", "phase", "supply-current", "vdd", "n", "cycles",
                           "tolerance-ps", "settle-ps", "threshold", "flag", "power-from", "power-to", "phase-out"});
    if (!options.arguments().empty())
        throw UsageError("unexpected argument " + options.arguments().front());
    if (options.has("osc") == options.has("phase"))
        throw UsageError("give the oscillator as exactly one of --osc and --phase");

    // Read the settings
    const double vdd = options.number("vdd");
    if (!(vdd > 0.0))
        throw UsageError("--vdd must be positive");
    const double threshold = options.number("threshold", 0.5 * vdd);
    LockSettings settings;
    settings.ratio = static_cast<int>(options.integer("n"));
    settings.cycles = static_cast<int>(options.integer("cycles", 20));
    settings.tolerance_ps = options.number("tolerance-ps", 10.0);
    settings.settle_ps = options.number("settle-ps", 1.0);

    // Read every column before measuring
    const Table table = Table::read(options.text("table"));
    const std::vector<double>& time = table.time();
    const std::vector<double>& ref = table.column(options.text("ref"));
    const std::vector<double>& div = table.column(options.text("div"));
    const std::vector<double>& current = table.column(options.text("supply-current"));
    const std::vector<double> osc_edges =
        options.has("phase") ? cycle_starts(time, table.column(options.text("phase")))
                             : edges(time, table.column(options.text("osc")), threshold, Edge::rising);

    // Judge lock over the last cycles
    const LockResult lock = judge_lock(edges(time, ref, threshold, Edge::rising),
                                       edges(time, div, threshold, Edge::rising), osc_edges, time.front(),
                                       time.back(), settings);

    // Average the supply power, by default over the lock window
    const double from = options.number("power-from", lock.window_start);
    const double to = options.number("power-to", lock.window_stop);
    const double power = average_power_mw(time, current, vdd, from, to);

    // Sample the lock window's flag where the logic does, on the reference's falling edges
    std::optional<int> flag_cycles;
    if (options.has("flag")) {
        std::vector<double> samples;
        for (double edge : edges(time, ref, threshold, Edge::falling))
            if (edge > lock.window_start && edge < lock.window_stop)
                samples.push_back(edge);
        flag_cycles = count_high_at(time, table.column(options.text("flag")), threshold, samples);
    }

    if (options.has("phase-out"))
        write_phase(options.text("phase-out"), lock.samples);

    print_figure("locked", static_cast<long>(lock.locked));
    print_figure("phase_offset_ps", lock.phase_offset_ps);
    print_figure("settling_ps", lock.settling_ps);
    print_figure("phase_error_max_ps", lock.phase_error_max_ps);
    print_figure("missed_edges", static_cast<long>(lock.missed_edges));
    print_figure("count_min", lock.count_min);
    print_figure("count_max", lock.count_max);
    print_figure("ref_count_min", lock.ref_count_min);
    print_figure("ref_count_max", lock.ref_count_max);
    print_figure("power_mw", power);
    print_figure("cycles", static_cast<long>(lock.cycles_seen));
    if (flag_cycles)
        print_figure("flag_cycles", static_cast<long>(*flag_cycles));
}

}

int main(int argc, char** argv)
{
    return run_tool("loop_measure", usage, [&] { measure_loop(argc, argv); });
}
