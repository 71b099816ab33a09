#include "blocks.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace gopar::model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double clock_period_ps = 125.0;

struct Line {
    int number;
    std::vector<std::string> words;
};

// Comment lines start with '#'. Blank lines are skipped.
std::vector<Line> read_lines(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path);
    std::vector<Line> lines;
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        std::istringstream words(text);
        Line line{number, {}};
        std::string word;
        while (words >> word)
            line.words.push_back(word);
        if (line.words.empty() || line.words[0][0] == '#')
            continue;
        lines.push_back(line);
    }
    return lines;
}

double parse(const std::string& word, const std::string& path, int line)
{
    char* stop = nullptr;
    errno = 0;
    const double value = std::strtod(word.c_str(), &stop);
    if (stop == word.c_str() || *stop != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(path + ":" + std::to_string(line) + ": not a number: " + word);
    return value;
}

std::vector<double> numbers(const Line& line, std::size_t count, const std::string& path)
{
    if (line.words.size() != count)
        throw std::runtime_error(path + ":" + std::to_string(line.number) + ": expected " + std::to_string(count) +
                                 " columns, found " + std::to_string(line.words.size()));
    std::vector<double> values;
    for (const auto& word : line.words)
        values.push_back(parse(word, path, line.number));
    return values;
}

int whole(double value, const std::string& path, int line)
{
    if (value != std::floor(value))
        throw std::runtime_error(path + ":" + std::to_string(line) + ": code is not an integer");
    return static_cast<int>(value);
}

std::map<std::string, double> read_keys(const std::string& path, const std::vector<std::string>& required,
                                        const std::vector<std::string>& optional = {})
{
    std::map<std::string, double> keys;
    for (const auto& line : read_lines(path)) {
        if (line.words.size() != 2)
            throw std::runtime_error(path + ":" + std::to_string(line.number) + ": expected 'name value'");
        if (std::find(required.begin(), required.end(), line.words[0]) == required.end() &&
            std::find(optional.begin(), optional.end(), line.words[0]) == optional.end())
            throw std::runtime_error(path + ":" + std::to_string(line.number) + ": unknown name " + line.words[0]);
        if (keys.count(line.words[0]))
            throw std::runtime_error(path + ":" + std::to_string(line.number) + ": " + line.words[0] + " given twice");
        keys[line.words[0]] = parse(line.words[1], path, line.number);
    }
    for (const auto& name : required)
        if (!keys.count(name))
            throw std::runtime_error(path + ": no " + name);
    return keys;
}

bool exists(const std::string& path)
{
    return static_cast<bool>(std::ifstream(path));
}

}  // namespace

// CTLE TABLE
CtleTable load_ctle(const std::string& path)
{
    CtleTable table;
    for (const auto& line : read_lines(path)) {
        const auto row = numbers(line, 3, path);
        if (!(row[0] > 0))
            throw std::runtime_error(path + ":" + std::to_string(line.number) + ": frequency must be positive");
        if (!table.f_hz.empty() && !(row[0] > table.f_hz.back()))
            throw std::runtime_error(path + ":" + std::to_string(line.number) + ": frequencies must rise");
        const double magnitude = std::hypot(row[1], row[2]);
        if (!(magnitude > 0))
            throw std::runtime_error(path + ":" + std::to_string(line.number) + ": zero response");
        double phase = std::atan2(row[2], row[1]);
        if (!table.phase_rad.empty()) {
            const double previous = table.phase_rad.back();
            phase += 2 * pi * std::round((previous - phase) / (2 * pi));
        }
        table.f_hz.push_back(row[0]);
        table.gain_db.push_back(20 * std::log10(magnitude));
        table.phase_rad.push_back(phase);
    }
    if (table.f_hz.size() < 10)
        throw std::runtime_error(path + ": fewer than 10 rows");
    if (table.f_hz.front() > 1e8 || table.f_hz.back() < 5e10)
        throw std::runtime_error(path + ": must span 100 MHz to 50 GHz at least");
    return table;
}

