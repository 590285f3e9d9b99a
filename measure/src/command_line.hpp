// Command-line options and figures
#pragma once

#include <cstdint>
#include <functional>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Options of the form --name value, plus plain arguments
class Options {
public:
    Options(int argc, char** argv, const std::vector<std::string>& known,
            const std::vector<std::string>& repeatable = {});

    bool has(const std::string& name) const;
    std::string text(const std::string& name) const;
    std::vector<std::string> all(const std::string& name) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    long integer(const std::string& name) const;
    long integer(const std::string& name, long fallback) const;
    std::uint64_t seed(const std::string& name) const;
    const std::vector<std::string>& arguments() const { return arguments_; }

private:
    std::map<std::string, std::vector<std::string>> values_;
    std::vector<std::string> arguments_;
};

double parse_number(const std::string& text, const std::string& what);

// Run a tool body, turning any error into a message on stderr and exit status 1
int run_tool(const std::string& name, const std::string& usage, const std::function<void()>& body);

void print_figure(const std::string& name, double value);
void print_figure(const std::string& name, long value);
void print_figure(const std::string& name, const std::optional<double>& value);
void print_figure(const std::string& name, const std::optional<int>& value);

}
