// Synthetic signals and tables
#include "signals.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <sys/wait.h>

namespace signals {

std::vector<double> time_grid(double stop, double step)
{
    std::vector<double> time;
    const long count = std::lround(stop / step);
    for (long i = 0; i <= count; ++i)
        time.push_back(i * step);
    return time;
}

std::vector<double> periodic_edges(double first, double period, double stop)
{
    std::vector<double> edges;
    for (long k = 0; first + k * period <= stop; ++k)
        edges.push_back(first + k * period);
    return edges;
}

std::vector<Pulse> periodic_pulses(double first_rise, double period, double high_width, double stop)
{
    std::vector<Pulse> pulses;
    for (double rise : periodic_edges(first_rise, period, stop))
        pulses.push_back({rise, rise + high_width});
    return pulses;
}

std::vector<double> pulse_wave(const std::vector<double>& time, const std::vector<Pulse>& pulses,
                               double transition, double low, double high)
{
    std::vector<double> value;
    const double half = 0.5 * transition;
    std::size_t next = 0;
    for (double t : time) {
        while (next < pulses.size() && pulses[next].fall + half <= t)
            ++next;
        double level = 0.0;
        if (next < pulses.size() && t > pulses[next].rise - half) {
            const Pulse& pulse = pulses[next];
            if (t < pulse.rise + half)
                level = (t - (pulse.rise - half)) / transition;
            else if (t < pulse.fall - half)
                level = 1.0;
            else
                level = 1.0 - (t - (pulse.fall - half)) / transition;
        }
        value.push_back(low + (high - low) * level);
    }
    return value;
}

std::vector<double> corners_wave(const std::vector<double>& time,
                                 const std::vector<std::pair<double, double>>& corners)
{
    std::vector<double> value;
    std::size_t next = 0;
    for (double t : time) {
        while (next < corners.size() && corners[next].first <= t)
            ++next;
        if (next == 0) {
            value.push_back(corners.front().second);
        } else if (next == corners.size()) {
            value.push_back(corners.back().second);
        } else {
            const auto& [t0, v0] = corners[next - 1];
            const auto& [t1, v1] = corners[next];
            value.push_back(v0 + (v1 - v0) * (t - t0) / (t1 - t0));
        }
    }
    return value;
}

void write_table(const std::string& path, const std::vector<std::string>& names,
                 const std::vector<std::vector<double>>& columns)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw check::Failure("cannot write " + path);
    for (const std::string& name : names)
        std::fprintf(file, " %-15s", name.c_str());
    std::fprintf(file, "\n");
    for (std::size_t row = 0; row < columns.front().size(); ++row) {
        for (const std::vector<double>& column : columns)
            std::fprintf(file, "% .8e ", column[row]);
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw check::Failure("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
    if (!file.flush())
        throw check::Failure("cannot write " + path);
}

Run run_tool(const std::string& bin, const std::string& work, const std::string& arguments)
{
    const std::string output = work + "/tool.out";
    const std::string errors = work + "/tool.err";
    const std::string command = bin + " " + arguments + " >" + output + " 2>" + errors;
    const int status = std::system(command.c_str());

    Run run;
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    run.output = read_text(output);
    run.errors = read_text(errors);

    // Collect "name = number" lines
    std::istringstream lines(run.output);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name;
        std::string equals;
        std::string number;
        if (fields >> name >> equals >> number && equals == "=")
            run.figures[name] = std::strtod(number.c_str(), nullptr);
    }
    return run;
}

double figure(const Run& run, const std::string& name)
{
    if (run.status != 0)
        throw check::Failure("tool exited with " + std::to_string(run.status) + ": " + run.errors);
    const auto found = run.figures.find(name);
    if (found == run.figures.end())
        throw check::Failure("no figure " + name + " in output:\n" + run.output);
    return found->second;
}

}
