// Mean clock frequency
#include "command_line.hpp"
#include "table.hpp"
#include "waveform.hpp"

using namespace measure;

namespace {

const char* usage = "freq_measure --table FILE --column COL [--from S --to S] [--threshold V]";

void measure_frequency(int argc, char** argv)
{
    const Options options(argc, argv, {"table", "column", "from", "to", "threshold"});
    if (!options.arguments().empty())
        throw UsageError("unexpected argument " + options.arguments().front());

    const Table table = Table::read(options.text("table"));
    const std::vector<double>& time = table.time();
    const std::vector<double>& clock = table.column(options.text("column"));
    const double from = options.number("from", time.front());
    const double to = options.number("to", time.back());
    const double threshold = options.number("threshold", mid_level(time, clock, from, to));

    print_figure("f_ghz", mean_frequency_ghz(time, clock, threshold, from, to));

    // Report the first rising edge in the window, where a bench aligns a source to it
    for (double edge : edges(time, clock, threshold, Edge::rising)) {
        if (edge >= from && edge <= to) {
            print_figure("first_rise_s", edge);
            break;
        }
    }
}

}

int main(int argc, char** argv)
{
    return run_tool("freq_measure", usage, [&] { measure_frequency(argc, argv); });
}
