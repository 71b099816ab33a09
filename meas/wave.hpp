#pragma once

#include <string>
#include <vector>

namespace gopar::meas {

// Table of ngspice wrdata columns sharing one time scale (the first column).
class Wave {
public:
    Wave(std::vector<std::string> names, std::vector<std::vector<double>> columns);

    const std::vector<std::string>& names() const { return names_; }
    const std::vector<double>& time() const { return columns_.front(); }
    bool has(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;

    double start() const { return time().front(); }
    double end() const { return time().back(); }
    double at(const std::string& name, double t) const;

    std::vector<double> rising(const std::string& name, double threshold) const;
    std::vector<double> falling(const std::string& name, double threshold) const;

private:
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

Wave read_wave(const std::string& path);

}  // namespace gopar::meas
