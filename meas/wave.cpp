#include "wave.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace gopar::meas {

namespace {

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double threshold, bool rising)
{
    std::vector<double> result;
    for (std::size_t i = 1; i < value.size(); ++i) {
        const double before = value[i - 1];
        const double after = value[i];
        const bool hit = rising ? (before < threshold && after >= threshold) : (before > threshold && after <= threshold);
        if (!hit)
            continue;
        const double fraction = (threshold - before) / (after - before);
        result.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
    }
    return result;
}

bool parse_number(const std::string& token, double& value)
{
    const char* begin = token.c_str();
    char* stop = nullptr;
    errno = 0;
    value = std::strtod(begin, &stop);
    return stop != begin && *stop == '\0' && errno != ERANGE && std::isfinite(value);
}

}  // namespace

Wave::Wave(std::vector<std::string> names, std::vector<std::vector<double>> columns)
    : names_(std::move(names)), columns_(std::move(columns))
{
    if (names_.size() < 2 || names_.size() != columns_.size())
        throw std::invalid_argument("wave needs a time column and at least one signal, each named");
    const std::size_t rows = columns_.front().size();
    if (rows < 2)
        throw std::invalid_argument("wave needs at least two time points");
    for (std::size_t c = 0; c < columns_.size(); ++c) {
        if (columns_[c].size() != rows)
            throw std::invalid_argument("wave column " + names_[c] + " has a different length");
        for (double v : columns_[c])
            if (!std::isfinite(v))
                throw std::invalid_argument("wave column " + names_[c] + " holds a non-finite value");
    }
    for (std::size_t c = 0; c < names_.size(); ++c)
        for (std::size_t d = c + 1; d < names_.size(); ++d)
            if (names_[c] == names_[d])
                throw std::invalid_argument("wave column name " + names_[c] + " appears twice");

    const std::vector<double>& t = columns_.front();
    for (std::size_t i = 1; i < rows; ++i)
        if (!(t[i] > t[i - 1])) {
            std::ostringstream message;
            message.precision(12);
            message << "time does not increase at row " << i + 1 << " (" << t[i - 1] << " then " << t[i]
                    << "), write the data with option numdgt=12";
            throw std::invalid_argument(message.str());
        }
}

bool Wave::has(const std::string& name) const
{
    return std::find(names_.begin(), names_.end(), name) != names_.end();
}

const std::vector<double>& Wave::column(const std::string& name) const
{
    const auto found = std::find(names_.begin(), names_.end(), name);
    if (found == names_.end()) {
        std::string known;
        for (const auto& n : names_)
            known += " " + n;
        throw std::out_of_range("no column " + name + " in wave (columns:" + known + ")");
    }
    return columns_[static_cast<std::size_t>(found - names_.begin())];
}

double Wave::at(const std::string& name, double t) const
{
    const std::vector<double>& value = column(name);
    const std::vector<double>& scale = time();
    if (!(t >= scale.front() && t <= scale.back())) {
        std::ostringstream message;
        message << "time " << t << " outside the wave (" << scale.front() << " to " << scale.back() << ")";
        throw std::out_of_range(message.str());
    }
    std::size_t upper = static_cast<std::size_t>(std::upper_bound(scale.begin(), scale.end(), t) - scale.begin());
    if (upper == scale.size())
        return value.back();
    const std::size_t lower = upper - 1;
    const double fraction = (t - scale[lower]) / (scale[upper] - scale[lower]);
    return value[lower] + fraction * (value[upper] - value[lower]);
}

std::vector<double> Wave::rising(const std::string& name, double threshold) const
{
    return crossings(time(), column(name), threshold, true);
}

std::vector<double> Wave::falling(const std::string& name, double threshold) const
{
    return crossings(time(), column(name), threshold, false);
}

// READER

Wave read_wave(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open wave file " + path);

    std::string line;
    if (!std::getline(in, line))
        throw std::runtime_error(path + ": empty file");
    std::vector<std::string> names;
    {
        std::istringstream header(line);
        std::string name;
        while (header >> name)
            names.push_back(name);
    }
    double probe = 0.0;
    if (names.size() < 2 || parse_number(names.front(), probe))
        throw std::runtime_error(path + ": first line must name the columns (set wr_vecnames and wr_singlescale)");

    std::vector<std::vector<double>> columns(names.size());
    std::size_t line_number = 1;
    while (std::getline(in, line)) {
        ++line_number;
        std::istringstream row(line);
        std::string token;
        std::size_t count = 0;
        while (row >> token) {
            double value = 0.0;
            if (count >= names.size())
                throw std::runtime_error(path + ":" + std::to_string(line_number) + ": more values than columns");
            if (!parse_number(token, value))
                throw std::runtime_error(path + ":" + std::to_string(line_number) + ": not a number: " + token);
            columns[count++].push_back(value);
        }
        if (count == 0)
            continue;
        if (count != names.size())
            throw std::runtime_error(path + ":" + std::to_string(line_number) + ": " + std::to_string(count) + " values for " +
                                     std::to_string(names.size()) + " columns");
    }

    try {
        return Wave(std::move(names), std::move(columns));
    } catch (const std::invalid_argument& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
}

}  // namespace gopar::meas