std::complex<double> CtleTable::at(double f) const
{
    const std::size_t last = f_hz.size() - 1;
    double gain = 0;
    double phase = 0;
    if (f <= f_hz.front()) {
        gain = gain_db.front();
        phase = phase_rad.front() * f / f_hz.front();
    } else if (f >= f_hz[last]) {
        // A response still rising at the last point is held flat rather than extrapolated,
        // because a growing gain up to the FFT's Nyquist rate would swamp the pulse.
        const double decades = std::log10(f_hz[last] / f_hz[last - 1]);
        const double slope = std::min(0.0, (gain_db[last] - gain_db[last - 1]) / decades);
        gain = gain_db[last] + slope * std::log10(f / f_hz[last]);
        const double phase_slope = (phase_rad[last] - phase_rad[last - 1]) / (f_hz[last] - f_hz[last - 1]);
        phase = phase_rad[last] + phase_slope * (f - f_hz[last]);
    } else {
        const std::size_t upper = static_cast<std::size_t>(std::upper_bound(f_hz.begin(), f_hz.end(), f) - f_hz.begin());
        const std::size_t lower = upper - 1;
        const double along = std::log(f / f_hz[lower]) / std::log(f_hz[upper] / f_hz[lower]);
        gain = gain_db[lower] + along * (gain_db[upper] - gain_db[lower]);
        const double linear = (f - f_hz[lower]) / (f_hz[upper] - f_hz[lower]);
        phase = phase_rad[lower] + linear * (phase_rad[upper] - phase_rad[lower]);
    }
    return std::polar(std::pow(10.0, gain / 20), phase);
}

// CTLE DC TRANSFER
// The small-signal slope and offset come from the rows within 25 mV of zero, and the level from
// a scan in log steps refined by golden section.
Saturation fit_saturation(const std::vector<double>& x, const std::vector<double>& y)
{
    if (x.size() != y.size())
        throw std::invalid_argument("saturation fit needs one output per input");
    double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        if (std::abs(x[i]) > 0.025)
            continue;
        n += 1;
        sx += x[i];
        sy += y[i];
        sxx += x[i] * x[i];
        sxy += x[i] * y[i];
    }
    if (n < 3 || !(n * sxx - sx * sx > 0))
        throw std::invalid_argument("saturation fit needs three rows within 25 mV of zero");
    Saturation fit;
    fit.gain = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    fit.offset_v = (sy - fit.gain * sx) / n;
    if (!(fit.gain > 0))
        throw std::invalid_argument("dc transfer does not rise through zero");

    auto error = [&](double log_level) {
        const double level = std::exp(log_level);
        double sum = 0;
        for (std::size_t i = 0; i < x.size(); ++i) {
            const double d = fit.gain * compress(x[i], level) + fit.offset_v - y[i];
            sum += d * d;
        }
        return sum;
    };
    const double low = std::log(0.02);
    const double high = std::log(50.0);
    const int steps = 200;
    int best = 0;
    for (int k = 1; k <= steps; ++k)
        if (error(low + (high - low) * k / steps) < error(low + (high - low) * best / steps))
            best = k;
    double a = low + (high - low) * std::max(best - 1, 0) / steps;
    double b = low + (high - low) * std::min(best + 1, steps) / steps;
    const double ratio = (std::sqrt(5.0) - 1) / 2;
    for (int k = 0; k < 60; ++k) {
        const double c = b - ratio * (b - a);
        const double d = a + ratio * (b - a);
        if (error(c) < error(d))
            b = d;
        else
            a = c;
    }
    fit.level_v = std::exp((a + b) / 2);
    fit.rms_v = std::sqrt(error((a + b) / 2) / static_cast<double>(x.size()));
    return fit;
}

