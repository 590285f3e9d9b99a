// Netlist mismatch writer
#include "command_line.hpp"
#include "mismatch.hpp"

#include <fstream>
#include <sstream>
#include <stdexcept>

using namespace measure;

namespace {

const char* usage = "mismatch INPUT OUTPUT";

void write_mismatch(int argc, char** argv)
{
    const Options options(argc, argv, {});
    if (options.arguments().size() != 2)
        throw UsageError("needs an input and an output netlist");
    const std::string& input = options.arguments()[0];
    const std::string& output = options.arguments()[1];

    std::ifstream source(input);
    if (!source)
        throw std::runtime_error("cannot open netlist " + input);
    std::ostringstream text;
    text << source.rdbuf();
    if (source.bad())
        throw std::runtime_error("cannot read netlist " + input);
    if (text.str().find_first_not_of(" \t\r\n") == std::string::npos)
        throw std::runtime_error("netlist " + input + " is empty");

    // Mark every device before writing, so an error leaves no half-written netlist
    MismatchResult result;
    try {
        result = apply_mismatch(text.str());
    } catch (const std::exception& error) {
        throw std::runtime_error(input + ": " + error.what());
    }

    std::ofstream target(output);
    if (!target || !(target << result.netlist) || !target.flush())
        throw std::runtime_error("cannot write netlist " + output);

    print_figure("devices", static_cast<long>(result.devices));
}

}

int main(int argc, char** argv)
{
    return run_tool("mismatch", usage, [&] { write_mismatch(argc, argv); });
}
