// Waveform table reader
#include "table.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace measure {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

bool parse_number(const std::string& text, double& value)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

}

Table Table::read(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open table " + path);

    Table table;
    table.path_ = path;

    std::string line;
    std::size_t line_number = 0;
    auto where = [&]() { return path + ":" + std::to_string(line_number) + ": "; };

    // Read the header
    while (table.names_.empty() && std::getline(file, line)) {
        ++line_number;
        table.names_ = split(line);
    }
    if (table.names_.empty())
        throw std::runtime_error(path + ": empty table, no header line");
    if (lower(table.names_.front()) != "time")
        throw std::runtime_error(where() + "first column is '" + table.names_.front() +
                                 "', expected 'time' (wrdata needs wr_singlescale)");
    for (std::size_t i = 0; i < table.names_.size(); ++i)
        for (std::size_t j = 0; j < i; ++j)
            if (lower(table.names_[i]) == lower(table.names_[j]))
                throw std::runtime_error(where() + "column '" + table.names_[i] + "' appears twice");
    table.columns_.resize(table.names_.size());

    // Read the rows
    while (std::getline(file, line)) {
        ++line_number;
        const std::vector<std::string> fields = split(line);
        if (fields.empty())
            continue;
        if (fields.size() != table.names_.size())
            throw std::runtime_error(where() + "row has " + std::to_string(fields.size()) +
                                     " fields, header has " + std::to_string(table.names_.size()));
        for (std::size_t i = 0; i < fields.size(); ++i) {
            double value = 0.0;
            if (!parse_number(fields[i], value))
                throw std::runtime_error(where() + "field '" + fields[i] + "' in column '" +
                                         table.names_[i] + "' is not a number");
            table.columns_[i].push_back(value);
        }
        const std::vector<double>& time = table.columns_.front();
        if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
            throw std::runtime_error(where() + "time does not increase");
    }
    if (table.columns_.front().empty())
        throw std::runtime_error(path + ": empty table, no rows under the header");
    return table;
}

std::size_t Table::index_of(const std::string& name) const
{
    const std::string key = lower(name);
    for (std::size_t i = 0; i < names_.size(); ++i)
        if (lower(names_[i]) == key)
            return i;
    return names_.size();
}

bool Table::has_column(const std::string& name) const
{
    return index_of(name) < names_.size();
}

const std::vector<double>& Table::column(const std::string& name) const
{
    const std::size_t index = index_of(name);
    if (index == names_.size()) {
        std::string known;
        for (const std::string& each : names_)
            known += " " + each;
        throw std::runtime_error(path_ + ": no column '" + name + "' (columns:" + known + ")");
    }
    return columns_[index];
}

}
