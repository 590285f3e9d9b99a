// Synthetic signals and tables
#pragma once

#include <map>
#include <string>
#include <vector>

namespace signals {

// Crossing times of one pulse at mid level
struct Pulse {
    double rise;
    double fall;
};

std::vector<double> time_grid(double stop, double step);

std::vector<double> periodic_edges(double first, double period, double stop);

std::vector<Pulse> periodic_pulses(double first_rise, double period, double high_width, double stop);

// Trapezoid pulses with linear ramps of the given transition, centred on each crossing
std::vector<double> pulse_wave(const std::vector<double>& time, const std::vector<Pulse>& pulses,
                               double transition, double low, double high);

// Piecewise-linear signal through the given corners, flat outside them
std::vector<double> corners_wave(const std::vector<double>& time,
                                 const std::vector<std::pair<double, double>>& corners);

// Write a table the way ngspice wrdata does with wr_singlescale and wr_vecnames
void write_table(const std::string& path, const std::vector<std::string>& names,
                 const std::vector<std::vector<double>>& columns);

std::string read_text(const std::string& path);
void write_text(const std::string& path, const std::string& text);

struct Run {
    int status;
    std::map<std::string, double> figures;
    std::string output;
    std::string errors;
};

// Run a tool from the bin folder and collect its figures
Run run_tool(const std::string& bin, const std::string& work, const std::string& arguments);

double figure(const Run& run, const std::string& name);

}
