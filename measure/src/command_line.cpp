// Command-line options and figures
#include "command_line.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>

namespace measure {

Options::Options(int argc, char** argv, const std::vector<std::string>& known,
                 const std::vector<std::string>& repeatable)
{
    for (int i = 1; i < argc; ++i) {
        const std::string argument = argv[i];
        if (argument.size() < 3 || argument.compare(0, 2, "--") != 0) {
            arguments_.push_back(argument);
            continue;
        }
        const std::string name = argument.substr(2);
        const bool once = std::find(known.begin(), known.end(), name) != known.end();
        const bool many = std::find(repeatable.begin(), repeatable.end(), name) != repeatable.end();
        if (!once && !many)
            throw UsageError("unknown option " + argument);
        if (i + 1 >= argc)
            throw UsageError("option " + argument + " needs a value");
        if (once && values_.count(name))
            throw UsageError("option " + argument + " given twice");
        values_[name].push_back(argv[++i]);
    }
}

bool Options::has(const std::string& name) const
{
    return values_.count(name) > 0;
}

std::string Options::text(const std::string& name) const
{
    const auto found = values_.find(name);
    if (found == values_.end())
        throw UsageError("missing option --" + name);
    return found->second.front();
}

std::vector<std::string> Options::all(const std::string& name) const
{
    const auto found = values_.find(name);
    if (found == values_.end())
        throw UsageError("missing option --" + name);
    return found->second;
}

double parse_number(const std::string& text, const std::string& what)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(what + " '" + text + "' is not a number");
    return value;
}

double Options::number(const std::string& name) const
{
    return parse_number(text(name), "--" + name);
}

double Options::number(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

long Options::integer(const std::string& name) const
{
    const double value = number(name);
    if (value != std::floor(value) || std::fabs(value) > 1e9)
        throw std::runtime_error("--" + name + " '" + text(name) + "' is not an integer");
    return static_cast<long>(value);
}

long Options::integer(const std::string& name, long fallback) const
{
    return has(name) ? integer(name) : fallback;
}

std::uint64_t Options::seed(const std::string& name) const
{
    const std::string value = text(name);
    if (value.empty() || value.find_first_not_of("0123456789") != std::string::npos)
        throw std::runtime_error("--" + name + " '" + value + "' is not an unsigned integer");
    errno = 0;
    const unsigned long long seed = std::strtoull(value.c_str(), nullptr, 10);
    if (errno == ERANGE)
        throw std::runtime_error("--" + name + " '" + value + "' is out of range");
    return static_cast<std::uint64_t>(seed);
}

int run_tool(const std::string& name, const std::string& usage, const std::function<void()>& body)
{
    try {
        body();
        return std::fflush(stdout) == 0 ? 0 : 1;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "%s: %s\nusage: %s\n", name.c_str(), error.what(), usage.c_str());
    } catch (const std::exception& error) {
        std::fprintf(stderr, "%s: %s\n", name.c_str(), error.what());
    }
    return 1;
}

void print_figure(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

void print_figure(const std::string& name, long value)
{
    std::printf("%s = %ld\n", name.c_str(), value);
}

// Print nan where the run gave nothing to measure, so the figure fails its limit
void print_figure(const std::string& name, const std::optional<double>& value)
{
    print_figure(name, value ? *value : std::nan(""));
}

void print_figure(const std::string& name, const std::optional<int>& value)
{
    if (value)
        print_figure(name, static_cast<long>(*value));
    else
        print_figure(name, std::nan(""));
}

}
