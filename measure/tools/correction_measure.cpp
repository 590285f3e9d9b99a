// Correction of a loop started near lock
#include "command_line.hpp"
#include "table.hpp"
#include "waveform.hpp"

using namespace measure;

namespace {

const char* usage =
    "correction_measure --table FILE --ref COL --div COL --osc COL --control COL --supply-current COL "
    "--vdd V --n N [--cycles K] [--threshold V] [--against FILE]";

void measure_correction(int argc, char** argv)
{
    const Options options(argc, argv,
                          {"table", "ref", "div", "osc", "control", "supply-current", "vdd", "n", "cycles",
                           "threshold", "against"});
    if (!options.arguments().empty())
        throw UsageError("unexpected argument " + options.arguments().front());

    // Read the settings
    const double vdd = options.number("vdd");
    if (!(vdd > 0.0))
        throw UsageError("--vdd must be positive");
    const double threshold = options.number("threshold", 0.5 * vdd);
    const int ratio = static_cast<int>(options.integer("n"));
    const int cycles = static_cast<int>(options.integer("cycles", 10));

    // Judge the first cycles of a table
    const auto judge = [&](const Table& table) {
        const std::vector<double>& time = table.time();
        return judge_correction(edges(time, table.column(options.text("ref")), threshold, Edge::rising),
                                edges(time, table.column(options.text("div")), threshold, Edge::rising),
                                edges(time, table.column(options.text("osc")), threshold, Edge::rising), time,
                                table.column(options.text("control")), cycles, ratio);
    };

    // Judge the run, and net of its twin from the other side of lock where one is given
    const Table table = Table::read(options.text("table"));
    const std::vector<double>& current = table.column(options.text("supply-current"));
    CorrectionResult result = judge(table);
    if (options.has("against"))
        result = judge_against(result, judge(Table::read(options.text("against"))));
    const double power = average_power_mw(table.time(), current, vdd, result.window_start, result.window_stop);

    print_figure("corrects", static_cast<long>(result.corrects));
    print_figure("error_first_ps", result.error_first_ps);
    print_figure("error_last_ps", result.error_last_ps);
    print_figure("control_change_mv", 1e3 * result.control_change);
    print_figure("pulse_change_mv", 1e3 * result.pulse_change);
    if (result.common_change) {
        print_figure("common_change_mv", 1e3 * *result.common_change);
        print_figure("net_change_mv", 1e3 * *result.net_change());
    }
    print_figure("count_min", result.count_min);
    print_figure("count_max", result.count_max);
    print_figure("missed_edges", static_cast<long>(result.missed_edges));
    print_figure("power_mw", power);
    print_figure("cycles", static_cast<long>(result.cycles));
}

}

int main(int argc, char** argv)
{
    return run_tool("correction_measure", usage, [&] { measure_correction(argc, argv); });
}
