// Narrowest clock pulse
#include "command_line.hpp"
#include "table.hpp"
#include "waveform.hpp"

#include <algorithm>

using namespace measure;

namespace {

const char* usage =
    "pulse_measure --table FILE [--table FILE ...] --column COL --period-ps P [--from S --to S] "
    "[--threshold V]";

void measure_pulses(int argc, char** argv)
{
    const Options options(argc, argv, {"column", "period-ps", "from", "to", "threshold"}, {"table"});
    if (!options.arguments().empty())
        throw UsageError("unexpected argument " + options.arguments().front());
    const double period_ps = options.number("period-ps");
    if (!(period_ps > 0.0))
        throw UsageError("--period-ps must be positive");

    // Measure every run, then keep the worst of each
    std::vector<double> highs;
    std::vector<double> lows;
    for (const std::string& path : options.all("table")) {
        const Table table = Table::read(path);
        const std::vector<double>& time = table.time();
        const std::vector<double>& clock = table.column(options.text("column"));
        const double from = options.number("from", time.front());
        const double to = options.number("to", time.back());
        const double threshold = options.number("threshold", mid_level(time, clock, from, to));
        const PulseWidths widths = pulse_widths(time, clock, threshold, from, to);
        highs.push_back(widths.min_high);
        lows.push_back(widths.min_low);
    }
    const double min_high = worst_minimum(highs);
    const double min_low = worst_minimum(lows);

    print_figure("min_high_ps", min_high);
    print_figure("min_low_ps", min_low);
    print_figure("min_pulse_pct", 100.0 * std::min(min_high, min_low) / period_ps);
}

}

int main(int argc, char** argv)
{
    return run_tool("pulse_measure", usage, [&] { measure_pulses(argc, argv); });
}