Saturation load_saturation(const std::string& path)
{
    std::vector<double> x, y;
    double peak = 0;
    for (const auto& line : read_lines(path)) {
        const auto row = numbers(line, 2, path);
        if (!x.empty() && !(row[0] > x.back()))
            throw std::runtime_error(path + ":" + std::to_string(line.number) + ": inputs must rise");
        if (!y.empty() && !(row[1] > y.back()))
            throw std::runtime_error(path + ":" + std::to_string(line.number) + ": output does not rise with the input");
        x.push_back(row[0]);
        y.push_back(row[1]);
        peak = std::max(peak, std::abs(row[1]));
    }
    if (x.size() < 21)
        throw std::runtime_error(path + ": fewer than 21 rows");
    if (x.front() > -0.3 || x.back() < 0.3)
        throw std::runtime_error(path + ": must span -0.3 V to 0.3 V at least");
    Saturation fit;
    try {
        fit = fit_saturation(x, y);
    } catch (const std::exception& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
    // A transfer that a tanh cannot follow would hand the model a wrong level
    if (fit.rms_v > 0.02 * peak)
        throw std::runtime_error(path + ": dc transfer departs from a tanh by " + std::to_string(1e3 * fit.rms_v) + " mV rms");
    return fit;
}

// CODES
int signed_code(unsigned sign_magnitude)
{
    const int magnitude = static_cast<int>(sign_magnitude & 63u);
    return (sign_magnitude & 64u) ? -magnitude : magnitude;
}

double Blocks::dac(int code) const
{
    if (code < -63 || code > 63)
        throw std::out_of_range("DAC code " + std::to_string(code) + " outside -63 to 63");
    return dac_v[static_cast<std::size_t>(code + 63)];
}

namespace {

void check_setting(int boost, bool gain_low)
{
    if (boost < 0 || boost > 3)
        throw std::out_of_range("CTLE boost " + std::to_string(boost) + " outside 0 to 3");
    if (gain_low && boost != ctle_low_boost)
        throw std::runtime_error("the CTLE's lower gain is tabulated at boost " + std::to_string(ctle_low_boost) +
                                 " alone, not at boost " + std::to_string(boost));
}

}  // namespace

const CtleTable& Blocks::ctle_at(int boost, bool gain_low) const
{
    check_setting(boost, gain_low);
    return gain_low ? ctle_low : ctle[static_cast<std::size_t>(boost)];
}

double Blocks::saturation_at(int boost, bool gain_low) const
{
    check_setting(boost, gain_low);
    return gain_low ? ctle_low_saturation_v : ctle_saturation_v[static_cast<std::size_t>(boost)];
}

// BLOCK FOLDER
Blocks load_blocks(const std::string& dir)
{
    Blocks blocks;

    for (int boost = 0; boost < 4; ++boost) {
        const auto index = static_cast<std::size_t>(boost);
        const std::string suffix = "b" + std::to_string(boost) + ".txt";
        blocks.ctle[index] = load_ctle(dir + "/ctle_" + suffix);
        blocks.ctle_saturation_v[index] = load_saturation(dir + "/ctle_dc_" + suffix).level_v;
    }
    const std::string low_suffix = "b" + std::to_string(ctle_low_boost) + ".txt";
    blocks.ctle_low = load_ctle(dir + "/ctle_low_" + low_suffix);
    blocks.ctle_low_saturation_v = load_saturation(dir + "/ctle_dc_low_" + low_suffix).level_v;

    const std::string dac_path = dir + "/dac.txt";
    std::array<bool, 127> dac_seen{};
    for (const auto& line : read_lines(dac_path)) {
        const auto row = numbers(line, 2, dac_path);
        const int code = whole(row[0], dac_path, line.number);
        if (code < -63 || code > 63)
            throw std::runtime_error(dac_path + ":" + std::to_string(line.number) + ": code outside -63 to 63");
        const auto index = static_cast<std::size_t>(code + 63);
        if (dac_seen[index])
            throw std::runtime_error(dac_path + ":" + std::to_string(line.number) + ": code given twice");
        dac_seen[index] = true;
        blocks.dac_v[index] = row[1];
    }
    for (std::size_t index = 0; index < dac_seen.size(); ++index)
        if (!dac_seen[index])
            throw std::runtime_error(dac_path + ": no row for code " + std::to_string(static_cast<int>(index) - 63));

    const std::string pi_path = dir + "/pi.txt";
    std::array<bool, 128> pi_seen{};
    for (const auto& line : read_lines(pi_path)) {
        const auto row = numbers(line, 5, pi_path);
        const int code = whole(row[0], pi_path, line.number);
        if (code < 0 || code > 127)
            throw std::runtime_error(pi_path + ":" + std::to_string(line.number) + ": code outside 0 to 127");
        const auto index = static_cast<std::size_t>(code);
        if (pi_seen[index])
            throw std::runtime_error(pi_path + ":" + std::to_string(line.number) + ": code given twice");
        pi_seen[index] = true;
        auto wrap = [](double t) { return t - clock_period_ps * std::floor(t / clock_period_ps); };
        blocks.pi[index] = {wrap(row[1]), wrap(row[2]), wrap(row[3]), wrap(row[4])};
    }
    for (std::size_t index = 0; index < pi_seen.size(); ++index)
        if (!pi_seen[index])
            throw std::runtime_error(pi_path + ": no row for code " + std::to_string(index));

    const auto slicer = read_keys(dir + "/slicers.txt", {"aperture_ckd_ps", "aperture_ckdb_ps", "offset_mv"});
    blocks.aperture_ckd_ps = slicer.at("aperture_ckd_ps");
    blocks.aperture_ckdb_ps = slicer.at("aperture_ckdb_ps");
    blocks.offset_mv = slicer.at("offset_mv");

    const std::string noise_path = dir + "/noise.txt";
    if (exists(noise_path)) {
        blocks.noise_mv_rms = read_keys(noise_path, {"noise_mv_rms"}, {"noise_in_uv_rms"}).at("noise_mv_rms");
        if (blocks.noise_mv_rms < 0)
            throw std::runtime_error(noise_path + ": negative noise");
        blocks.noise_from_table = true;
    } else {
        blocks.noise_mv_rms = default_noise_mv_rms;
    }
    return blocks;
}

}  // namespace gopar::model
