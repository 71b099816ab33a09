#include "energy.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <set>
#include <stdexcept>

namespace gopar::meas {

namespace {

Energy integrate(const Wave& wave, const std::function<double(double)>& power, double t0, double t1, double bitrate)
{
    if (!(bitrate > 0.0) || !std::isfinite(bitrate))
        throw std::invalid_argument("bit rate must be positive");
    if (!(t1 > t0))
        throw std::invalid_argument("energy window must end after it starts");
    if (t0 < wave.start() || t1 > wave.end())
        throw std::out_of_range("energy window lies outside the wave");

    const std::vector<double>& time = wave.time();
    double area = 0.0;
    double t_previous = t0;
    double p_previous = power(t0);
    const auto first = std::upper_bound(time.begin(), time.end(), t0);
    for (auto it = first; it != time.end() && *it < t1; ++it) {
        const double p = power(*it);
        area += 0.5 * (p + p_previous) * (*it - t_previous);
        t_previous = *it;
        p_previous = p;
    }
    area += 0.5 * (power(t1) + p_previous) * (t1 - t_previous);

    const double mean = area / (t1 - t0);
    return {mean, std::fabs(mean) / bitrate * 1e12};
}

}  // namespace

Energy supply_energy(const Wave& wave, const std::string& current, double vdd, double t0, double t1, double bitrate)
{
    if (!(vdd > 0.0) || !std::isfinite(vdd))
        throw std::invalid_argument("supply voltage must be positive");
    wave.column(current);
    return integrate(wave, [&](double t) { return vdd * wave.at(current, t); }, t0, t1, bitrate);
}

Energy supply_energy(const Wave& wave, const std::string& current, const std::string& voltage, double t0, double t1, double bitrate)
{
    wave.column(current);
    wave.column(voltage);
    return integrate(wave, [&](double t) { return wave.at(voltage, t) * wave.at(current, t); }, t0, t1, bitrate);
}

SupplyGroup parse_supply_group(const std::string& text)
{
    const std::size_t equals = text.find('=');
    if (equals == std::string::npos || equals == 0)
        throw std::invalid_argument("supply group '" + text + "' is not name=current");
    SupplyGroup group{text.substr(0, equals), {}};
    for (char c : group.name)
        if (!((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_'))
            throw std::invalid_argument("supply group name '" + group.name + "' may hold only a-z, 0-9 and _");

    // Signs split terms only outside parentheses, so a column name keeps its own.
    int sign = 1;
    int depth = 0;
    std::string current;
    auto close_term = [&]() {
        if (current.empty())
            throw std::invalid_argument("supply group '" + text + "' has an empty term");
        group.terms.push_back({current, sign});
        current.clear();
    };
    const std::string sum = text.substr(equals + 1);
    for (std::size_t i = 0; i < sum.size(); ++i) {
        const char c = sum[i];
        if (depth == 0 && (c == '+' || c == '-')) {
            if (i > 0)
                close_term();
            sign = c == '+' ? 1 : -1;
            continue;
        }
        if (c == '(')
            ++depth;
        if (c == ')' && --depth < 0)
            throw std::invalid_argument("supply group '" + text + "' has an unbalanced ')'");
        current += c;
    }
    if (depth != 0)
        throw std::invalid_argument("supply group '" + text + "' has an unclosed '('");
    close_term();
    return group;
}

std::vector<GroupEnergy> split_energy(const Wave& wave, const std::vector<SupplyGroup>& groups, double vdd, double t0, double t1, double bitrate,
                                      double supply_power_w)
{
    if (groups.empty())
        throw std::invalid_argument("no supply group to split");
    std::set<std::string> names;
    std::vector<GroupEnergy> split;
    double drawn = 0.0;
    for (const auto& group : groups) {
        if (!names.insert(group.name).second)
            throw std::invalid_argument("supply group " + group.name + " given twice");
        double power = 0.0;
        for (const auto& term : group.terms)
            power += term.sign * supply_energy(wave, term.current, vdd, t0, t1, bitrate).mean_power_w;
        if (!(power > 0.0))
            throw std::runtime_error("supply group " + group.name + " draws no power (" + std::to_string(power) + " W): check its ammeters");
        drawn += power;
        split.push_back({group.name, power / bitrate * 1e12});
    }

    // The supply delivers its power, so it is negative and the groups cancel it.
    if (!(std::fabs(drawn + supply_power_w) <= 1e-3 * std::fabs(supply_power_w)))
        throw std::runtime_error("supply groups draw " + std::to_string(drawn) + " W against the supply's " + std::to_string(-supply_power_w) +
                                 " W: a block is on no ammeter or on two");
    return split;
}

}  // namespace gopar::meas
