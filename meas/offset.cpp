#include "offset.hpp"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace gopar::meas {

namespace {

double number_in(const std::string& token, const std::string& where)
{
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(token, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != token.size() || !std::isfinite(value))
        throw std::runtime_error(where + ": not a number: " + token);
    return value;
}

int seed_in(const std::string& token, const std::string& where)
{
    const double value = number_in(token, where);
    if (value != std::floor(value) || value < 1 || value > 1e9)
        throw std::runtime_error(where + ": seed must be a positive whole number: " + token);
    return static_cast<int>(value);
}

std::vector<std::string> tokens_of(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> tokens;
    for (std::string token; in >> token;)
        tokens.push_back(token);
    return tokens;
}

std::ifstream open_input(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path);
    return in;
}

// Sample mean and standard deviation (n - 1).
void mean_sigma(const std::vector<double>& values, double& mean, double& sigma)
{
    double sum = 0.0;
    for (double v : values)
        sum += v;
    mean = sum / values.size();
    double squares = 0.0;
    for (double v : values)
        squares += (v - mean) * (v - mean);
    sigma = std::sqrt(squares / (values.size() - 1));
}

}  // namespace

OffsetRuns read_offset_runs(const std::string& path)
{
    std::ifstream in = open_input(path);
    OffsetRuns runs;
    bool nominal = false;
    int row = 0;
    for (std::string line; std::getline(in, line);) {
        ++row;
        const std::vector<std::string> t = tokens_of(line);
        if (t.empty() || t[0][0] == '#')
            continue;
        const std::string where = path + " row " + std::to_string(row);
        if (t.size() != 3)
            throw std::runtime_error(where + ": expected kind, name and offset");
        const double value = number_in(t[2], where);
        if (t[0] == "nominal") {
            if (nominal)
                throw std::runtime_error(where + ": second nominal run");
            nominal = true;
            runs.nominal_mv = value;
        } else if (t[0] == "plus" || t[0] == "minus") {
            auto& side = t[0] == "plus" ? runs.plus_mv : runs.minus_mv;
            if (!side.emplace(t[1], value).second)
                throw std::runtime_error(where + ": " + t[0] + " " + t[1] + " given twice");
        } else if (t[0] == "seed") {
            if (!runs.seed_mv.emplace(seed_in(t[1], where), value).second)
                throw std::runtime_error(where + ": seed " + t[1] + " given twice");
        } else {
            throw std::runtime_error(where + ": unknown kind " + t[0]);
        }
    }
    if (!nominal)
        throw std::runtime_error(path + ": no nominal run");
    return runs;
}

OffsetDraws read_offset_draws(const std::string& path)
{
    std::ifstream in = open_input(path);
    OffsetDraws draws;
    int row = 0;
    for (std::string line; std::getline(in, line);) {
        ++row;
        const std::vector<std::string> t = tokens_of(line);
        if (t.empty())
            continue;
        const std::string where = path + " row " + std::to_string(row);
        if (draws.devices.empty()) {
            if (t[0] != "seed" || t.size() < 2)
                throw std::runtime_error(where + ": header must be seed and the device names");
            draws.devices.assign(t.begin() + 1, t.end());
            continue;
        }
        if (t.size() != draws.devices.size() + 1)
            throw std::runtime_error(where + ": expected a seed and " + std::to_string(draws.devices.size()) + " draws");
        std::vector<double> draw;
        for (std::size_t i = 1; i < t.size(); ++i)
            draw.push_back(number_in(t[i], where));
        if (!draws.seeds.emplace(seed_in(t[0], where), draw).second)
            throw std::runtime_error(where + ": seed " + t[0] + " given twice");
    }
    if (draws.devices.empty())
        throw std::runtime_error(path + ": no header");
    return draws;
}

std::vector<double> offset_slopes_mv(const OffsetRuns& runs, const OffsetDraws& draws, double step_sigma)
{
    if (!(step_sigma > 0.0))
        throw std::invalid_argument("the +- runs need a positive step");
    std::vector<double> slopes;
    for (const std::string& device : draws.devices) {
        const auto plus = runs.plus_mv.find(device);
        const auto minus = runs.minus_mv.find(device);
        if (plus == runs.plus_mv.end() || minus == runs.minus_mv.end())
            throw std::runtime_error("no +- step run for device " + device);
        slopes.push_back((plus->second - minus->second) / (2.0 * step_sigma));
    }
    if (runs.plus_mv.size() != draws.devices.size() || runs.minus_mv.size() != draws.devices.size())
        throw std::runtime_error("+- step runs for a device that has no draw");
    return slopes;
}

double predict_offset_mv(const std::vector<double>& slope_mv, double nominal_mv, const std::vector<double>& draw)
{
    if (draw.size() != slope_mv.size())
        throw std::invalid_argument("draw and fit cover different devices");
    double offset = nominal_mv;
    for (std::size_t d = 0; d < draw.size(); ++d)
        offset += slope_mv[d] * draw[d];
    return offset;
}

OffsetFit fit_offset(const OffsetRuns& runs, const OffsetDraws& draws, double step_sigma)
{
    // DEVICE SLOPES
    OffsetFit fit;
    fit.slope_mv = offset_slopes_mv(runs, draws, step_sigma);
    double variance = 0.0;
    for (double slope : fit.slope_mv)
        variance += slope * slope;
    fit.fit_sigma_mv = std::sqrt(variance);

    // HELD-OUT SEEDS
    if (runs.seed_mv.size() < 2)
        throw std::runtime_error("at least two held-out seeds are needed");
    if (runs.seed_mv.size() != draws.seeds.size())
        throw std::runtime_error("held-out seeds and draws differ in number");
    std::vector<double> direct;
    std::vector<double> residual;
    for (const auto& [seed, offset] : runs.seed_mv) {
        const auto draw = draws.seeds.find(seed);
        if (draw == draws.seeds.end())
            throw std::runtime_error("no draw for seed " + std::to_string(seed));
        const double r = offset - predict_offset_mv(fit.slope_mv, runs.nominal_mv, draw->second);
        direct.push_back(offset);
        residual.push_back(r);
        if (std::fabs(r) > std::fabs(fit.residual_max_mv) || fit.residual_max_seed == 0) {
            fit.residual_max_mv = r;
            fit.residual_max_seed = seed;
        }
    }
    fit.seeds = static_cast<int>(direct.size());
    mean_sigma(direct, fit.direct_mean_mv, fit.direct_sigma_mv);
    mean_sigma(residual, fit.residual_mean_mv, fit.residual_sigma_mv);

    // The fit's own spread is exact for its model, and the residual adds what it misses.
    fit.mean_mv = runs.nominal_mv + fit.residual_mean_mv;
    fit.sigma_mv = std::sqrt(variance + fit.residual_sigma_mv * fit.residual_sigma_mv);
    fit.three_sigma_mv = std::fabs(fit.mean_mv) + 3.0 * fit.sigma_mv;
    return fit;
}

}  // namespace gopar::meas
