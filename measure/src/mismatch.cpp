// Threshold mismatch for a netlist
#include "mismatch.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace measure {

namespace {

enum class LineKind { blank, comment, continuation, statement };

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::size_t first_visible(const std::string& line)
{
    return line.find_first_not_of(" \t\r");
}

LineKind kind_of(const std::string& line)
{
    const std::size_t start = first_visible(line);
    if (start == std::string::npos)
        return LineKind::blank;
    if (line[start] == '*')
        return LineKind::comment;
    if (line[start] == '+')
        return LineKind::continuation;
    return LineKind::statement;
}

// ngspice ends a line at ';', at '//', or at '$' after white space
std::size_t comment_start(const std::string& line)
{
    std::size_t position = std::min(line.find(';'), line.find("//"));
    for (std::size_t i = 0; i < line.size() && i < position; ++i)
        if (line[i] == '$' && (i == 0 || line[i - 1] == ' ' || line[i - 1] == '\t'))
            position = i;
    return std::min(position, line.size());
}

std::vector<std::string> tokens_of(const std::string& text)
{
    std::string spaced;
    for (char c : text) {
        if (c == '=')
            spaced += " = ";
        else
            spaced += c;
    }
    std::istringstream stream(spaced);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

std::vector<std::string> split_lines(const std::string& text, bool& final_newline)
{
    std::vector<std::string> lines;
    std::size_t begin = 0;
    while (begin < text.size()) {
        const std::size_t end = text.find('\n', begin);
        if (end == std::string::npos) {
            lines.push_back(text.substr(begin));
            break;
        }
        lines.push_back(text.substr(begin, end - begin));
        begin = end + 1;
    }
    final_newline = !text.empty() && text.back() == '\n';
    return lines;
}

int fin_count(const std::vector<std::string>& tokens, const std::string& where)
{
    std::string text;
    int found = 0;
    for (std::size_t k = 1; k + 2 < tokens.size(); ++k) {
        if (tokens[k + 1] != "=")
            continue;
        const std::string key = lower(tokens[k]);
        if (key == "delvtrand")
            throw std::runtime_error(where + "already has delvtrand");
        if (key == "nfin") {
            text = tokens[k + 2];
            ++found;
        }
    }
    if (found == 0)
        throw std::runtime_error(where + "has no nfin");
    if (found > 1)
        throw std::runtime_error(where + "has nfin more than once");

    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !(value >= 1.0) || value > 1e6 ||
        value != std::floor(value))
        throw std::runtime_error(where + "has nfin=" + text + ", not a positive integer");
    return static_cast<int>(value);
}

}

MismatchResult apply_mismatch(const std::string& netlist)
{
    bool final_newline = false;
    std::vector<std::string> lines = split_lines(netlist, final_newline);
    MismatchResult result;
    int depth = 0;
    std::size_t subckt_line = 0;

    for (std::size_t i = 0; i < lines.size(); ++i) {
        if (kind_of(lines[i]) != LineKind::statement)
            continue;
        const std::vector<std::string> head = tokens_of(lines[i].substr(0, comment_start(lines[i])));
        const std::string where = "line " + std::to_string(i + 1) + ": ";

        // Track .subckt nesting
        const std::string keyword = head.empty() ? std::string() : lower(head.front());
        if (keyword == ".subckt") {
            if (depth == 0)
                subckt_line = i;
            ++depth;
            continue;
        }
        if (keyword == ".ends") {
            if (depth == 0)
                throw std::runtime_error(where + ".ends without .subckt");
            --depth;
            continue;
        }
        if (depth == 0 || head.empty() || (keyword[0] != 'n'))
            continue;

        // Gather continuation lines, passing over comments between them
        std::size_t last = i;
        std::string text = lines[i].substr(0, comment_start(lines[i]));
        for (std::size_t j = i + 1; j < lines.size(); ++j) {
            const LineKind kind = kind_of(lines[j]);
            if (kind == LineKind::continuation) {
                const std::string body = lines[j].substr(first_visible(lines[j]) + 1);
                text += " " + body.substr(0, comment_start(body));
                last = j;
            } else if (kind != LineKind::comment && kind != LineKind::blank) {
                break;
            }
        }

        // Write the draw ahead of any end-of-line comment. ngspice evaluates agauss() once for
        // each instance of the subcircuit, so every instance gets its own offsets.
        const std::string device = where + "device " + head.front() + " ";
        const int fins = fin_count(tokens_of(text), device);
        const std::string value = " delvtrand={mismatch*agauss(0, vt_sigma/sqrt(" + std::to_string(fins) + "), 1)}";

        std::string& target = lines[last];
        const std::size_t body_start = last == i ? 0 : first_visible(target) + 1;
        std::size_t position = body_start + comment_start(target.substr(body_start));
        while (position > body_start && (target[position - 1] == ' ' || target[position - 1] == '\t' ||
                                         target[position - 1] == '\r'))
            --position;
        target.insert(position, value);
        ++result.devices;
        i = last;
    }
    if (depth != 0)
        throw std::runtime_error("line " + std::to_string(subckt_line + 1) + ": .subckt has no .ends");

    // Join the lines as they came
    for (std::size_t i = 0; i < lines.size(); ++i) {
        result.netlist += lines[i];
        if (i + 1 < lines.size() || final_newline)
            result.netlist += '\n';
    }
    return result;
}

}
