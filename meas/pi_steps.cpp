#include "pi_steps.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace gopar::meas {

namespace {

double wrap(double x, double period)
{
    const double r = std::fmod(x, period);
    return r < 0.0 ? r + period : r;
}

// Into (-period / 2, period / 2].
double signed_wrap(double x, double period)
{
    const double r = wrap(x, period);
    return r > period / 2.0 ? r - period : r;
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

PiMeasured measure_pi_sweep(const Wave& wave, const PiSweep& sweep)
{
    if (!(sweep.period_s > 0.0) || sweep.hold_periods < 1 || sweep.windows < 1)
        throw std::invalid_argument("PI sweep needs a positive period, hold and window count");
    if (sweep.outputs.size() != 2 && sweep.outputs.size() != 4)
        throw std::invalid_argument("PI sweep needs ckd and ckdb, or all four clocks");
    const double period = sweep.period_s;
    const double end = sweep.start_s + sweep.windows * sweep.hold_periods * period;
    if (end > wave.end() + 1e-15) {
        std::ostringstream message;
        message << "wave ends at " << wave.end() * 1e12 << " ps, before the last code window ends at " << end * 1e12 << " ps";
        throw std::invalid_argument(message.str());
    }

    const std::vector<double> reference = wave.rising(sweep.reference, sweep.reference_vth);
    if (reference.empty())
        throw std::runtime_error("no rising crossing of " + sweep.reference);
    const double zero = reference.front();

    PiMeasured result{{}, 100.0, 0.0};
    result.edges.resize(static_cast<std::size_t>(sweep.windows));
    for (std::size_t o = 0; o < sweep.outputs.size(); ++o) {
        const std::string& name = sweep.outputs[o];
        const std::vector<double> rise = wave.rising(name, sweep.vth);
        const std::vector<double> fall = wave.falling(name, sweep.vth);
        std::size_t r = 0;
        std::size_t f = 0;
        for (int m = 0; m < sweep.windows; ++m) {
            const double from = sweep.start_s + (static_cast<double>(m) * sweep.hold_periods + sweep.hold_periods - 1) * period;
            while (r < rise.size() && rise[r] < from)
                ++r;
            if (r == rise.size() || rise[r] >= from + period)
                throw std::runtime_error("no rising crossing of " + name + " in code window " + std::to_string(m));
            const double x = rise[r];
            while (f + 1 < fall.size() && fall[f + 1] < x)
                ++f;
            if (f >= fall.size() || !(fall[f] < x) || x - fall[f] >= period)
                throw std::runtime_error("no falling crossing of " + name + " within a period before its edge in code window " + std::to_string(m));
            const double duty = 100.0 * (1.0 - (x - fall[f]) / period);
            result.duty_min_pct = std::min(result.duty_min_pct, duty);
            result.duty_max_pct = std::max(result.duty_max_pct, duty);
            result.edges[static_cast<std::size_t>(m)][o] = wrap(x - zero, period) * 1e12;
        }
    }
    return result;
}

PiGlitches measure_pi_glitches(const Wave& wave, const std::vector<std::string>& outputs, double vth, double period_s,
                               const std::vector<double>& changes_s)
{
    if (!(period_s > 0.0) || outputs.empty() || changes_s.empty())
        throw std::invalid_argument("PI glitches need a positive period, outputs and code changes");
    const double period = period_s;
    PiGlitches result{0.0, -1, "", period * 1e12, -1, "", 0};
    for (const std::string& name : outputs) {
        const std::vector<double> rise = wave.rising(name, vth);
        const std::vector<double> fall = wave.falling(name, vth);
        for (std::size_t c = 0; c < changes_s.size(); ++c) {
            const double change = changes_s[c];
            const std::string where = name + " at the change at " + std::to_string(change * 1e12) + " ps";

            // steady edges of the old and new code
            const auto after_change = std::lower_bound(rise.begin(), rise.end(), change);
            if (after_change == rise.begin() || *(after_change - 1) < change - period)
                throw std::runtime_error("no rising edge of " + where + " within the period before it");
            const double old_rise = *(after_change - 1);
            std::vector<double> between;
            double new_rise = -1.0;
            for (double r : rise) {
                if (r > old_rise + 0.5 * period && r <= old_rise + 2.5 * period)
                    between.push_back(r);
                if (r > old_rise + 2.5 * period && r <= old_rise + 3.5 * period && new_rise < 0.0)
                    new_rise = r;
            }
            const auto fall_after = [&](double t) {
                const auto f = std::upper_bound(fall.begin(), fall.end(), t);
                if (f == fall.end() || *f - t >= period)
                    throw std::runtime_error("no falling edge of " + where + " within a period after " + std::to_string(t * 1e12) + " ps");
                return *f;
            };
            const auto fall_before = [&](double t) {
                const auto f = std::lower_bound(fall.begin(), fall.end(), t);
                if (f == fall.begin() || t - *(f - 1) >= period)
                    throw std::runtime_error("no falling edge of " + where + " within a period before " + std::to_string(t * 1e12) + " ps");
                return *(f - 1);
            };
            if (new_rise < 0.0)
                throw std::runtime_error("no steady rising edge of " + where + " 2.5 to 3.5 periods after the old one");
            const double new_fall = fall_after(new_rise);
            const auto next_rise = std::upper_bound(rise.begin(), rise.end(), new_fall);
            if (next_rise == rise.end() || *next_rise - new_fall >= period)
                throw std::runtime_error("no steady low time of " + where + " after the new edge");
            const double high = std::min(fall_after(old_rise) - old_rise, new_fall - new_rise);
            const double low = std::min(old_rise - fall_before(old_rise), *next_rise - new_fall);
            const double shift = signed_wrap(new_rise - old_rise, period);

            // moved edges
            double glitch = 0.0;
            if (between.size() != 2)
                ++result.slips;
            for (double r : between) {
                const double moved = signed_wrap(r - old_rise, period);
                glitch = std::max({glitch, moved - std::max(0.0, shift), std::min(0.0, shift) - moved});
            }

            // half periods from the old steady edge to the new one
            std::vector<std::pair<double, bool>> crossings;  // time, rising
            for (double r : rise)
                if (r >= old_rise && r <= new_rise)
                    crossings.emplace_back(r, true);
            for (double f : fall)
                if (f > old_rise && f < new_rise)
                    crossings.emplace_back(f, false);
            std::sort(crossings.begin(), crossings.end());
            for (std::size_t k = 0; k + 1 < crossings.size(); ++k) {
                const double half = crossings[k + 1].first - crossings[k].first;
                glitch = std::max(glitch, (crossings[k].second ? high : low) - std::abs(shift) - half);
                if (half * 1e12 < result.min_half_period_ps) {
                    result.min_half_period_ps = half * 1e12;
                    result.half_period_change = static_cast<int>(c);
                    result.half_period_output = name;
                }
            }

            if (result.glitch_change < 0 || glitch * 1e12 > result.max_glitch_ps) {
                result.max_glitch_ps = glitch * 1e12;
                result.glitch_change = static_cast<int>(c);
                result.glitch_output = name;
            }
        }
    }
    return result;
}

std::vector<PiEdges> fill_codes(const std::vector<PiEdges>& measured, int codes, int step, double period_ps)
{
    if (step < 1 || codes < 2 || codes % step != 0)
        throw std::invalid_argument("the code step must divide the code count");
    if (measured.size() != static_cast<std::size_t>(codes / step))
        throw std::invalid_argument("expected " + std::to_string(codes / step) + " measured codes, got " + std::to_string(measured.size()));
    std::vector<PiEdges> table(static_cast<std::size_t>(codes));
    for (int code = 0; code < codes; ++code) {
        const std::size_t below = static_cast<std::size_t>(code / step);
        const std::size_t above = (below + 1) % measured.size();
        const double fraction = static_cast<double>(code % step) / step;
        for (std::size_t o = 0; o < 4; ++o) {
            const double a = measured[below][o];
            table[static_cast<std::size_t>(code)][o] = wrap(a + fraction * signed_wrap(measured[above][o] - a, period_ps), period_ps);
        }
    }
    return table;
}

std::vector<PiEdges> edges_from_data_codes(const std::vector<PiEdges>& table, int offset)
{
    const int codes = static_cast<int>(table.size());
    if (offset < 1 || offset >= codes)
        throw std::invalid_argument("edge code offset must lie inside the table");
    std::vector<PiEdges> result = table;
    for (int code = 0; code < codes; ++code) {
        const PiEdges& later = table[static_cast<std::size_t>((code + offset) % codes)];
        result[static_cast<std::size_t>(code)][2] = later[0];
        result[static_cast<std::size_t>(code)][3] = later[1];
    }
    return result;
}

PiSteps pi_steps(const std::vector<double>& times_ps, double period_ps)
{
    if (times_ps.size() < 2)
        throw std::invalid_argument("steps need at least two codes");
    PiSteps result{0, -period_ps, period_ps, -1, -1};
    for (std::size_t c = 0; c < times_ps.size(); ++c) {
        const double step = signed_wrap(times_ps[(c + 1) % times_ps.size()] - times_ps[c], period_ps);
        if (step <= 0.0)
            ++result.nonmonotonic;
        if (step > result.max_ps) {
            result.max_ps = step;
            result.max_code = static_cast<int>(c);
        }
        if (step < result.min_ps) {
            result.min_ps = step;
            result.min_code = static_cast<int>(c);
        }
    }
    return result;
}

double data_edge_delay_ps(const std::vector<PiEdges>& table, double period_ps)
{
    if (table.empty())
        throw std::invalid_argument("empty PI table");
    double sum = 0.0;
    for (const PiEdges& row : table)
        sum += wrap(row[2] - row[0], period_ps);
    return sum / static_cast<double>(table.size());
}

std::vector<double> column_of(const std::vector<PiEdges>& table, std::size_t column)
{
    std::vector<double> result;
    for (const PiEdges& row : table)
        result.push_back(row.at(column));
    return result;
}

// TABLE FILES

namespace {

// Rows of numbers with their line numbers, skipping blank and comment lines.
std::vector<std::pair<int, std::vector<double>>> numeric_rows(const std::string& path, const std::string& what)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + what + " " + path);
    std::vector<std::pair<int, std::vector<double>>> rows;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        std::vector<double> values;
        std::string token;
        while (fields >> token) {
            double value = 0.0;
            if (!parse_number(token, value))
                throw std::runtime_error(path + ":" + std::to_string(number) + ": not a number: " + token);
            values.push_back(value);
        }
        rows.emplace_back(number, values);
    }
    return rows;
}

}  // namespace

