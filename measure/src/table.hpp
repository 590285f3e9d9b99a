// Waveform table
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace measure {

// Table written by ngspice wrdata with wr_singlescale and wr_vecnames
class Table {
public:
    static Table read(const std::string& path);

    const std::string& path() const { return path_; }
    const std::vector<std::string>& names() const { return names_; }
    std::size_t rows() const { return columns_.front().size(); }

    const std::vector<double>& time() const { return columns_.front(); }
    bool has_column(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;

private:
    std::string path_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;

    std::size_t index_of(const std::string& name) const;
};

}
