#include "mismatch.hpp"

#include <cmath>
#include <sstream>
#include <stdexcept>

#include "options.hpp"

namespace gopar::meas {

namespace {

double scale_of(double sigma, double shift)
{
    if (!(sigma > 0) || !std::isfinite(sigma) || shift == 0 || !std::isfinite(shift))
        throw std::invalid_argument("a device needs a positive sigma and a non-zero shift");
    return sigma / shift;
}

std::vector<double> numbers_of(const std::string& line, std::string& name, std::size_t count)
{
    std::istringstream words(line);
    std::vector<std::string> fields;
    for (std::string word; words >> word;)
        fields.push_back(word);
    if (fields.size() != count + 1)
        throw std::invalid_argument("expected a device and " + std::to_string(count) + " numbers, got '" + line + "'");
    name = fields[0];
    std::vector<double> values;
    for (std::size_t i = 1; i < fields.size(); ++i)
        values.push_back(whole_number(fields[i]));
    return values;
}

template <typename Row, typename Make>
std::vector<Row> read_rows(const std::string& path, std::size_t count, Make make)
{
    std::vector<Row> rows;
    for (const auto& [number, line] : data_lines(path)) {
        try {
            std::string name;
            rows.push_back(make(name, numbers_of(line, name, count)));
        } catch (const std::exception& error) {
            throw std::runtime_error(path + ":" + std::to_string(number) + ": " + error.what());
        }
    }
    if (rows.empty())
        throw std::runtime_error(path + " lists no device");
    return rows;
}

}  // namespace

Contribution delay_contribution(const DelayShift& shift)
{
    return {shift.device, (shift.shifted - shift.nominal) * scale_of(shift.sigma, shift.shift)};
}

Contribution flop_contribution(const FlopShift& shift, double growth, double slope)
{
    if (!(slope > 0) || !std::isfinite(slope))
        throw std::invalid_argument("the push-out slope must be positive");
    if (!(growth > 0) || !std::isfinite(growth))
        throw std::invalid_argument("push-out growth must be positive");
    const double moved = (shift.near_shifted - shift.near_nominal) - (1 + growth) * (shift.safe_shifted - shift.safe_nominal);
    return {shift.device, moved / slope * scale_of(shift.sigma, shift.shift)};
}

double combined_sigma(const std::vector<Contribution>& contributions)
{
    if (contributions.empty())
        throw std::invalid_argument("no device to combine");
    double sum = 0;
    for (const auto& c : contributions)
        sum += c.per_sigma * c.per_sigma;
    return std::sqrt(sum);
}

double pushout_slope(double offset_a, double clock_to_q_a, double offset_b, double clock_to_q_b)
{
    if (offset_a == offset_b)
        throw std::invalid_argument("the slope needs two different offsets");
    const double slope = -(clock_to_q_a - clock_to_q_b) / (offset_a - offset_b);
    if (!(slope > 0))
        throw std::runtime_error("clock-to-q does not grow towards the smaller offset near the push-out");
    return slope;
}

std::vector<DelayShift> read_delay_shifts(const std::string& path)
{
    return read_rows<DelayShift>(path, 4, [](const std::string& name, const std::vector<double>& v) {
        return DelayShift{name, v[0], v[1], v[2], v[3]};
    });
}

std::vector<FlopShift> read_flop_shifts(const std::string& path)
{
    return read_rows<FlopShift>(path, 6, [](const std::string& name, const std::vector<double>& v) {
        return FlopShift{name, v[0], v[1], v[2], v[3], v[4], v[5]};
    });
}

}  // namespace gopar::meas