std::vector<PiEdges> read_pi_table(const std::string& path)
{
    std::vector<PiEdges> table;
    for (const auto& [number, values] : numeric_rows(path, "PI table")) {
        if (values.size() != 5)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected code and four times");
        if (values[0] != static_cast<double>(table.size()))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected code " + std::to_string(table.size()));
        table.push_back({values[1], values[2], values[3], values[4]});
    }
    if (table.size() < 2)
        throw std::runtime_error("PI table " + path + " has fewer than two codes");
    return table;
}

std::vector<double> read_change_times_ps(const std::string& path)
{
    std::vector<double> times;
    for (const auto& [number, values] : numeric_rows(path, "code changes")) {
        if (values.size() != 1)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected one change time in ps");
        if (!times.empty() && !(values[0] > times.back()))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": change times must rise");
        times.push_back(values[0]);
    }
    if (times.empty())
        throw std::runtime_error("no code changes in " + path);
    return times;
}

void write_pi_table(const std::string& path, const std::vector<PiEdges>& table, const std::string& comment)
{
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write PI table " + path);
    out << "# " << comment << '\n';
    char line[128];
    for (std::size_t code = 0; code < table.size(); ++code) {
        std::snprintf(line, sizeof line, "%zu %.3f %.3f %.3f %.3f\n", code, table[code][0], table[code][1], table[code][2], table[code][3]);
        out << line;
    }
    if (!out)
        throw std::runtime_error("failed writing PI table " + path);
}

}  // namespace gopar::meas
