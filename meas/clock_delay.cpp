#include "clock_delay.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace gopar::meas {

namespace {

std::string at_ps(double t)
{
    std::ostringstream text;
    text.precision(6);
    text << t * 1e12 << " ps";
    return text.str();
}

void check_gap(const std::string& name, double before, double after, double period_s)
{
    const double gap = after - before;
    if (gap < 0.75 * period_s || gap > 1.25 * period_s)
        throw std::runtime_error(name + " has rising edges " + at_ps(gap) + " apart at " + at_ps(before) + ", against a period of " +
                                 at_ps(period_s));
}

}  // namespace

ClockDelays clock_delays(const Wave& wave, const std::string& data_clock, const std::string& edge_clock, double vth, double period_s,
                         double nominal_s, double from_s, double to_s)
{
    if (!(period_s > 0.0) || !(nominal_s >= 0.0 && nominal_s < period_s))
        throw std::invalid_argument("the nominal delay must lie in [0, period)");
    if (!(from_s >= wave.start() && from_s < to_s))
        throw std::invalid_argument("the window must start inside the wave and before it ends");

    const std::vector<double> data = wave.rising(data_clock, vth);
    const std::vector<double> edge = wave.rising(edge_clock, vth);
    ClockDelays result{{}, {}, 0.0, 0};
    auto next = edge.begin();
    auto last = edge.end();
    for (double t : data) {
        if (t < from_s || t > to_s)
            continue;
        next = std::lower_bound(next, edge.end(), t);
        if (next == edge.end() && t + period_s > wave.end())
            break;
        if (next == edge.end() || *next - t >= period_s)
            throw std::runtime_error(edge_clock + " has no rising edge within a period after " + data_clock + " at " + at_ps(t));
        if (last != edge.end()) {
            check_gap(data_clock, result.at_s.back(), t, period_s);
            check_gap(edge_clock, *last, *next, period_s);
            if (next != last + 1)
                throw std::runtime_error(edge_clock + " rises between its edges at " + at_ps(*last) + " and " + at_ps(*next));
        }
        last = next;
        result.at_s.push_back(t);
        result.delay_s.push_back(*next - t);
    }
    if (result.at_s.size() < 2)
        throw std::runtime_error(data_clock + " and " + edge_clock + " have fewer than two edge pairs from " + at_ps(from_s) + " to " +
                                 at_ps(to_s));

    double sum = 0.0;
    for (std::size_t k = 0; k < result.delay_s.size(); ++k) {
        sum += result.delay_s[k];
        if (std::fabs(result.delay_s[k] - nominal_s) > std::fabs(result.delay_s[result.worst] - nominal_s))
            result.worst = k;
    }
    result.mean_s = sum / static_cast<double>(result.delay_s.size());
    return result;
}

ClockOffset clock_offset(const std::vector<ClockDelays>& pairs, double nominal_s)
{
    if (pairs.empty())
        throw std::invalid_argument("no clock pairs");
    ClockOffset result{-1.0, 0, -1.0, 0};
    for (std::size_t p = 0; p < pairs.size(); ++p) {
        const ClockDelays& pair = pairs[p];
        if (pair.delay_s.empty() || pair.worst >= pair.delay_s.size())
            throw std::invalid_argument("a clock pair has no delays");
        const double mean = std::fabs(pair.mean_s - nominal_s);
        const double edge = std::fabs(pair.delay_s[pair.worst] - nominal_s);
        if (mean > result.mean_offset_s) {
            result.mean_offset_s = mean;
            result.mean_pair = p;
        }
        if (edge > result.edge_offset_s) {
            result.edge_offset_s = edge;
            result.edge_pair = p;
        }
    }
    return result;
}

double table_delay_ps(const std::vector<PiEdges>& table, int code_data, int code_edge, std::size_t column, double period_ps)
{
    const int codes = static_cast<int>(table.size());
    if (code_data < 0 || code_data >= codes || code_edge < 0 || code_edge >= codes)
        throw std::out_of_range("PI code outside 0 to " + std::to_string(codes - 1));
    if (column > 1)
        throw std::out_of_range("the data path's columns are ckd and ckdb");
    if (!(period_ps > 0.0))
        throw std::invalid_argument("the period must be positive");
    const double delay = std::fmod(table[static_cast<std::size_t>(code_edge)][column] - table[static_cast<std::size_t>(code_data)][column], period_ps);
    return delay < 0.0 ? delay + period_ps : delay;
}

}  // namespace gopar::meas
